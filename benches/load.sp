load bench: fall of VREF when 1 nA is drawn from it at trim codes 0, 4 and 7, and the tree's resistance
* drop_mv is printed at codes 0, 4 and 7; tree_cN_kohm, from tap T(N+1) to the pin, at every code.

vdd vdd 0 {vdd}
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 0
xdut vdd 0 vref trim0 trim1 trim2 vref
iload vref 0 0

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alter et0 gain = $&bit0
  alter et1 gain = $&bit1
  alter et2 gain = $&bit2
  alter iload dc = 0
  op
  let unloaded = v(vref)
  set unloaded = "$&unloaded"
  alter iload dc = 1n
  op
  let drop = ($unloaded - v(vref)) * 1e3
  let tap = $code + 1
  let tree = (v(xdut.t{$&tap}) - v(vref)) / 1e-9 / 1e3
  echo "tree_c{$code}_kohm = $&tree"
  if $code = 0 or $code = 4 or $code = 7
    echo "drop_mv = $&drop"
  end
end
.endc
.end
