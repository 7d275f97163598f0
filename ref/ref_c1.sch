v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -280 -320 1020 -320 {}
L 4 1020 -320 1020 600 {}
L 4 1020 600 -280 600 {}
L 4 -280 600 -280 -320 {}
T {ref_c1} -220 -260 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -220 -210 0 0 0.3 0.3 {}
T {nulling resistor} 160 130 0 0 0.3 0.3 {}
T {C1} 280 330 0 0 0.3 0.3 {}
T {VREF capacitor} 620 250 0 0 0.3 0.3 {}
C {iopin.sym} -220 -80 2 0 {name=p1 lab=G8}
C {iopin.sym} 820 300 0 0 {name=p2 lab=VREF}
C {iopin.sym} -220 540 2 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RNULL_1 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RNULL_2 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RNULL_3 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RNULL_4 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 460 0 0 {name=C1_1 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 460 0 0 {name=C1_2 W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 460 0 0 {name=CV W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -220 -80 0 -80 {}
N 0 -80 0 -30 {}
N 0 30 0 70 {}
N 0 130 0 170 {}
N 0 230 0 270 {}
N 0 330 0 380 {}
N 0 380 420 380 {}
C {lab_wire.sym} 140 380 0 0 {name=l1 sig_type=std_logic lab=c1top}
N 220 380 220 430 {}
N 420 380 420 430 {}
N 680 430 680 300 {}
N 680 300 820 300 {}
N -20 0 -80 0 {}
N -20 100 -80 100 {}
N -20 200 -80 200 {}
N -20 300 -80 300 {}
N -80 0 -80 540 {}
N -220 540 680 540 {}
N 220 490 220 540 {}
N 420 490 420 540 {}
N 680 490 680 540 {}
T {dummies} 480 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 0 0 0 {name=DUMMY_1 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 200 0 0 {name=DUMMY_2 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 -30 560 -60 {}
N 560 -60 500 -60 {}
N 540 0 500 0 {}
N 560 30 560 60 {}
N 560 60 500 60 {}
N 560 170 560 140 {}
N 560 140 500 140 {}
N 540 200 500 200 {}
N 560 230 560 260 {}
N 560 260 500 260 {}
N 500 -60 500 0 {}
N 500 0 500 60 {}
N 500 60 500 140 {}
N 500 140 500 200 {}
N 500 200 500 260 {}
C {lab_pin.sym} 500 260 0 0 {name=l2 sig_type=std_logic lab=VSS}
