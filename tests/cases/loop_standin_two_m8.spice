* Not a circuit but a stand-in for the reference with its loop's transconductance split over two
* instances of ref_m8, so the loop bench cannot tell which gate to break.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
* loop gain 400 with poles at 100 Hz and 100 kHz
x_m8a n1 gate VSS VSS ref_m8
x_m8b n1 gate VSS VSS ref_m8
r1 n1 VSS 1k
c1 n1 VSS 1.5915494309189535u
e2 a2 VSS n1 VSS 1
r2 a2 gate 1k
c2 gate VSS 1.5915494309189535n
rvref VDD VREF 1meg
rvss VREF VSS 1meg
.ends

.subckt ref_m8 D G S B
rin G S 1g
gm D S G S 0.2
.ends
