startup bench: reference at trim code {code} with 5 pF on VREF, from the zero-current state at {vdd} and from a {ramp} supply ramp
* The 5 pF is the worst load the VREF pin allows, so it is fixed here; the row names none.
* The band is 1 % around the operating point at the final VDD, and a run prints t_settle_us only
* when that point draws more than half the 0.95 uA design current and VREF ends inside the band.
* The zero-current state holds every PMOS-side net at VDD and every NMOS-side net at 0 V with uic.
* zstate = 1 selects it, zstate = 0 the ramp from 0 V. Each run also prints the peaks of VREF
* and of M8's gate (d9), which the start-up pre-charges.

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}
.param zstate=1
.param vstart={vdd*zstate}

vdd vdd 0 pwl 0 {vstart} {ramp} {vdd}
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
xdut vdd 0 vref trim0 trim1 trim2 vref
cload vref 0 5p

.ic v(xdut.pg)={vstart} v(xdut.g6)={vstart} v(xdut.vcb)={vstart} v(xdut.sb)={vstart}
+ v(xdut.d1)={vstart} v(xdut.d3)={vstart} v(xdut.d5)={vstart} v(xdut.d7)={vstart}
+ v(xdut.d10)={vstart} v(xdut.d11)={vstart}
+ v(xdut.vg2)=0 v(xdut.b2)=0 v(xdut.b4)=0 v(xdut.s4)=0 v(xdut.d9)=0 v(xdut.vg9)=0
+ v(xdut.t8)=0 v(vref)=0

.control
set num_threads=1

* working point at the final VDD
op
let vop = v(vref)
let iop = -i(vdd) * 1e6
set vop = "$&vop"
set iop_ua = "$&iop"
set settled = 0
set worst = 0

* 300 us with steps of at most 0.5 us, so each run takes about 600 steps
foreach state 1 0
  if $state = 0
    alterparam zstate=0
    reset
  end
  tran 0.5u 300u 0 0.5u uic
  let err = abs(v(vref) / $vop - 1)
  let last = length(time) - 1
  let vref_peak = vecmax(v(vref)) * 1e3
  let d9_peak = vecmax(v(xdut.d9))
  if $state = 1
    echo "zero_vref_peak_mv = $&vref_peak"
    echo "zero_d9_peak_v = $&d9_peak"
  else
    echo "ramp_vref_peak_mv = $&vref_peak"
    echo "ramp_d9_peak_v = $&d9_peak"
  end
  if err[last] < 0.01
    meas tran tband when err=0.01 cross=LAST
    let t_us = tband * 1e6
    if $state = 1
      echo "t_zero_us = $&t_us"
    else
      echo "t_ramp_us = $&t_us"
    end
    if tband > $worst
      set worst = "$&tband"
    end
    let count = $settled + 1
    set settled = "$&count"
  end
  if $state = 0
    wrdata startup_ramp v(vref)
  end
end

if $iop_ua > 0.475 and $settled = 2
  let t_us = $worst * 1e6
  echo "t_settle_us = $&t_us"
else
  echo "startup: no figure, working point at $iop_ua uA and $settled of 2 runs settled"
end
.endc
.end
