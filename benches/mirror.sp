mirror bench: 1:1:2 PMOS mirror, A diode-connected and fed 5 uA, B and C held at A's drain
* The outputs follow V(da) through unity-gain sources, so every group sees the
* same VDS and the figure is the mirror's own error.

.param ibias=5u

vdd vdd 0 {vdd}
xdut da db dc da vdd vdd mirror_pfet_01v8_w5_l3_r112_ABCCBA

* reference current out of A
vmeasa da dasink 0
ia dasink 0 {ibias}

* B and C at A's drain voltage
vmeasb db dbhold 0
eb dbhold 0 da 0 1
vmeasc dc dchold 0
ec dchold 0 da 0 1

.control
set num_threads=1
op
let ia = i(vmeasa)
let ib = i(vmeasb)
let ic = i(vmeasc)
let errb = abs(ib / ia - 1) * 100
let errc = abs(ic / (2 * ia) - 1) * 100
let worst = max(errb, errc)
let dev = (ib / ia - 1) * 100
let ia_ua = ia * 1e6
let ib_ua = ib * 1e6
let ic_ua = ic * 1e6
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "ic_ua = $&ic_ua"
echo "ratio_err_pct = $&worst"
echo "ratio_dev_pct = $&dev"
.endc
.end
