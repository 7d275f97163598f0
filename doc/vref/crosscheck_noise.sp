Currents, transconductances, resistances and the 10 Hz output density of the reference at tt, 27 C, 1.8 V and code 4, for the hand noise estimate
* run from doc/vref after make ref: ngspice -b crosscheck_noise.sp
* gm and ID are whole devices (one unit's times the units), r_tap_ohm is VREF over the summed
* output current, and vref_load_mv is VREF with 1 nA drawn from it (the pin's resistance).
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/ref/vref.spice
.temp 27
vdd vdd 0 dc 1.8 ac 1
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
iload vref 0 dc 0
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
set numdgt=8
op

* devices
let id_m1 = abs(@m.xdut.x_ptat.xm1_1.msky130_fd_pr__pfet_01v8[id]) * 5
let id_m3 = abs(@m.xdut.x_ptat.xm3_1.msky130_fd_pr__pfet_01v8[id]) * 5
let id_m5 = abs(@m.xdut.x_ptat.xm5_1.msky130_fd_pr__pfet_01v8[id]) * 5
let id_m11 = abs(@m.xdut.x_ptat.xm11_1.msky130_fd_pr__pfet_01v8[id]) * 9
let id_m6 = abs(@m.xdut.x_loop.xm6_1.msky130_fd_pr__pfet_01v8[id]) * 4
let id_m7 = abs(@m.xdut.x_loop.xm7_1.msky130_fd_pr__pfet_01v8[id]) * 8
let id_m10 = abs(@m.xdut.x_loop.xm10_1.msky130_fd_pr__pfet_01v8[id]) * 7
let id_m2 = abs(@m.xdut.x_pair.xm2_1.msky130_fd_pr__nfet_01v8[id]) * 2
let id_m4 = abs(@m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[id]) * 20
let id_m9 = abs(@m.xdut.x_m9.xm9_1.msky130_fd_pr__nfet_01v8[id]) * 8
let gm_m3 = @m.xdut.x_ptat.xm3_1.msky130_fd_pr__pfet_01v8[gm] * 5
let gm_m5 = @m.xdut.x_ptat.xm5_1.msky130_fd_pr__pfet_01v8[gm] * 5
let gm_m11 = @m.xdut.x_ptat.xm11_1.msky130_fd_pr__pfet_01v8[gm] * 9
let gm_m7 = @m.xdut.x_loop.xm7_1.msky130_fd_pr__pfet_01v8[gm] * 8
let gm_m10 = @m.xdut.x_loop.xm10_1.msky130_fd_pr__pfet_01v8[gm] * 7
let gm_m2 = @m.xdut.x_pair.xm2_1.msky130_fd_pr__nfet_01v8[gm] * 2
let gm_m4 = @m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[gm] * 20
let gm_m9 = @m.xdut.x_m9.xm9_1.msky130_fd_pr__nfet_01v8[gm] * 8
print id_m1 id_m3 id_m5 id_m11 id_m6 id_m7 id_m10 id_m2 id_m4 id_m9
print gm_m3 gm_m5 gm_m11 gm_m7 gm_m10 gm_m2 gm_m4 gm_m9

* resistances
let r1_ohm = v(xdut.s4) / id_m4
let r2_ohm = v(xdut.vg9) / id_m7
let r_tap_ohm = v(vref) / (id_m10 + id_m11)
let vref_mv = v(vref) * 1e3
print r1_ohm r2_ohm r_tap_ohm vref_mv

* output density at 10 Hz, flicker and white together
noise v(vref) vdd dec 1 10 100
setplot noise1
let density_10hz = onoise_spectrum[0]
print density_10hz

alter iload dc = 1n
op
let vref_load_mv = v(vref) * 1e3
print vref_load_mv
.endc
.end
