* NMOS mirror A B B A of nfet_01v8 2/1 with one dummy at each end, inside a p-tap ring on B
.subckt mirror_nfet_01v8_w2_l1_r11_ABBA_guard DA DB G S B
XA1 DA G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XA2 DA G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XB1 DB G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XB2 DB G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=1
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends mirror_nfet_01v8_w2_l1_r11_ABBA_guard
