v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -280 -460 920 -460 {}
L 4 920 -460 920 640 {}
L 4 920 640 -280 640 {}
L 4 -280 640 -280 -460 {}
T {ref_m8} -220 -400 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -220 -350 0 0 0.3 0.3 {}
T {source degeneration} 240 -130 0 0 0.3 0.3 {}
C {iopin.sym} 80 -220 0 0 {name=p1 lab=D}
C {iopin.sym} -200 -140 2 0 {name=p2 lab=G}
C {iopin.sym} 720 -100 0 0 {name=p3 lab=S}
C {iopin.sym} 720 -160 0 0 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} -20 -140 0 0 {name=M8 W=2 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 -170 0 -220 {}
N 0 -220 80 -220 {}
N -40 -140 -200 -140 {}
N 0 -140 100 -140 {}
C {lab_pin.sym} 100 -140 0 1 {name=l1 sig_type=std_logic lab=B}
N 0 -110 0 -30 {}
C {lab_wire.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=s8}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RDEG_1 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=RDEG_2 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RDEG_3 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=RDEG_4 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RDEG_5 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RDEG_6 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=RDEG_7 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 0 30 0 50 {}
N 0 110 0 130 {}
N 0 190 0 210 {}
N 0 270 0 290 {}
N 0 350 0 370 {}
N 0 430 0 450 {}
N -20 0 -40 0 {}
N -20 80 -40 80 {}
N -20 160 -40 160 {}
N -20 240 -40 240 {}
N -20 320 -40 320 {}
N -20 400 -40 400 {}
N -20 480 -40 480 {}
N -40 0 -40 580 {}
C {lab_pin.sym} -40 580 0 0 {name=l3 sig_type=std_logic lab=B}
N 0 510 0 540 {}
N 0 540 200 540 {}
N 200 540 200 510 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 480 2 1 {name=RDEG_8 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 2 1 {name=RDEG_9 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 320 2 1 {name=RDEG_10 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 240 2 1 {name=RDEG_11 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 160 2 1 {name=RDEG_12 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 80 2 1 {name=RDEG_13 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 2 1 {name=RDEG_14 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 200 30 200 50 {}
N 200 110 200 130 {}
N 200 190 200 210 {}
N 200 270 200 290 {}
N 200 350 200 370 {}
N 200 430 200 450 {}
N 180 0 160 0 {}
N 180 80 160 80 {}
N 180 160 160 160 {}
N 180 240 160 240 {}
N 180 320 160 320 {}
N 180 400 160 400 {}
N 180 480 160 480 {}
N 160 480 160 -100 {}
C {lab_pin.sym} 160 -100 0 0 {name=l4 sig_type=std_logic lab=B}
N 200 -30 200 -60 {}
N 200 -60 400 -60 {}
N 400 -60 400 -30 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RDEG_15 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 80 0 0 {name=RDEG_16 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 160 0 0 {name=RDEG_17 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 240 0 0 {name=RDEG_18 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 320 0 0 {name=RDEG_19 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RDEG_20 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 480 0 0 {name=RDEG_21 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 400 30 400 50 {}
N 400 110 400 130 {}
N 400 190 400 210 {}
N 400 270 400 290 {}
N 400 350 400 370 {}
N 400 430 400 450 {}
N 380 0 360 0 {}
N 380 80 360 80 {}
N 380 160 360 160 {}
N 380 240 360 240 {}
N 380 320 360 320 {}
N 380 400 360 400 {}
N 380 480 360 480 {}
N 360 0 360 580 {}
C {lab_pin.sym} 360 580 0 0 {name=l5 sig_type=std_logic lab=B}
N 400 510 400 540 {}
N 400 540 600 540 {}
N 600 540 600 510 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 480 2 1 {name=RDEG_22 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 2 1 {name=RDEG_23 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 320 2 1 {name=RDEG_24 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 240 2 1 {name=RDEG_25 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 160 2 1 {name=RDEG_26 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 80 2 1 {name=RDEG_27 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 2 1 {name=RDEG_28 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 600 30 600 50 {}
N 600 110 600 130 {}
N 600 190 600 210 {}
N 600 270 600 290 {}
N 600 350 600 370 {}
N 600 430 600 450 {}
N 580 0 560 0 {}
N 580 80 560 80 {}
N 580 160 560 160 {}
N 580 240 560 240 {}
N 580 320 560 320 {}
N 580 400 560 400 {}
N 580 480 560 480 {}
N 560 480 560 -160 {}
N 560 -160 720 -160 {}
N 600 -30 600 -100 {}
N 600 -100 720 -100 {}
T {dummies} 760 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 120 0 0 {name=DUMMY_1 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 360 0 0 {name=DUMMY_2 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 820 90 820 60 {}
N 820 60 740 60 {}
N 800 120 740 120 {}
N 820 150 820 180 {}
N 820 180 740 180 {}
N 820 330 820 300 {}
N 820 300 740 300 {}
N 800 360 740 360 {}
N 820 390 820 420 {}
N 820 420 740 420 {}
N 740 60 740 120 {}
N 740 120 740 180 {}
N 740 180 740 300 {}
N 740 300 740 360 {}
N 740 360 740 420 {}
C {lab_pin.sym} 740 420 0 0 {name=l6 sig_type=std_logic lab=B}
