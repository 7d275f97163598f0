pair bench: common-centroid NMOS pair, A and B each diode-connected and fed 5 uA from VDD
* The offset is VGS(A) - VGS(B) at equal drain currents, so a positive
* offset_mv means side A needs the larger gate voltage.

.param ibias=5u

vdd vdd 0 {vdd}
xdut da db da db 0 0 pair_nfet_01v8_w10_l3_ABBA_BAAB

* 5 uA into each diode
ia vdd da {ibias}
ib vdd db {ibias}

.control
set num_threads=1
op
let vgs_a = v(da)
let vgs_b = v(db)
let offset = (vgs_a - vgs_b) * 1000
let offset_abs = abs(offset)
echo "vgs_a_v = $&vgs_a"
echo "vgs_b_v = $&vgs_b"
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
.endc
.end
