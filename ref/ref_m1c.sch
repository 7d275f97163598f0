v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -260 -300 400 -300 {}
L 4 400 -300 400 160 {}
L 4 400 160 -260 160 {}
L 4 -260 160 -260 -300 {}
T {ref_m1c} -200 -240 0 0 0.5 0.5 {}
T {Drawn sheet: edit it in xschem. ref/schematic.tcl does not write it.} -200 -190 0 0 0.3 0.3 {}
T {cascode of M1} -100 -80 0 0 0.3 0.3 {}
C {iopin.sym} 200 100 0 0 {name=p1 lab=D}
C {iopin.sym} -140 0 2 0 {name=p2 lab=G}
C {iopin.sym} 200 -100 0 0 {name=p3 lab=S}
C {iopin.sym} 200 0 0 0 {name=p4 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1C W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -100 {}
N 20 -100 200 -100 {}
N 20 30 20 100 {}
N 20 100 200 100 {}
N -20 0 -140 0 {}
N 20 0 200 0 {}
