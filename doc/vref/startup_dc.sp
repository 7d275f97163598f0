Standing current of the start-up branch at ff, 1.98 V, -40 C (res low, cap low, as the sign-off corner ff)
* run from doc/vref after make ref: ngspice -b startup_dc.sp
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice"
.include ../../build/ref/vref.spice
.temp -40
vdd vdd 0 1.98
vt2 trim2 0 1.98
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
op
* every current the branch draws from VDD: the copy M13, the follower M16, the injector M12
* and the pre-charge M15
let m13_na = (abs(@m.xdut.x_startup.xm13_1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.x_startup.xm13_2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.x_startup.xm13_3.msky130_fd_pr__pfet_01v8[id])) * 1e9
let m16_na = abs(@m.xdut.x_startup.xm16.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m12_na = abs(@m.xdut.x_startup.xm12.msky130_fd_pr__pfet_01v8[id]) * 1e9
let m15_na = abs(@m.xdut.x_startup.xm15.msky130_fd_pr__pfet_01v8[id]) * 1e9
let branch_na = m13_na + m16_na + m12_na + m15_na
let x_v = v(xdut.x_startup.x)
let g_v = v(xdut.x_startup.g)
let idd_ua = -i(vdd) * 1e6
let vref_mv = v(vref) * 1e3
echo "startup_na = $&branch_na (M13 $&m13_na, M16 $&m16_na, M12 $&m12_na, M15 $&m15_na), X at $&x_v V, G at $&g_v V"
echo "idd_ua = $&idd_ua vref_mv = $&vref_mv"
.endc
.end
