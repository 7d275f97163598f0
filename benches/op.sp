op bench: reference at trim code {code}, supply current and VREF
* The trim inputs follow VDD, so a code's bits stay at CMOS levels.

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
op
let idd = -i(vdd) * 1e6
let vref_mv = v(vref) * 1e3
echo "idd_ua = $&idd"
echo "vref_mv = $&vref_mv"
.endc
.end
