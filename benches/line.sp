line bench: VREF over VDD from {vlo} to {vhi} at trim code {code}

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

vdd vdd 0 {vdd}
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
xdut vdd 0 vref trim0 trim1 trim2 vref
.csparam vlo={vlo}
.csparam vhi={vhi}

.control
set num_threads=1
let step = (vhi - vlo) / 36
dc vdd $&vlo $&vhi $&step
let span = vecmax(v(vref)) - vecmin(v(vref))
let reg = span / (vhi - vlo) * 1e3
echo "reg_mv_per_v = $&reg"
.endc
.end
