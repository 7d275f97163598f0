* Not a circuit but a stand-in for the reference on the loop bench: a linear loop of set gain,
* poles and zeros, closed through a stand-in M8 whose gate is the net gate.
* ngspice in its hsa mode has no pi
.param twopi = 6.283185307179586

.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
x_m8 n1 gate VSS VSS ref_m8

* first pole, with M8's gain set against the 1 kohm
r1 n1 VSS 1k
c1 n1 VSS {1 / (twopi * f1 * 1k)}

* Each zero is a copy of its input driving a capacitor into a 0 V sense source, and the
* sensed current is added to the input's own current into 1 kohm.
ez1 a1 VSS n1 VSS 1
cz1 a1 s1 {1m / (twopi * fz1)}
vz1 s1 VSS 0
gz1 VSS n2 n1 VSS 1m
fz1 VSS n2 vz1 1
rz1 n2 VSS 1k

ez2 a2 VSS n2 VSS 1
cz2 a2 s2 {1m / (twopi * fz2)}
vz2 s2 VSS 0
gz2 VSS n3 n2 VSS 1m
fz2 VSS n3 vz2 1
rz2 n3 VSS 1k

* further poles
e3 a3 VSS n3 VSS 1
r3 a3 n4 1k
c3 n4 VSS {1 / (twopi * f3 * 1k)}
e4 a4 VSS n4 VSS 1
r4 a4 n5 1k
c4 n5 VSS {1 / (twopi * f4 * 1k)}

* gate pole, set by the driving resistance and moved by M8's input resistance
e2 a5 VSS n5 VSS 1
r2 a5 gate {rdrive}
c2 gate VSS {1 / (twopi * f2 * rdrive)}

* a level on VREF keeps the port off a floating net
rvref VDD VREF 1meg
rvss VREF VSS 1meg
.ends

* M8 pulls its drain down, so the loop's inversion is here
.subckt ref_m8 D G S B
rin G S {rin}
gm D S G S {gain / 1k}
.ends
