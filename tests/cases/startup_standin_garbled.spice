* Stand-in for the reference cut short before its .ends, which ngspice must refuse. Not a circuit.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
vwave vref vss dc {level} pwl 0 {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4}
iload vdd vss {idd}
rpg pg vss 1meg
