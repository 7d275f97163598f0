* Common-centroid NMOS pair, rows D D D D D D / D A B B A D / D B A A B D / D D D D D D, each nfet_01v8 10/3
.subckt pair_nfet_01v8_w10_l3_ABBA_BAAB DA DB GA GB S B
* side A
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=10 l=3
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=10 l=3
XA3 DA GA S B sky130_fd_pr__nfet_01v8 w=10 l=3
XA4 DA GA S B sky130_fd_pr__nfet_01v8 w=10 l=3
* side B
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=10 l=3
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=10 l=3
XB3 DB GB S B sky130_fd_pr__nfet_01v8 w=10 l=3
XB4 DB GB S B sky130_fd_pr__nfet_01v8 w=10 l=3
* dummies on the substrate tie, six in each outer row and one at each end of both active rows
XDUMMY1 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY2 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY3 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY4 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY5 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY6 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY7 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY8 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY9 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY10 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY11 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY12 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY13 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY14 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY15 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
XDUMMY16 B B B B sky130_fd_pr__nfet_01v8 w=10 l=3
.ends
