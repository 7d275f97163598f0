trim bench: VREF of the reference at every trim code 0 to 7, its steps, and the code nearest 600 mV
* The trim inputs follow VDD, so a code's bits stay at CMOS levels. Each code is an operating
* point of its own, its bits set by altering the gains of the trim sources.

vdd vdd 0 {vdd}
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref

.control
set num_threads=1
set levels = ( )
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alter et0 gain = $&bit0
  alter et1 gain = $&bit1
  alter et2 gain = $&bit2
  op
  let level = v(vref) * 1e3
  echo "vref_c{$code}_mv = $&level"
  set levels = ( $levels "$&level" )
end

* steps, and the code whose level is nearest 600 mV
let vref_mv = vector(8)
let index = 0
foreach level $levels
  let vref_mv[index] = $level
  let index = index + 1
end
let steps = vref_mv[1,7] - vref_mv[0,6]
let min_step = vecmin(steps)
let max_step = vecmax(steps)
let errors = abs(vref_mv / 600 - 1) * 100
let trimmed = vecmin(errors)
echo "min_step_mv = $&min_step"
echo "max_step_mv = $&max_step"
echo "trimmed_err_pct = $&trimmed"
.endc
.end
