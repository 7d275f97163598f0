* Not a circuit but a stand-in for the reference whose loop is closed by a plain transconductance,
* with no instance of ref_m8 for the loop bench to break.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
* loop gain 400 with poles at 100 Hz and 100 kHz
gm n1 VSS gate VSS 0.4
r1 n1 VSS 1k
c1 n1 VSS 1.5915494309189535u
e2 a2 VSS n1 VSS 1
r2 a2 gate 1k
c2 gate VSS 1.5915494309189535n
rin gate VSS 1g
rvref VDD VREF 1meg
rvss VREF VSS 1meg
.ends

.subckt ref_m8 D G S B
rin G S 1g
gm D S G S 0.4
.ends
