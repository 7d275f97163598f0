gm/ID of group A of the mirror cell at its 5 uA bench current
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
vdd vdd 0 1.8
xa1 d d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3
xa2 d d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3
i1 d 0 5u
.control
set num_threads=1
op
let vsg = 1.8 - v(d)
print vsg
print @m.xa1.msky130_fd_pr__pfet_01v8[gm] @m.xa1.msky130_fd_pr__pfet_01v8[id]
.endc
.end
