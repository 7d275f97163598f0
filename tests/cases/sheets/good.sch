v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn sheet: edit it in xschem. A test case of tests/refsheet.test.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 2 0 {name=p1 lab=A}
C {iopin.sym} 0 200 2 0 {name=p2 lab=B}
C {iopin.sym} 0 300 2 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R2 L=72 model=res_high_po_0p35 spiceprefix=X mult=1}
N 0 -100 100 -100 {}
N 100 -100 100 -30 {}
N 100 30 100 70 {}
C {lab_wire.sym} 100 50 0 0 {name=l1 sig_type=std_logic lab=mid}
N 100 130 100 200 {}
N 100 200 0 200 {}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
