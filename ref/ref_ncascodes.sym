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
L 4 -40 -40 240 -40 {}
L 4 240 -40 240 40 {}
L 4 240 40 -40 40 {}
L 4 -40 40 -40 -40 {}
T {@name @symname} -15 -8 0 0 0.25 0.25 {}
T {M2C, lvt} 0 10 0 0 0.2 0.2 {hcenter=true layer=8}
T {M4C, lvt} 200 10 0 0 0.2 0.2 {hcenter=true layer=8}
L 7 0 -60 0 -40 {}
T {D2} 0 -37 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=D2 dir=inout}
L 7 200 -60 200 -40 {}
T {D4} 200 -37 0 0 0.2 0.2 {hcenter=true}
B 5 197.5 -62.5 202.5 -57.5 {name=D4 dir=inout}
L 7 -80 0 -40 0 {}
T {G} -35 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
L 7 0 40 0 60 {}
T {S2} 0 25 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=S2 dir=inout}
L 7 200 40 200 60 {}
T {S4} 200 25 0 0 0.2 0.2 {hcenter=true}
B 5 197.5 57.5 202.5 62.5 {name=S4 dir=inout}
L 7 100 40 100 60 {}
T {B} 100 25 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 57.5 102.5 62.5 {name=B dir=inout}
