gm/ID of side A of the pair cell at its 5 uA bench current
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
vdd vdd 0 1.8
xa1 d d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=3
xa2 d d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=3
xa3 d d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=3
xa4 d d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=3
i1 vdd d 5u
.control
set num_threads=1
op
let vgs = v(d)
print vgs
print @m.xa1.msky130_fd_pr__nfet_01v8[gm] @m.xa1.msky130_fd_pr__nfet_01v8[id] @m.xa1.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
