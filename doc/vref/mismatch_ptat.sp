I11/I3 of the PTAT mirror leaf over 200 mismatch samples, tt_mm, seeds 1 to 200
* run from doc/vref after make ref: ngspice -b mismatch_ptat.sp
* M3 as the diode at its current in the reference (ngspice -b mismatch_op.sp), the other drains held at its drain
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include ../../build/ref/vref.spice
.temp 27
.param vdd=1.8 idiode=71.558n

vdd vdd 0 {vdd}
xdut d1 d3 d5 d11 d3 vdd vdd ref_ptat_mirror
idiode d3 0 {idiode}
e1 d1 0 d3 0 1
e5 d5 0 d3 0 1
e11 h11 0 d3 0 1
vmeas11 d11 h11 0

.control
set num_threads=1
let samples = 200

* The kit draws its mismatch when the netlist is expanded, so each sample
* sets its seed and then reloads the circuit with reset.
setplot const
let deviations = vector(samples)
let seed = 1
while seed <= samples
  setseed $&seed
  reset
  let const.deviations[seed - 1] = 1e6
  op
  let ratio = i(vmeas11) / @idiode[current]
  let const.deviations[seed - 1] = (ratio / (9 / 5) - 1) * 100
  destroy all
  let seed = seed + 1
end

* A sample whose operating point fails keeps its 1e6 marker.
setplot const
let failed = mean(abs(deviations) gt 1e5) * samples
if failed > 0
  echo "error: $&failed samples without an operating point"
  quit 1
end

* sample sigma, n - 1
let deviation_mean = mean(deviations)
let deviation_sigma = stddev(deviations)
echo "samples = $&samples"
echo "ratio_mean_pct = $&deviation_mean"
echo "ratio_sigma_pct = $&deviation_sigma"
.endc
.end
