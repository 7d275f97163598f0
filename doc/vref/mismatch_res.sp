R1/R3 and R2/R3 of the resistor leaf over 200 mismatch samples, tt_mm, seeds 1 to 200
* run from doc/vref after make ref: ngspice -b mismatch_res.sp
* R1, R2 and R3 at their currents in the reference (ngspice -b mismatch_op.sp), R3 at code 4 is R3F and
* the tapped string up to T5, 33 units. The units above T5 carry R3's current as in the reference.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include ../../build/ref/vref.spice
.temp 27
.param vdd=1.8 ir1=71.561n ir2=147.886n ir3=258.550n

vdd vdd 0 {vdd}
xdut r1p 0 r2p 0 0 0 t0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 0 ref_resistors
ir1 vdd r1p {ir1}
ir2 vdd r2p {ir2}
ir3 vdd t8 {ir3}

.control
set num_threads=1
let samples = 200

* The kit draws its mismatch when the netlist is expanded, so each sample
* sets its seed and then reloads the circuit with reset. The sources are
* ideal, so each resistance is its voltage over the source's current.
setplot const
let r1_deviations = vector(samples)
let r2_deviations = vector(samples)
let seed = 1
while seed <= samples
  setseed $&seed
  reset
  let const.r1_deviations[seed - 1] = 1e6
  let const.r2_deviations[seed - 1] = 1e6
  op
  let r1 = v(r1p) / @ir1[current]
  let r2 = v(r2p) / @ir2[current]
  let r3 = v(t5) / @ir3[current]
  let const.r1_deviations[seed - 1] = (r1 / r3 / (15 / 33) - 1) * 100
  let const.r2_deviations[seed - 1] = (r2 / r3 / (36 / 33) - 1) * 100
  destroy all
  let seed = seed + 1
end

* A sample whose operating point fails keeps its 1e6 marker.
setplot const
let failed = mean((abs(r1_deviations) gt 1e5) or (abs(r2_deviations) gt 1e5)) * samples
if failed > 0
  echo "error: $&failed samples without an operating point"
  quit 1
end

* sample sigma, n - 1
let r1_mean = mean(r1_deviations)
let r1_sigma = stddev(r1_deviations)
let r2_mean = mean(r2_deviations)
let r2_sigma = stddev(r2_deviations)
echo "samples = $&samples"
echo "r1_r3_mean_pct = $&r1_mean"
echo "r1_r3_sigma_pct = $&r1_sigma"
echo "r2_r3_mean_pct = $&r2_mean"
echo "r2_r3_sigma_pct = $&r2_sigma"
.endc
.end
