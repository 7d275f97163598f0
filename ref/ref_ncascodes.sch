v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -260 -340 1560 -340 {}
L 4 1560 -340 1560 260 {}
L 4 1560 260 -260 260 {}
L 4 -260 260 -260 -340 {}
T {ref_ncascodes} -200 -280 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -200 -230 0 0 0.3 0.3 {}
T {cascodes of M2 and M4, two units each} -40 -170 0 0 0.3 0.3 {}
T {dummies} 960 -170 0 0 0.3 0.3 {}
C {iopin.sym} 340 -100 0 0 {name=p1 lab=D2}
C {iopin.sym} 820 -100 0 0 {name=p2 lab=D4}
C {iopin.sym} -180 180 2 0 {name=p3 lab=G}
C {iopin.sym} 340 100 0 0 {name=p4 lab=S2}
C {iopin.sym} 820 100 0 0 {name=p5 lab=S4}
C {iopin.sym} 1460 140 0 0 {name=p6 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2C_1 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M4C_1 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=DUMMY_1 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=DUMMY_2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2C_2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M4C_2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 0 -40 0 {}
N -40 0 -40 180 {}
N 220 0 200 0 {}
N 200 0 200 180 {}
N 460 0 440 0 {}
N 440 0 440 180 {}
N 700 0 680 0 {}
N 680 0 680 180 {}
N -180 180 -40 180 {}
N -40 180 200 180 {}
N 200 180 440 180 {}
N 440 180 680 180 {}
N 20 -30 20 -100 {}
N 260 -30 260 -100 {}
N 20 -100 260 -100 {}
N 260 -100 340 -100 {}
N 20 30 20 100 {}
N 260 30 260 100 {}
N 20 100 260 100 {}
N 260 100 340 100 {}
N 500 -30 500 -100 {}
N 740 -30 740 -100 {}
N 500 -100 740 -100 {}
N 740 -100 820 -100 {}
N 500 30 500 100 {}
N 740 30 740 100 {}
N 500 100 740 100 {}
N 740 100 820 100 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 0 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 0 0 1 {name=l4 sig_type=std_logic lab=B}
N 1020 -30 1020 -60 {}
N 1020 -60 940 -60 {}
N 940 -60 940 140 {}
N 940 0 980 0 {}
N 1020 30 1020 60 {}
N 1020 60 940 60 {}
N 1020 0 1140 0 {}
N 1140 0 1140 140 {}
N 1260 -30 1260 -60 {}
N 1260 -60 1180 -60 {}
N 1180 -60 1180 140 {}
N 1180 0 1220 0 {}
N 1260 30 1260 60 {}
N 1260 60 1180 60 {}
N 1260 0 1380 0 {}
N 1380 0 1380 140 {}
N 940 140 1460 140 {}
