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
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -20 {}
T {@name @symname} -70 175 0 0 0.25 0.25 {}
T {tree of} 0 205 0 0 0.2 0.2 {hcenter=true layer=8}
T {transmission gates} 0 220 0 0 0.2 0.2 {hcenter=true layer=8}
L 7 -100 140 -80 140 {}
T {T1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T1 dir=inout}
L 7 -100 120 -80 120 {}
T {T2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T2 dir=inout}
L 7 -100 100 -80 100 {}
T {T3} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T3 dir=inout}
L 7 -100 80 -80 80 {}
T {T4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T4 dir=inout}
L 7 -100 60 -80 60 {}
T {T5} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T5 dir=inout}
L 7 -100 40 -80 40 {}
T {T6} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T6 dir=inout}
L 7 -100 20 -80 20 {}
T {T7} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T7 dir=inout}
L 7 -100 0 -80 0 {}
T {T8} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T8 dir=inout}
L 7 80 120 100 120 {}
T {VREF} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VREF dir=inout}
L 7 -100 260 -80 260 {}
T {TRIM0} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=TRIM0 dir=inout}
L 7 -100 280 -80 280 {}
T {TRIM1} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TRIM1 dir=inout}
L 7 -100 300 -80 300 {}
T {TRIM2} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=TRIM2 dir=inout}
L 7 0 -40 0 -20 {}
T {VDD} 0 -17 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 320 0 340 {}
T {VSS} 0 305 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 337.5 2.5 342.5 {name=VSS dir=inout}
