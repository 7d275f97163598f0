v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -360 -760 1500 -760 {}
L 4 1500 -760 1500 800 {}
L 4 1500 800 -360 800 {}
L 4 -360 800 -360 -760 {}
T {ref_startup} -300 -700 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -300 -650 0 0 0.3 0.3 {}
T {copy of M1} 480 -560 0 0 0.3 0.3 {}
T {cascode} 120 -300 0 0 0.3 0.3 {}
T {sense node} 620 -210 0 0 0.3 0.3 {}
T {injector} 1180 -180 0 0 0.3 0.3 {}
T {G8 pre-charge} 1180 20 0 0 0.3 0.3 {}
T {stack gate} -180 180 0 0 0.3 0.3 {}
T {pull-down stack} 460 400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -480 2 0 {name=p1 lab=VDD}
C {iopin.sym} -300 740 2 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -400 2 0 {name=p3 lab=PG}
C {iopin.sym} 1300 -100 0 0 {name=p4 lab=VG2}
C {iopin.sym} -300 -260 2 0 {name=p5 lab=VCB}
C {iopin.sym} 1300 160 0 0 {name=p6 lab=G8}
N -300 -480 1140 -480 {}
N -300 740 720 740 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=M12 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=M15 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -400 0 0 {name=M13_1 W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -300 -400 260 -400 {}
N 520 -400 480 -400 {}
C {lab_pin.sym} 480 -400 0 0 {name=l1 sig_type=std_logic lab=PG}
N 780 -400 740 -400 {}
C {lab_pin.sym} 740 -400 0 0 {name=l2 sig_type=std_logic lab=PG}
N 300 -430 300 -480 {}
N 560 -430 560 -480 {}
N 820 -430 820 -480 {}
N 300 -400 400 -400 {}
N 400 -400 400 -480 {}
N 560 -400 660 -400 {}
N 660 -400 660 -480 {}
N 820 -400 920 -400 {}
N 920 -400 920 -480 {}
N 300 -370 300 -320 {}
N 560 -370 560 -320 {}
N 820 -370 820 -320 {}
N 300 -320 820 -320 {}
C {lab_wire.sym} 460 -320 0 0 {name=l3 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 540 -400 0 0 {name=M13_2 W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 300 -320 300 -290 {}
N -300 -260 260 -260 {}
N 300 -260 400 -260 {}
C {lab_pin.sym} 400 -260 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 300 -230 300 -70 {}
N 300 -160 980 -160 {}
C {lab_wire.sym} 600 -160 0 0 {name=l5 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M13_3 W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -160 720 170 {}
N 720 230 720 740 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -260 0 0 {name=M13C W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -190 1020 -480 {}
N 1020 -160 1140 -160 {}
N 1140 -160 1140 -480 {}
N 1020 -130 1020 -100 {}
N 1020 -100 1300 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 -160 940 80 {}
N 940 80 980 80 {}
N 1020 50 1020 20 {}
C {lab_pin.sym} 1020 20 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 1020 80 1120 80 {}
N 1120 80 1120 20 {}
N 1120 20 1020 20 {}
N 1020 110 1020 160 {}
N 1020 160 1300 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M17 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -40 0 0 {name=M14_1 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=M14_2 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M14_3 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 260 0 0 {name=M14_4 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 360 0 0 {name=M14_5 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 460 0 0 {name=M14_6 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 560 0 0 {name=M14_7 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 -10 300 30 {}
C {lab_wire.sym} 300 20 0 0 {name=l7 sig_type=std_logic lab=X1}
N 300 90 300 130 {}
C {lab_wire.sym} 300 120 0 0 {name=l8 sig_type=std_logic lab=X2}
N 300 190 300 230 {}
C {lab_wire.sym} 300 220 0 0 {name=l9 sig_type=std_logic lab=X3}
N 300 290 300 330 {}
C {lab_wire.sym} 300 320 0 0 {name=l10 sig_type=std_logic lab=X4}
N 300 390 300 430 {}
C {lab_wire.sym} 300 420 0 0 {name=l11 sig_type=std_logic lab=X5}
N 300 490 300 530 {}
C {lab_wire.sym} 300 520 0 0 {name=l12 sig_type=std_logic lab=X6}
N 300 590 300 630 {}
C {lab_wire.sym} 300 620 0 0 {name=l13 sig_type=std_logic lab=X7}
N 300 690 300 740 {}
N 260 -40 220 -40 {}
N 260 60 220 60 {}
N 260 160 220 160 {}
N 260 260 220 260 {}
N 260 360 220 360 {}
N 260 460 220 460 {}
N 260 560 220 560 {}
N 260 660 220 660 {}
N 220 -40 220 660 {}
N 300 -40 440 -40 {}
N 300 60 440 60 {}
N 300 160 440 160 {}
N 300 260 440 260 {}
N 300 360 440 360 {}
N 300 460 440 460 {}
N 300 560 440 560 {}
N 300 660 440 660 {}
N 440 -40 440 740 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 660 0 0 {name=M14_8 W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=CX W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 20 70 20 20 {}
C {lab_pin.sym} 20 20 0 0 {name=l14 sig_type=std_logic lab=VDD}
N -20 100 -60 100 {}
C {lab_pin.sym} -60 100 0 0 {name=l15 sig_type=std_logic lab=PG}
N 20 100 120 100 {}
C {lab_pin.sym} 120 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 20 130 20 270 {}
N 20 200 220 200 {}
C {lab_wire.sym} 160 200 0 0 {name=l17 sig_type=std_logic lab=G}
N -20 300 -60 300 {}
C {lab_pin.sym} -60 300 0 0 {name=l18 sig_type=std_logic lab=VG2}
N 20 300 120 300 {}
N 120 300 120 740 {}
N 20 330 20 740 {}
