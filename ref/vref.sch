v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -820 -1260 2280 -1260 {}
L 4 2280 -1260 2280 440 {}
L 4 2280 440 -820 440 {}
L 4 -820 440 -820 -1260 {}
T {vref} -760 -1200 0 0 0.6 0.6 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl types out only the six unit arrays.} -760 -1140 0 0 0.3 0.3 {}
T {PTAT core (A)} -300 -360 0 0 0.4 0.4 {}
T {cascode bias} 250 -500 0 0 0.3 0.3 {}
T {VGS loop (B)} 900 -480 0 0 0.4 0.4 {}
T {summed outputs, tap string and trim (C)} 1480 -200 0 0 0.4 0.4 {}
T {start-up} -580 -320 0 0 0.4 0.4 {}
C {iopin.sym} -760 -1000 2 0 {name=p1 lab=VDD}
C {iopin.sym} -760 380 2 0 {name=p2 lab=VSS}
C {iopin.sym} 2080 60 0 0 {name=p3 lab=VREF}
C {iopin.sym} 1640 200 2 0 {name=p4 lab=TRIM0}
C {iopin.sym} 1640 220 2 0 {name=p5 lab=TRIM1}
C {iopin.sym} 1640 240 2 0 {name=p6 lab=TRIM2}
C {ref_ptat_mirror.sym} 0 -880 0 0 {name=x_ptat}
C {ref_m1c.sym} 0 -700 0 0 {name=x_m1c}
C {ref_loop_mirror.sym} 1400 -880 0 1 {name=x_loop}
C {ref_cascodes.sym} 0 -700 0 0 {name=x_casc}
C {ref_dvgs_pair.sym} 0 -280 0 0 {name=x_pair}
C {ref_ncascodes.sym} 0 -460 0 0 {name=x_ncasc}
C {ref_m9.sym} 600 -280 0 1 {name=x_m9}
C {ref_resistors.sym} 0 0 0 0 {name=x_res}
C {ref_m8.sym} 1400 -280 0 0 {name=x_m8}
C {ref_c1.sym} 880 -180 0 0 {name=x_c1}
C {ref_startup.sym} -500 -200 0 0 {name=x_startup}
C {ref_trim.sym} 1860 -60 0 0 {name=x_trim}
N -760 -1000 2000 -1000 {}
N 300 -1000 300 -940 {}
N 500 -1000 500 -940 {}
N 1100 -1000 1100 -940 {}
N 1300 -1000 1300 -940 {}
C {lab_pin.sym} 40 -760 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -760 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -100 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -280 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -760 380 2000 380 {}
N 240 180 240 380 {}
N 300 180 300 380 {}
N 1240 180 1240 380 {}
N 1400 180 1400 380 {}
N 1860 280 1860 380 {}
N -500 -120 -500 380 {}
N 0 -220 0 380 {}
C {lab_pin.sym} 100 -400 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -220 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -220 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -220 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 0 -820 0 -760 {}
C {lab_wire.sym} 0 -790 0 0 {name=l13 sig_type=std_logic lab=d1}
N 200 -820 200 -760 {}
C {lab_wire.sym} 200 -790 0 0 {name=l14 sig_type=std_logic lab=d3}
N 600 -820 600 -760 {}
C {lab_wire.sym} 600 -790 0 0 {name=l15 sig_type=std_logic lab=d5}
N 800 -820 800 -760 {}
C {lab_wire.sym} 800 -790 0 0 {name=l16 sig_type=std_logic lab=d11}
N 1000 -820 1000 -760 {}
C {lab_wire.sym} 1000 -790 0 0 {name=l17 sig_type=std_logic lab=d10}
N 1200 -820 1200 -760 {}
C {lab_wire.sym} 1200 -790 0 0 {name=l18 sig_type=std_logic lab=d7}
N 1400 -820 1400 -340 {}
N 1400 -800 1480 -800 {}
N 1480 -800 1480 -880 {}
C {lab_wire.sym} 1400 -500 0 0 {name=l19 sig_type=std_logic lab=g6}
N 200 -640 200 -520 {}
N 200 -580 -160 -580 {}
N -160 -880 -160 -580 {}
N -160 -700 -80 -700 {}
N -660 -880 -80 -880 {}
N -660 -880 -660 -220 {}
N -660 -220 -600 -220 {}
C {lab_wire.sym} -160 -760 0 0 {name=l20 sig_type=std_logic lab=pg}
N 400 -640 400 -340 {}
N 120 -700 120 -610 {}
N 120 -610 400 -610 {}
N 120 -610 -700 -610 {}
N -700 -610 -700 -180 {}
N -700 -180 -600 -180 {}
C {lab_wire.sym} 400 -480 0 0 {name=l21 sig_type=std_logic lab=vcb}
N 0 -640 0 -520 {}
N 0 -560 -80 -560 {}
N -80 -560 -80 -460 {}
N -80 -460 -80 -280 {}
N -80 -280 -80 -220 {}
N -80 -220 -400 -220 {}
C {lab_wire.sym} -80 -380 0 0 {name=l22 sig_type=std_logic lab=vg2}
N 0 -400 0 -340 {}
C {lab_wire.sym} 0 -370 0 0 {name=l23 sig_type=std_logic lab=b2}
N 200 -400 200 -340 {}
C {lab_wire.sym} 200 -370 0 0 {name=l24 sig_type=std_logic lab=b4}
N 200 -220 200 -100 {}
C {lab_wire.sym} 200 -140 0 0 {name=l25 sig_type=std_logic lab=s4}
N 480 -640 480 -100 {}
C {lab_wire.sym} 480 -140 0 0 {name=l26 sig_type=std_logic lab=sb}
N 600 -640 600 -340 {}
N 600 -420 1320 -420 {}
N 1320 -420 1320 -280 {}
N -400 -180 780 -180 {}
N 740 -420 740 -180 {}
C {lab_wire.sym} 600 -500 0 0 {name=l27 sig_type=std_logic lab=d9}
N 1200 -640 1200 -100 {}
N 680 -280 1200 -280 {}
C {lab_wire.sym} 1200 -160 0 0 {name=l28 sig_type=std_logic lab=vg9}
N 800 -640 800 -600 {}
N 1000 -640 1000 -600 {}
N 800 -600 1720 -600 {}
N 1720 -600 1720 -60 {}
C {lab_wire.sym} 1640 -600 0 0 {name=l29 sig_type=std_logic lab=t8}
N 1680 -60 1760 -60 {}
N 1680 -40 1760 -40 {}
N 1680 -20 1760 -20 {}
N 1680 0 1760 0 {}
N 1680 20 1760 20 {}
N 1680 40 1760 40 {}
N 1680 60 1760 60 {}
N 1680 80 1760 80 {}
C {lab_wire.sym} 1750 -40 0 0 {name=l30 sig_type=std_logic lab=t7}
C {lab_wire.sym} 1750 -20 0 0 {name=l31 sig_type=std_logic lab=t6}
C {lab_wire.sym} 1750 0 0 0 {name=l32 sig_type=std_logic lab=t5}
C {lab_wire.sym} 1750 20 0 0 {name=l33 sig_type=std_logic lab=t4}
C {lab_wire.sym} 1750 40 0 0 {name=l34 sig_type=std_logic lab=t3}
C {lab_wire.sym} 1750 60 0 0 {name=l35 sig_type=std_logic lab=t2}
C {lab_wire.sym} 1750 80 0 0 {name=l36 sig_type=std_logic lab=t1}
N 1680 100 1700 100 {}
N 1700 100 1700 120 {}
N 1700 120 1680 120 {}
C {lab_wire.sym} 1700 110 0 0 {name=l37 sig_type=std_logic lab=t0}
N 1640 200 1760 200 {}
N 1640 220 1760 220 {}
N 1640 240 1760 240 {}
N 1960 60 2080 60 {}
C {lab_pin.sym} 980 -180 0 1 {name=l38 sig_type=std_logic lab=VREF}
