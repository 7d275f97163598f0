* Stand-in for the reference on the trim bench, not a circuit: VREF takes the level l0 to l7
* (in V) of the code on its trim inputs, and VDD carries a fixed load.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
bref vref vss v = pwl((v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / v(vdd),
+ 0, {l0}, 1, {l1}, 2, {l2}, 3, {l3}, 4, {l4}, 5, {l5}, 6, {l6}, 7, {l7})
rload vdd vss 1meg
.ends
