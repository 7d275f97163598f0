Operating point of the reference schematic at tt, 27 C, 1.8 V and code 4: branch currents, inversion coefficients and the VREF equation
* run from doc/vref after make ref: ngspice -b op_tt.sp
* I0 of each device is the kit table's (sizing/kit/sky130A.tcl) at the device's length, W/L is one unit's
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../build/ref/vref.spice
.temp 27
vdd vdd 0 1.8
vt2 trim2 0 1.8
vt1 trim1 0 0
vt0 trim0 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref

* one resistor unit at 1 uA, the same 0.35/72 um high poly unit
vu ru 0 0.0726
xu ru 0 0 sky130_fd_pr__res_high_po_0p35 l=72

.control
set num_threads=1
op
let id = abs(@m.xdut.x_ptat.xm1_1.msky130_fd_pr__pfet_01v8[id]) * 5
let ic = id / (4.2306e-07 * 12.5 / 4)
let id_na = id * 1e9
echo "M1    units  5 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_ptat.xm3_1.msky130_fd_pr__pfet_01v8[id]) * 5
let ic = id / (4.2306e-07 * 12.5 / 4)
let id_na = id * 1e9
echo "M3    units  5 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_ptat.xm5_1.msky130_fd_pr__pfet_01v8[id]) * 5
let ic = id / (4.2306e-07 * 12.5 / 4)
let id_na = id * 1e9
echo "M5    units  5 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_ptat.xm11_1.msky130_fd_pr__pfet_01v8[id]) * 9
let ic = id / (4.2306e-07 * 22.5 / 4)
let id_na = id * 1e9
echo "M11   units  9 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_m1c.xm1c.msky130_fd_pr__pfet_01v8_lvt[id]) * 1
let ic = id / (3.7308e-07 * 5 / 1)
let id_na = id * 1e9
echo "M1C   units  1 W/L 5/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_loop.xm6_1.msky130_fd_pr__pfet_01v8[id]) * 4
let ic = id / (4.2306e-07 * 10.0 / 4)
let id_na = id * 1e9
echo "M6    units  4 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_loop.xm7_1.msky130_fd_pr__pfet_01v8[id]) * 8
let ic = id / (4.2306e-07 * 20.0 / 4)
let id_na = id * 1e9
echo "M7    units  8 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_loop.xm10_1.msky130_fd_pr__pfet_01v8[id]) * 7
let ic = id / (4.2306e-07 * 17.5 / 4)
let id_na = id * 1e9
echo "M10   units  7 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_casc.xmc3_1.msky130_fd_pr__pfet_01v8[id]) * 7
let ic = id / (3.9428e-07 * 14 / 1)
let id_na = id * 1e9
echo "M3C   units  7 W/L 2/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_casc.xmc5_1.msky130_fd_pr__pfet_01v8[id]) * 7
let ic = id / (3.9428e-07 * 14 / 1)
let id_na = id * 1e9
echo "M5C   units  7 W/L 2/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_casc.xmc7_1.msky130_fd_pr__pfet_01v8[id]) * 16
let ic = id / (3.9428e-07 * 32 / 1)
let id_na = id * 1e9
echo "M7C   units 16 W/L 2/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_casc.xmc10_1.msky130_fd_pr__pfet_01v8[id]) * 14
let ic = id / (3.9428e-07 * 28 / 1)
let id_na = id * 1e9
echo "M10C  units 14 W/L 2/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_casc.xmc11_1.msky130_fd_pr__pfet_01v8[id]) * 16
let ic = id / (3.9428e-07 * 32 / 1)
let id_na = id * 1e9
echo "M11C  units 16 W/L 2/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_casc.xmcb_1.msky130_fd_pr__pfet_01v8[id]) * 1
let ic = id / (3.9428e-07 * 2 / 1)
let id_na = id * 1e9
echo "MCB   units  1 W/L 2/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_pair.xm2_1.msky130_fd_pr__nfet_01v8[id]) * 2
let ic = id / (9.645e-07 * 4 / 8)
let id_na = id * 1e9
echo "M2    units  2 W/L 2/8 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[id]) * 20
let ic = id / (9.645e-07 * 40 / 8)
let id_na = id * 1e9
echo "M4    units 20 W/L 2/8 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_pair.xmb_1.msky130_fd_pr__nfet_01v8[id]) * 2
let ic = id / (9.645e-07 * 4 / 8)
let id_na = id * 1e9
echo "MB    units  2 W/L 2/8 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_ncasc.xm2c_1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1
let ic = id / (8.1752e-07 * 10 / 1)
let id_na = id * 1e9
echo "M2C   units  1 W/L 10/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_ncasc.xm4c_1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1
let ic = id / (8.1752e-07 * 10 / 1)
let id_na = id * 1e9
echo "M4C   units  1 W/L 10/1 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_m9.xm9_1.msky130_fd_pr__nfet_01v8[id]) * 8
let ic = id / (1.0394e-06 * 44 / 3)
let id_na = id * 1e9
echo "M9    units  8 W/L 5.5/3 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_m8.xm8.msky130_fd_pr__nfet_01v8[id]) * 1
let ic = id / (1.0394e-06 * 2 / 3)
let id_na = id * 1e9
echo "M8    units  1 W/L 2/3 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_startup.xm13_1.msky130_fd_pr__pfet_01v8[id]) * 3
let ic = id / (4.2306e-07 * 3 * 2.5 / 4)
let id_na = id * 1e9
echo "M13   units  3 W/L 2.5/4 ID_nA $&id_na IC $&ic"
let id = abs(@m.xdut.x_startup.xm16.msky130_fd_pr__nfet_01v8[id]) * 1
let id_na = id * 1e9
echo "M16   units  1 W/L 0.42/1 ID_nA $&id_na"
let id = abs(@m.xdut.x_startup.xm12.msky130_fd_pr__pfet_01v8[id]) * 1
let ic = id / (3.9428e-07 * 1 / 1)
let id_na = id * 1e9
echo "M12   units  1 W/L 1/1 ID_nA $&id_na IC $&ic"
let idd_ua = -i(vdd) * 1e6
let vref_mv = v(vref) * 1e3
let ru_k = 0.0726 / abs(i(vu)) / 1e3
let vgs9_mv = v(xdut.vg9) * 1e3
let dvgs_mv = v(xdut.s4) * 1e3
let r1_m = v(xdut.s4) / (abs(@m.xdut.x_pair.xm4_1.msky130_fd_pr__nfet_01v8[id]) * 20) / 1e6
let r2_m = v(xdut.vg9) / (abs(@m.xdut.x_loop.xm7_1.msky130_fd_pr__pfet_01v8[id]) * 8) / 1e6
let r1_units = r1_m * 1e3 / ru_k
let r2_units = r2_m * 1e3 / ru_k
* VREF(4) = 33 Ru [(S10/S6) VGS9 / (2 R2) + (S11/S3) dVGS / R1], R1 = 15 Ru, R2 = 36 Ru
let vref_eq_mv = 33 * ((7 / 4) * vgs9_mv / (2 * 36) + (9 / 5) * dvgs_mv / 15)
let vref_err_pct = (vref_mv / vref_eq_mv - 1) * 100
* n UT ln(S4/S2) with n of the kit table's nfet_01v8 row at L = 8 um
let dvgs_eq_mv = 1.4733 * 25.86 * ln(10)
let dvgs_err_pct = (dvgs_mv / dvgs_eq_mv - 1) * 100
echo "idd_ua $&idd_ua vref_mv $&vref_mv"
echo "ru_kohm $&ru_k r1_mohm $&r1_m ($&r1_units units) r2_mohm $&r2_m ($&r2_units units)"
echo "vgs9_mv $&vgs9_mv dvgs_mv $&dvgs_mv"
echo "vref_eq_mv $&vref_eq_mv vref_err_pct $&vref_err_pct"
echo "dvgs_eq_mv $&dvgs_eq_mv dvgs_err_pct $&dvgs_err_pct"
.endc
.end
