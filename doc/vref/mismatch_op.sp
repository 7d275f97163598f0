Operating point of the reference at tt, 27 C, 1.8 V and code 4 for the mismatch benches: bias currents and gm/ID of the matched groups
* run from doc/vref after make ref: ngspice -b mismatch_op.sp
* currents and gm are whole groups (one unit's times the units), R3 carries the two cascoded outputs,
* and source_gain_m4 is gm / (gm + gmbs) of M4, how far its source follows its gate at a held current
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/ref/vref.spice
.temp 27
vdd vdd 0 1.8
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
set numdgt=8
op

* mirror groups
let id_m3 = abs(@m.xdut.x_ptat.xm3_1.msky130_fd_pr__pfet_01v8[id]) * 5
let id_m11 = abs(@m.xdut.x_ptat.xm11_1.msky130_fd_pr__pfet_01v8[id]) * 9
let id_m6 = abs(@m.xdut.x_loop.xm6_1.msky130_fd_pr__pfet_01v8[id]) * 4
let id_m10 = abs(@m.xdut.x_loop.xm10_1.msky130_fd_pr__pfet_01v8[id]) * 7
let gm_id_m3 = @m.xdut.x_ptat.xm3_1.msky130_fd_pr__pfet_01v8[gm] * 5 / id_m3
let gm_id_m11 = @m.xdut.x_ptat.xm11_1.msky130_fd_pr__pfet_01v8[gm] * 9 / id_m11
let gm_id_m6 = @m.xdut.x_loop.xm6_1.msky130_fd_pr__pfet_01v8[gm] * 4 / id_m6
let gm_id_m10 = @m.xdut.x_loop.xm10_1.msky130_fd_pr__pfet_01v8[gm] * 7 / id_m10
let vsd_m3 = 1.8 - v(xdut.d3)
let vsd_m6 = 1.8 - v(xdut.g6)

* pair
let id_m2 = abs(@m.xdut.x_pair.xm2_1.msky130_fd_pr__nfet_01v8[id]) * 2
let id_m4 = abs(@m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[id]) * 20
let dvgs_mv = v(xdut.s4) * 1000
let source_gain_m4 = @m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[gm] / (@m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[gmbs])

* resistor currents
let i_r1 = id_m4
let i_r2 = abs(@m.xdut.x_casc.xmc7_1.msky130_fd_pr__pfet_01v8[id]) * 16
let i_r3 = abs(@m.xdut.x_casc.xmc10_1.msky130_fd_pr__pfet_01v8[id]) * 14 + abs(@m.xdut.x_casc.xmc11_1.msky130_fd_pr__pfet_01v8[id]) * 16

* one unit of R1
let rbody = @r.xdut.x_res.xr1_1.x0.rbody[resistance]
let rhead = @r.xdut.x_res.xr1_1.x0.rhead[resistance]

echo "id_m3 = $&id_m3"
echo "id_m11 = $&id_m11"
echo "id_m6 = $&id_m6"
echo "id_m10 = $&id_m10"
echo "gm_id_m3 = $&gm_id_m3"
echo "gm_id_m11 = $&gm_id_m11"
echo "gm_id_m6 = $&gm_id_m6"
echo "gm_id_m10 = $&gm_id_m10"
echo "vsd_m3 = $&vsd_m3"
echo "vsd_m6 = $&vsd_m6"
echo "id_m2 = $&id_m2"
echo "id_m4 = $&id_m4"
echo "dvgs_mv = $&dvgs_mv"
echo "source_gain_m4 = $&source_gain_m4"
echo "i_r1 = $&i_r1"
echo "i_r2 = $&i_r2"
echo "i_r3 = $&i_r3"
echo "rbody = $&rbody"
echo "rhead = $&rhead"
.endc
.end
