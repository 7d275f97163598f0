* 1:1 low-threshold PMOS mirror, units D A B B A D, each pfet_01v8_lvt 2/0.35
.subckt mirror_pfet_01v8_lvt_w2_l0p35_r11_ABBA DA DB G S B
XA1 DA G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XA2 DA G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB1 DB G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XB2 DB G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XDUMMY1 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XDUMMY2 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends
