* 1:1:2 NMOS mirror, units D A B C C C C B A D, each nfet_01v8 5/3
.subckt mirror_nfet_01v8_w5_l3_r112_ABCCBA DA DB DC G S B
XA1 DA G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XA2 DA G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XB1 DB G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XB2 DB G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XC1 DC G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XC2 DC G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XC3 DC G S B sky130_fd_pr__nfet_01v8 w=5 l=3
XC4 DC G S B sky130_fd_pr__nfet_01v8 w=5 l=3
* end dummies on the substrate tie
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=3
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8 w=5 l=3
.ends
