psr bench: supply rejection of the reference at trim code {code} and 10 kHz, {cload} on VREF
* The trim inputs follow VDD, ripple and all, as CMOS levels from the same supply would.

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

vdd vdd 0 dc {vdd} ac 1
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
xdut vdd 0 vref trim0 trim1 trim2 vref
cload vref 0 {cload}

.control
set num_threads=1
op
ac lin 1 10k 10k
let psr = -db(v(vref))
echo "psr_db = $&psr"
.endc
.end
