R1/R3 of the resistor array's schematic over 200 mismatch samples, tt_mm, seeds 1 to 200
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include ../../dumal/schematic/resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8.spice
.temp 27
.param vdd=1.8 ibias=1u

* resarray bench conditions, T8 is R3's top end
vdd vdd 0 {vdd}
xdut r1p r1n r2p r2n r3n t1 t2 t3 t4 t5 t6 t7 t8 0
+ resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8
i1 vdd r1p {ibias}
i2 vdd r2p {ibias}
i3 vdd t8 {ibias}
vmeas1 r1n 0 0
vmeas2 r2n 0 0
vmeas3 r3n 0 0

.control
set num_threads=1
let samples = 200

* The kit draws its mismatch when the netlist is expanded, so each sample
* sets its seed and then reloads the circuit with reset. Seed N gives the
* same sample as a single run with .option seed=N.
setplot const
let deviations = vector(samples)
let seed = 1
while seed <= samples
  setseed $&seed
  reset
  let const.deviations[seed - 1] = 1e6
  op
  let r1 = (v(r1p) - v(r1n)) / i(vmeas1)
  let r3 = (v(t8) - v(r3n)) / i(vmeas3)
  let const.deviations[seed - 1] = (r1 / r3 - 1) * 100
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
echo "r1_r3_dev_mean_pct = $&deviation_mean"
echo "r1_r3_dev_sigma_pct = $&deviation_sigma"
.endc
.end
