* 1:2 low-threshold NMOS mirror at the smallest unit, units D D A B B B B A D D, each nfet_01v8_lvt 0.42/0.15
.subckt mirror_nfet_01v8_lvt_w0p42_l0p15_r12_ABBA DA DB G S B
XA1 DA G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XA2 DA G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB1 DB G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB2 DB G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB3 DB G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB4 DB G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* two dummies at each end
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDUMMY3 B B B B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDUMMY4 B B B B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
