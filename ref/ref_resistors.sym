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
L 4 80 -20 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -20 {}
T {@symname} -70 -50 0 0 0.3 0.3 {}
T {@name} -70 385 0 0 0.3 0.3 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=R1_P dir=inout}
T {R1_P} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=R1_N dir=inout}
T {R1_N} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=R2_P dir=inout}
T {R2_P} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=R2_N dir=inout}
T {R2_N} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=RB_P dir=inout}
T {RB_P} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=RB_N dir=inout}
T {RB_N} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=R3F_P dir=inout}
T {R3F_P} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=R3F_N dir=inout}
T {R3F_N} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=R3_N dir=inout}
T {R3_N} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=R3_T1 dir=inout}
T {R3_T1} -75 174 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=R3_T2 dir=inout}
T {R3_T2} -75 194 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=R3_T3 dir=inout}
T {R3_T3} -75 214 0 0 0.2 0.2 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=R3_T4 dir=inout}
T {R3_T4} -75 234 0 0 0.2 0.2 {}
L 7 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=R3_T5 dir=inout}
T {R3_T5} -75 254 0 0 0.2 0.2 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=R3_T6 dir=inout}
T {R3_T6} -75 274 0 0 0.2 0.2 {}
L 7 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=R3_T7 dir=inout}
T {R3_T7} -75 294 0 0 0.2 0.2 {}
L 7 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=R3_T8 dir=inout}
T {R3_T8} -75 314 0 0 0.2 0.2 {}
L 7 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=B dir=inout}
T {B} -75 334 0 0 0.2 0.2 {}
