noise bench: output noise of the reference at trim code {code}, 10 Hz to 500 kHz, no load on VREF
* No external load is the pin's worst case; the block's own 2 pF of MIM on VREF is inside the cell.

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

vdd vdd 0 dc {vdd} ac 1
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
op

* The 40-a-decade grid from 10 Hz stops at 473 kHz, short of 500 kHz, so the last
* density is carried flat over the rest of the band.
noise v(vref) vdd dec 40 10 500k
setplot noise1
let last = length(frequency) - 1
let flast = frequency[last]
let slast = onoise_spectrum[last]
set flast = "$&flast"
set slast = "$&slast"
let spot = slast * 1e9
echo "spot_nv = $&spot"
setplot noise2
let vn = sqrt(onoise_total^2 + $slast^2 * (500e3 - $flast)) * 1e6
echo "vn_uvrms = $&vn"
.endc
.end
