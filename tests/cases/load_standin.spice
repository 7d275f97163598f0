* Stand-in for the reference on the load bench, not a circuit: an ideal level behind rout,
* with every tap net on the ideal side, and a fixed load on VDD.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
vlevel t1 vss 0.6
rt2 t1 t2 1
rt3 t1 t3 1
rt4 t1 t4 1
rt5 t1 t5 1
rt6 t1 t6 1
rt7 t1 t7 1
rt8 t1 t8 1
rout t1 vref {rout}
rload vdd vss 1meg
.ends
