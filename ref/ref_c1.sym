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
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
T {@name @symname} -55 -8 0 0 0.25 0.25 {}
T {C1, CV, RNULL} 0 10 0 0 0.2 0.2 {hcenter=true layer=8}
L 7 -100 0 -80 0 {}
T {G8} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G8 dir=inout}
L 7 80 0 100 0 {}
T {VREF} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=inout}
L 7 0 40 0 60 {}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
