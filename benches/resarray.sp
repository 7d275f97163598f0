resarray bench: 3 x 8 xhigh poly array, each group fed 1 uA from VDD
* Each group carries the same current into a grounded N end. The three strings then
* sit at the same voltages, and the kit's voltage coefficients cancel in the ratios.

.param ibias=1u

vdd vdd 0 {vdd}
* T8 is R3's top end
xdut r1p r1n r2p r2n r3n t1 t2 t3 t4 t5 t6 t7 t8 0
+ resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8

* 1 uA down each group
i1 vdd r1p {ibias}
i2 vdd r2p {ibias}
i3 vdd t8 {ibias}

* grounded N ends
vmeas1 r1n 0 0
vmeas2 r2n 0 0
vmeas3 r3n 0 0

.control
set num_threads=1
op

* group resistances
let r1 = (v(r1p) - v(r1n)) / i(vmeas1)
let r2 = (v(r2p) - v(r2n)) / i(vmeas2)
let r3 = (v(t8) - v(r3n)) / i(vmeas3)

* groups against the mean unit
let unit = (r1 + r2 + r3) / 24
let err1 = abs(r1 / (8 * unit) - 1)
let err2 = abs(r2 / (8 * unit) - 1)
let err3 = abs(r3 / (8 * unit) - 1)
let ratio_err = max(max(err1, err2), err3) * 100

* R3 taps against k / 8, starting from tap 1 so that a string with no span
* prints no figure rather than a zero
let span = v(t8) - v(r3n)
let tap_err = abs((v(t1) - v(r3n)) / span - 1 / 8)
foreach k 2 3 4 5 6 7 8
  let err = abs((v(t$k) - v(r3n)) / span - $k / 8)
  let tap_err = max(tap_err, err)
end
let tap_err = tap_err * 100

* R1 / R3, nominally 1
let dev = (r1 / r3 - 1) * 100

* figures
let r1_kohm = r1 / 1k
let r2_kohm = r2 / 1k
let r3_kohm = r3 / 1k
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"
echo "ratio_err_pct = $&ratio_err"
echo "tap_err_pct = $&tap_err"
echo "r1_r3_dev_pct = $&dev"
.endc
.end
