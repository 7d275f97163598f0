VGS2 - VGS4 of the pair leaf over 200 mismatch samples, tt_mm, seeds 1 to 200
* run from doc/vref after make ref: ngspice -b mismatch_pair.sp
* M2 as the diode and M4's source fed at their currents in the reference (ngspice -b mismatch_op.sp),
* the drains of M4 and MB held at M2's drain, so VGS2 - VGS4 is the voltage at S4
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include ../../build/ref/vref.spice
.temp 27
.param vdd=1.8 id2=73.010n id4=71.561n

vdd vdd 0 {vdd}
xdut d2 d4 db d2 0 s4 0 ref_dvgs_pair
i2 vdd d2 {id2}
i4 s4 0 {id4}
e4 d4 0 d2 0 1
eb db 0 d2 0 1

.control
set num_threads=1
let samples = 200

* The kit draws its mismatch when the netlist is expanded, so each sample
* sets its seed and then reloads the circuit with reset.
setplot const
let differences = vector(samples)
let seed = 1
while seed <= samples
  setseed $&seed
  reset
  let const.differences[seed - 1] = 1e6
  op
  let const.differences[seed - 1] = v(s4) * 1000
  destroy all
  let seed = seed + 1
end

* A sample whose operating point fails keeps its 1e6 marker.
setplot const
let failed = mean(abs(differences) gt 1e5) * samples
if failed > 0
  echo "error: $&failed samples without an operating point"
  quit 1
end

* sample sigma, n - 1
let difference_mean = mean(differences)
let difference_sigma = stddev(differences)
echo "samples = $&samples"
echo "dvgs_mean_mv = $&difference_mean"
echo "dvgs_sigma_mv = $&difference_sigma"
.endc
.end
