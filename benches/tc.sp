tc bench: box temperature coefficient of VREF from -40 to 125 C at trim code {code}

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

vdd vdd 0 {vdd}
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
dc temp -40 125 1
meas dc v27 find v(vref) at=27
let span = vecmax(v(vref)) - vecmin(v(vref))
let tc = span / (v27 * 165) * 1e6
let vmin_mv = vecmin(v(vref)) * 1e3
let vmax_mv = vecmax(v(vref)) * 1e3
let vcold_mv = v(vref)[0] * 1e3
let vhot_mv = v(vref)[length(v(vref)) - 1] * 1e3
echo "tc_ppm = $&tc"
echo "vmin_mv = $&vmin_mv"
echo "vmax_mv = $&vmax_mv"
echo "vcold_mv = $&vcold_mv"
echo "vhot_mv = $&vhot_mv"
.endc
.end
