* Sub-circuit B loop gain, broken at the gate of M8
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include sub_b.spice

.param r2=1.37Meg c1=5p
.temp 27

Vdd vdd 0 1.8
I5 vdd x 150n

X1 vdd 0 x xg g9 sub_b
C1 x 0 {c1}

* Loop break, closed at DC by the inductor and driven in AC through the capacitor
Lbreak x xg 1e12
Cbreak xg drive 1
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1

foreach c 5p 20p
  alterparam c1 = $c
  reset

  ac dec 50 1 100Meg
  let gain = -v(x)/v(xg)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac dc_db find gain_db at=1
  meas ac at10k_db find gain_db at=10k
  meas ac fc_hz when gain_db=0
  meas ac phase_fc find phase when gain_db=0
  let pm = 180 + phase_fc
  echo "c1=$c gain_dc_db=$&dc_db gain_10k_db=$&at10k_db fc_hz=$&fc_hz pm_deg=$&pm"
end
.endc

.end
