v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
comment="Drawn symbol: edit it in xschem. ref/schematic.tcl does not write it."
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
T {@name @symname} -55 -8 0 0 0.25 0.25 {}
T {M12 to M17, CX} 0 10 0 0 0.2 0.2 {hcenter=true layer=8}
L 7 0 -80 0 -60 {}
T {VDD} 0 -57 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 60 0 80 {}
T {VSS} 0 45 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 -100 -20 -80 -20 {}
T {PG} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PG dir=inout}
L 7 80 -20 100 -20 {}
T {VG2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VG2 dir=inout}
L 7 -100 20 -80 20 {}
T {VCB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCB dir=inout}
L 7 80 20 100 20 {}
T {G8} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=G8 dir=inout}
