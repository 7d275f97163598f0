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
L 4 -40 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -40 40 {}
L 4 -40 40 -40 -40 {}
T {@name @symname} -15 -8 0 0 0.25 0.25 {}
T {M1C, lvt} 10 10 0 0 0.2 0.2 {hcenter=true layer=8}
L 7 0 40 0 60 {}
T {D} 0 25 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=D dir=inout}
L 7 -80 0 -40 0 {}
T {G} -35 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
L 7 0 -60 0 -40 {}
T {S} 0 -37 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
L 7 40 -60 40 -40 {}
T {B} 40 -37 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -62.5 42.5 -57.5 {name=B dir=inout}
