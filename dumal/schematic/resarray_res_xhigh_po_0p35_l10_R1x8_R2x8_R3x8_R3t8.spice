* Matched resistor array, three strings of eight res_xhigh_po_0p35 units of 10 um with four dummies.
* R3 is tapped after each of its units, counted from R3_N, so its top end is the tap R3_T8.
.subckt resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8 R1_P R1_N R2_P R2_N R3_N R3_T1 R3_T2 R3_T3 R3_T4 R3_T5 R3_T6 R3_T7 R3_T8 B
* R1
XR1U1 R1_N r1a B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U2 r1a r1b B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U3 r1b r1c B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U4 r1c r1d B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U5 r1d r1e B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U6 r1e r1f B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U7 r1f r1g B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR1U8 r1g R1_P B sky130_fd_pr__res_xhigh_po_0p35 l=10
* R2
XR2U1 R2_N r2a B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U2 r2a r2b B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U3 r2b r2c B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U4 r2c r2d B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U5 r2d r2e B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U6 r2e r2f B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U7 r2f r2g B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2U8 r2g R2_P B sky130_fd_pr__res_xhigh_po_0p35 l=10
* R3 with its taps
XR3U1 R3_N R3_T1 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U2 R3_T1 R3_T2 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U3 R3_T2 R3_T3 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U4 R3_T3 R3_T4 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U5 R3_T4 R3_T5 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U6 R3_T5 R3_T6 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U7 R3_T6 R3_T7 B sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3U8 R3_T7 R3_T8 B sky130_fd_pr__res_xhigh_po_0p35 l=10
* dummies, two at each end of the row, both ends on the substrate tie
XDUMMY1 B B B sky130_fd_pr__res_xhigh_po_0p35 l=10
XDUMMY2 B B B sky130_fd_pr__res_xhigh_po_0p35 l=10
XDUMMY3 B B B sky130_fd_pr__res_xhigh_po_0p35 l=10
XDUMMY4 B B B sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8
