* Stand-in for the reference on the noise bench, not a circuit: VREF is one resistor to VSS
* with an optional capacitor, and VDD carries a fixed load.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
rnoise vref vss {rnoise}
cnoise vref vss {cnoise}
rload vdd vss 1meg
.ends
