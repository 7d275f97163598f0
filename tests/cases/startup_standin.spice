* Not a circuit but a stand-in for the reference on the startup bench, with a set VREF waveform,
* level and supply current, and loads on the nets the deck's .ic lines name.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2
* ngspice 45 takes the dc value in op and the pwl in a transient with uic.
* The deck's zstate is 1 in the zero-state run and 0 in the ramp run, so the delay can differ.
vwave vref vss dc {level} pwl 0 {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4}
+ td={zstate * zdelay + (1 - zstate) * rdelay}
iload vdd vss {idd}

* nets named by the deck's .ic lines
rpg pg vss 1meg
rg6 g6 vss 1meg
rvcb vcb vss 1meg
rsb sb vss 1meg
rd1 d1 vss 1meg
rd3 d3 vss 1meg
rd5 d5 vss 1meg
rd7 d7 vss 1meg
rd10 d10 vss 1meg
rd11 d11 vss 1meg
rvg2 vg2 vss 1meg
rb2 b2 vss 1meg
rb4 b4 vss 1meg
rs4 s4 vss 1meg
rd9 d9 vss 1meg
rvg9 vg9 vss 1meg
rt8 t8 vss 1meg
.ends
