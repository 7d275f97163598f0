* Stand-in for the reference with a set level, temperature slope and curve, supply slope and
* trim step, for the reference benches' own tests. Not a circuit; an ideal source and a load.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
bref vref vss v = {level} * (1 + {slope} * (temper - 27) + {curve} * (temper - 27) * (temper - 27))
+ + {line} * (v(vdd) - 1.8)
+ + {step} * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / v(vdd)
rload vdd vss {rload}
.ends
