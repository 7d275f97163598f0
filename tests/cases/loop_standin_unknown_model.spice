* Not a circuit but a stand-in for the reference whose ref_m8 is a transistor of a model that no
* header defines, so ngspice cannot simulate it.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
* poles at 100 Hz and 100 kHz around a transistor M8
x_m8 n1 gate VSS VSS ref_m8
r1 VDD n1 1k
c1 n1 VSS 1.5915494309189535u
e2 a2 VSS n1 VSS 1
r2 a2 gate 1k
c2 gate VSS 1.5915494309189535n
rvref VDD VREF 1meg
rvss VREF VSS 1meg
.ends

.subckt ref_m8 D G S B
m1 D G S B standin_nfet w=10u l=1u
.ends
