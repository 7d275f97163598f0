v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -400 1560 -400 {}
L 4 1560 -400 1560 2420 {}
L 4 1560 2420 -420 2420 {}
L 4 -420 2420 -420 -400 {}
T {ref_trim} -280 -340 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -280 -290 0 0 0.3 0.3 {}
T {Level 0 (TRIM0)} 60 -140 0 0 0.4 0.4 {}
T {Level 1 (TRIM1)} 500 -140 0 0 0.4 0.4 {}
T {Level 2 (TRIM2)} 940 -140 0 0 0.4 0.4 {}
T {Select inverters} -360 1880 0 0 0.4 0.4 {}
C {iopin.sym} -360 50 0 1 {name=p1 lab=T1}
C {iopin.sym} -360 290 0 1 {name=p2 lab=T2}
C {iopin.sym} -360 530 0 1 {name=p3 lab=T3}
C {iopin.sym} -360 770 0 1 {name=p4 lab=T4}
C {iopin.sym} -360 1010 0 1 {name=p5 lab=T5}
C {iopin.sym} -360 1250 0 1 {name=p6 lab=T6}
C {iopin.sym} -360 1490 0 1 {name=p7 lab=T7}
C {iopin.sym} -360 1730 0 1 {name=p8 lab=T8}
C {iopin.sym} 1360 890 0 0 {name=p9 lab=VREF}
C {iopin.sym} -360 2220 0 1 {name=p10 lab=TRIM0}
C {iopin.sym} -360 2260 0 1 {name=p11 lab=TRIM1}
C {iopin.sym} -360 2300 0 1 {name=p12 lab=TRIM2}
C {iopin.sym} -360 -320 0 1 {name=p13 lab=VDD}
C {iopin.sym} -360 2360 0 1 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 2000 0 0 {name=INVP0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 2120 0 0 {name=INVN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -30 220 -40 {}
N 220 -40 400 -40 {}
N 220 30 220 50 {}
N 220 50 220 70 {}
N -360 50 220 50 {}
N 220 130 220 140 {}
N 220 140 400 140 {}
N 220 0 340 0 {}
N 220 100 340 100 {}
C {lab_pin.sym} 340 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 40 0 180 0 {}
N 160 100 180 100 {}
C {lab_pin.sym} 160 100 0 0 {name=l3 sig_type=std_logic lab=TRIM0}
C {sky130_fd_pr/pfet_01v8.sym} 260 2000 0 0 {name=INVP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 2120 0 0 {name=INVN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 210 220 200 {}
N 220 200 400 200 {}
N 220 270 220 290 {}
N 220 290 220 310 {}
N -360 290 220 290 {}
N 220 370 220 380 {}
N 220 380 400 380 {}
N 220 240 340 240 {}
N 220 340 340 340 {}
C {lab_pin.sym} 340 240 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 340 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 160 240 180 240 {}
C {lab_pin.sym} 160 240 0 0 {name=l6 sig_type=std_logic lab=TRIM0}
N 40 340 180 340 {}
N 400 -40 400 140 {}
N 400 140 400 170 {}
N 400 170 400 200 {}
N 400 200 400 380 {}
N 400 170 660 170 {}
C {lab_wire.sym} 460 170 0 0 {name=l7 sig_type=std_logic lab=A0}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=INVP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 2120 0 0 {name=INVN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 450 220 440 {}
N 220 440 400 440 {}
N 220 510 220 530 {}
N 220 530 220 550 {}
N -360 530 220 530 {}
N 220 610 220 620 {}
N 220 620 400 620 {}
N 220 480 340 480 {}
N 220 580 340 580 {}
C {lab_pin.sym} 340 480 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 580 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 40 480 180 480 {}
N 160 580 180 580 {}
C {lab_pin.sym} 160 580 0 0 {name=l10 sig_type=std_logic lab=TRIM0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=S0_0_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=S0_0_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 690 220 680 {}
N 220 680 400 680 {}
N 220 750 220 770 {}
N 220 770 220 790 {}
N -360 770 220 770 {}
N 220 850 220 860 {}
N 220 860 400 860 {}
N 220 720 340 720 {}
N 220 820 340 820 {}
C {lab_pin.sym} 340 720 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 820 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 160 720 180 720 {}
C {lab_pin.sym} 160 720 0 0 {name=l13 sig_type=std_logic lab=TRIM0}
N 40 820 180 820 {}
N 400 440 400 620 {}
N 400 620 400 650 {}
N 400 650 400 680 {}
N 400 680 400 860 {}
N 400 650 660 650 {}
C {lab_wire.sym} 460 650 0 0 {name=l14 sig_type=std_logic lab=A1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 240 0 0 {name=S0_1_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 340 0 0 {name=S0_1_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 930 220 920 {}
N 220 920 400 920 {}
N 220 990 220 1010 {}
N 220 1010 220 1030 {}
N -360 1010 220 1010 {}
N 220 1090 220 1100 {}
N 220 1100 400 1100 {}
N 220 960 340 960 {}
N 220 1060 340 1060 {}
C {lab_pin.sym} 340 960 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1060 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 40 960 180 960 {}
N 160 1060 180 1060 {}
C {lab_pin.sym} 160 1060 0 0 {name=l17 sig_type=std_logic lab=TRIM0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 480 0 0 {name=S0_2_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 580 0 0 {name=S0_2_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 1170 220 1160 {}
N 220 1160 400 1160 {}
N 220 1230 220 1250 {}
N 220 1250 220 1270 {}
N -360 1250 220 1250 {}
N 220 1330 220 1340 {}
N 220 1340 400 1340 {}
N 220 1200 340 1200 {}
N 220 1300 340 1300 {}
C {lab_pin.sym} 340 1200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1300 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 160 1200 180 1200 {}
C {lab_pin.sym} 160 1200 0 0 {name=l20 sig_type=std_logic lab=TRIM0}
N 40 1300 180 1300 {}
N 400 920 400 1100 {}
N 400 1100 400 1130 {}
N 400 1130 400 1160 {}
N 400 1160 400 1340 {}
N 400 1130 660 1130 {}
C {lab_wire.sym} 460 1130 0 0 {name=l21 sig_type=std_logic lab=A2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=S0_3_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 820 0 0 {name=S0_3_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 1410 220 1400 {}
N 220 1400 400 1400 {}
N 220 1470 220 1490 {}
N 220 1490 220 1510 {}
N -360 1490 220 1490 {}
N 220 1570 220 1580 {}
N 220 1580 400 1580 {}
N 220 1440 340 1440 {}
N 220 1540 340 1540 {}
C {lab_pin.sym} 340 1440 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1540 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 40 1440 180 1440 {}
N 160 1540 180 1540 {}
C {lab_pin.sym} 160 1540 0 0 {name=l24 sig_type=std_logic lab=TRIM0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=S0_4_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1060 0 0 {name=S0_4_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 1650 220 1640 {}
N 220 1640 400 1640 {}
N 220 1710 220 1730 {}
N 220 1730 220 1750 {}
N -360 1730 220 1730 {}
N 220 1810 220 1820 {}
N 220 1820 400 1820 {}
N 220 1680 340 1680 {}
N 220 1780 340 1780 {}
C {lab_pin.sym} 340 1680 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1780 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 160 1680 180 1680 {}
C {lab_pin.sym} 160 1680 0 0 {name=l27 sig_type=std_logic lab=TRIM0}
N 40 1780 180 1780 {}
N 400 1400 400 1580 {}
N 400 1580 400 1610 {}
N 400 1610 400 1640 {}
N 400 1640 400 1820 {}
N 400 1610 660 1610 {}
C {lab_wire.sym} 460 1610 0 0 {name=l28 sig_type=std_logic lab=A3}
N 40 0 40 340 {}
N 40 340 40 480 {}
N 40 480 40 820 {}
N 40 820 40 960 {}
N 40 960 40 1300 {}
N 40 1300 40 1440 {}
N 40 1440 40 1780 {}
N 40 1780 40 2060 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=S0_5_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=S0_5_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 660 90 660 80 {}
N 660 80 840 80 {}
N 660 150 660 170 {}
N 660 170 660 190 {}
N 660 250 660 260 {}
N 660 260 840 260 {}
N 660 120 780 120 {}
N 660 220 780 220 {}
C {lab_pin.sym} 780 120 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 220 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 480 120 620 120 {}
N 600 220 620 220 {}
C {lab_pin.sym} 600 220 0 0 {name=l31 sig_type=std_logic lab=TRIM1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1440 0 0 {name=S0_6_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1540 0 0 {name=S0_6_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 660 570 660 560 {}
N 660 560 840 560 {}
N 660 630 660 650 {}
N 660 650 660 670 {}
N 660 730 660 740 {}
N 660 740 840 740 {}
N 660 600 780 600 {}
N 660 700 780 700 {}
C {lab_pin.sym} 780 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 700 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 600 600 620 600 {}
C {lab_pin.sym} 600 600 0 0 {name=l34 sig_type=std_logic lab=TRIM1}
N 480 700 620 700 {}
N 840 80 840 260 {}
N 840 260 840 410 {}
N 840 410 840 560 {}
N 840 560 840 740 {}
N 840 410 1100 410 {}
C {lab_wire.sym} 900 410 0 0 {name=l35 sig_type=std_logic lab=B0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1680 0 0 {name=S0_7_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1780 0 0 {name=S0_7_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 660 1050 660 1040 {}
N 660 1040 840 1040 {}
N 660 1110 660 1130 {}
N 660 1130 660 1150 {}
N 660 1210 660 1220 {}
N 660 1220 840 1220 {}
N 660 1080 780 1080 {}
N 660 1180 780 1180 {}
C {lab_pin.sym} 780 1080 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1180 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 480 1080 620 1080 {}
N 600 1180 620 1180 {}
C {lab_pin.sym} 600 1180 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 120 0 0 {name=S1_0_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 220 0 0 {name=S1_0_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 660 1530 660 1520 {}
N 660 1520 840 1520 {}
N 660 1590 660 1610 {}
N 660 1610 660 1630 {}
N 660 1690 660 1700 {}
N 660 1700 840 1700 {}
N 660 1560 780 1560 {}
N 660 1660 780 1660 {}
C {lab_pin.sym} 780 1560 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1660 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 600 1560 620 1560 {}
C {lab_pin.sym} 600 1560 0 0 {name=l41 sig_type=std_logic lab=TRIM1}
N 480 1660 620 1660 {}
N 840 1040 840 1220 {}
N 840 1220 840 1370 {}
N 840 1370 840 1520 {}
N 840 1520 840 1700 {}
N 840 1370 1100 1370 {}
C {lab_wire.sym} 900 1370 0 0 {name=l42 sig_type=std_logic lab=B1}
N 480 120 480 700 {}
N 480 700 480 1080 {}
N 480 1080 480 1660 {}
N 480 1660 480 2060 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 600 0 0 {name=S1_1_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 700 0 0 {name=S1_1_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1100 330 1100 320 {}
N 1100 320 1280 320 {}
N 1100 390 1100 410 {}
N 1100 410 1100 430 {}
N 1100 490 1100 500 {}
N 1100 500 1280 500 {}
N 1100 360 1220 360 {}
N 1100 460 1220 460 {}
C {lab_pin.sym} 1220 360 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 460 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 920 360 1060 360 {}
N 1040 460 1060 460 {}
C {lab_pin.sym} 1040 460 0 0 {name=l45 sig_type=std_logic lab=TRIM2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1080 0 0 {name=S1_2_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1180 0 0 {name=S1_2_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1100 1290 1100 1280 {}
N 1100 1280 1280 1280 {}
N 1100 1350 1100 1370 {}
N 1100 1370 1100 1390 {}
N 1100 1450 1100 1460 {}
N 1100 1460 1280 1460 {}
N 1100 1320 1220 1320 {}
N 1100 1420 1220 1420 {}
C {lab_pin.sym} 1220 1320 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1420 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1040 1320 1060 1320 {}
C {lab_pin.sym} 1040 1320 0 0 {name=l48 sig_type=std_logic lab=TRIM2}
N 920 1420 1060 1420 {}
N 1280 320 1280 500 {}
N 1280 500 1280 890 {}
N 1280 890 1280 1280 {}
N 1280 1280 1280 1460 {}
N 1280 890 1360 890 {}
N 920 360 920 1420 {}
N 920 1420 920 2060 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1560 0 0 {name=S1_3_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1660 0 0 {name=S1_3_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -160 1970 -160 1950 {}
N -160 1950 -40 1950 {}
N -160 2000 -40 2000 {}
N -40 2000 -40 1950 {}
C {lab_pin.sym} -40 1950 0 1 {name=l49 sig_type=std_logic lab=VDD}
N -160 2030 -160 2060 {}
N -160 2060 -160 2090 {}
N -160 2060 40 2060 {}
C {lab_wire.sym} 20 2060 0 0 {name=l50 sig_type=std_logic lab=TRIMB0}
N -160 2150 -160 2170 {}
N -160 2170 -40 2170 {}
N -160 2120 -40 2120 {}
N -40 2120 -40 2170 {}
C {lab_pin.sym} -40 2170 0 1 {name=l51 sig_type=std_logic lab=VSS}
N -200 2000 -240 2000 {}
N -240 2000 -240 2120 {}
N -240 2120 -200 2120 {}
N -240 2120 -240 2220 {}
N -360 2220 -240 2220 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 360 0 0 {name=S2_0_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 460 0 0 {name=S2_0_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 280 1970 280 1950 {}
N 280 1950 400 1950 {}
N 280 2000 400 2000 {}
N 400 2000 400 1950 {}
C {lab_pin.sym} 400 1950 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 280 2030 280 2060 {}
N 280 2060 280 2090 {}
N 280 2060 480 2060 {}
C {lab_wire.sym} 460 2060 0 0 {name=l53 sig_type=std_logic lab=TRIMB1}
N 280 2150 280 2170 {}
N 280 2170 400 2170 {}
N 280 2120 400 2120 {}
N 400 2120 400 2170 {}
C {lab_pin.sym} 400 2170 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 240 2000 200 2000 {}
N 200 2000 200 2120 {}
N 200 2120 240 2120 {}
N 200 2120 200 2260 {}
N -360 2260 200 2260 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1320 0 0 {name=S2_1_N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1420 0 0 {name=S2_1_P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 720 1970 720 1950 {}
N 720 1950 840 1950 {}
N 720 2000 840 2000 {}
N 840 2000 840 1950 {}
C {lab_pin.sym} 840 1950 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 720 2030 720 2060 {}
N 720 2060 720 2090 {}
N 720 2060 920 2060 {}
C {lab_wire.sym} 900 2060 0 0 {name=l56 sig_type=std_logic lab=TRIMB2}
N 720 2150 720 2170 {}
N 720 2170 840 2170 {}
N 720 2120 840 2120 {}
N 840 2120 840 2170 {}
C {lab_pin.sym} 840 2170 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 680 2000 640 2000 {}
N 640 2000 640 2120 {}
N 640 2120 680 2120 {}
N 640 2120 640 2300 {}
N -360 2300 640 2300 {}
