* subcircuits for the net checks of tests/refsheet.test

* every net reaches two terminals, the pins counting one each
.subckt two A B
XR1 A mid B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
XR2 mid B B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
.ends

* net stub reaches one terminal, as from a wire left unconnected
.subckt one A B
XR1 A mid B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
XR2 mid B B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
XC1 stub B sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
.ends

* pin C reaches no device
.subckt unused A B C
XR1 A B B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
.ends

* a line that is no instance of a device or a subcircuit
.subckt garbled A B
XR1 A B B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
Q1 A B B npn
.ends

* an instance with too few words before its parameters
.subckt short A B
XR1 A B L=72
.ends

* a subcircuit that is never ended
.subckt open A B
XR1 A B B sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1
