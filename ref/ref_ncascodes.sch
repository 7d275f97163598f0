v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -260 -340 1260 -340 {}
L 4 1260 -340 1260 240 {}
L 4 1260 240 -260 240 {}
L 4 -260 240 -260 -340 {}
T {ref_ncascodes} -200 -280 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -200 -230 0 0 0.3 0.3 {}
T {cascodes of M2 and M4} -40 -170 0 0 0.3 0.3 {}
T {dummies} 560 -170 0 0 0.3 0.3 {}
C {iopin.sym} 60 -100 0 0 {name=p1 lab=D2}
C {iopin.sym} 340 -100 0 0 {name=p2 lab=D4}
C {iopin.sym} -180 0 2 0 {name=p3 lab=G}
C {iopin.sym} 60 100 0 0 {name=p4 lab=S2}
C {iopin.sym} 340 100 0 0 {name=p5 lab=S4}
C {iopin.sym} 1060 140 0 0 {name=p6 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2C_1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 0 0 0 {name=M4C_1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=DUMMY_1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=DUMMY_2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -100 {}
N 20 -100 60 -100 {}
N 300 -30 300 -100 {}
N 300 -100 340 -100 {}
N 20 30 20 100 {}
N 20 100 60 100 {}
N 300 30 300 100 {}
N 300 100 340 100 {}
N -180 0 -20 0 {}
N -80 0 -80 180 {}
N -80 180 200 180 {}
N 200 180 200 0 {}
N 200 0 260 0 {}
N 20 0 140 0 {}
C {lab_pin.sym} 140 0 0 1 {name=l1 sig_type=std_logic lab=B}
N 300 0 420 0 {}
C {lab_pin.sym} 420 0 0 1 {name=l2 sig_type=std_logic lab=B}
N 620 -30 620 -60 {}
N 620 -60 540 -60 {}
N 540 -60 540 140 {}
N 540 0 580 0 {}
N 620 30 620 60 {}
N 620 60 540 60 {}
N 620 0 740 0 {}
N 740 0 740 140 {}
N 860 -30 860 -60 {}
N 860 -60 780 -60 {}
N 780 -60 780 140 {}
N 780 0 820 0 {}
N 860 30 860 60 {}
N 860 60 780 60 {}
N 860 0 980 0 {}
N 980 0 980 140 {}
N 540 140 1060 140 {}
