v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 300 {}
L 4 80 300 -80 300 {}
L 4 -80 300 -80 -20 {}
T {@symname} -70 -50 0 0 0.3 0.3 {}
T {@name} -70 305 0 0 0.3 0.3 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T1 dir=inout}
T {T1} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T2 dir=inout}
T {T2} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T3 dir=inout}
T {T3} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T4 dir=inout}
T {T4} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T5 dir=inout}
T {T5} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T6 dir=inout}
T {T6} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T7 dir=inout}
T {T7} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T8 dir=inout}
T {T8} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VREF dir=inout}
T {VREF} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TRIM0 dir=inout}
T {TRIM0} -75 174 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TRIM1 dir=inout}
T {TRIM1} -75 194 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=TRIM2 dir=inout}
T {TRIM2} -75 214 0 0 0.2 0.2 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=VDD dir=inout}
T {VDD} -75 234 0 0 0.2 0.2 {}
L 7 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=VSS dir=inout}
T {VSS} -75 254 0 0 0.2 0.2 {}
