Offset of the pair cell's schematic over 200 mismatch samples, tt_mm, seeds 1 to 200
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.include ../../dumal/schematic/pair_nfet_01v8_w10_l3_ABBA_BAAB.spice
.temp 27
.param vdd=1.8 ibias=5u

* pair bench conditions
vdd vdd 0 {vdd}
xdut da db da db 0 0 pair_nfet_01v8_w10_l3_ABBA_BAAB
ia vdd da {ibias}
ib vdd db {ibias}

.control
set num_threads=1
let samples = 200

* The kit draws its mismatch when the netlist is expanded, so each sample
* sets its seed and then reloads the circuit with reset. Seed N gives the
* same sample as a single run with .option seed=N.
setplot const
let offsets = vector(samples)
let seed = 1
while seed <= samples
  setseed $&seed
  reset
  let const.offsets[seed - 1] = 1e6
  op
  let const.offsets[seed - 1] = (v(da) - v(db)) * 1000
  destroy all
  let seed = seed + 1
end

* A sample whose operating point fails keeps its 1e6 marker.
setplot const
let failed = mean(abs(offsets) gt 1e5) * samples
if failed > 0
  echo "error: $&failed samples without an operating point"
  quit 1
end

* sample sigma, n - 1
let offset_mean = mean(offsets)
let offset_sigma = stddev(offsets)
echo "samples = $&samples"
echo "offset_mean_mv = $&offset_mean"
echo "offset_sigma_mv = $&offset_sigma"
.endc
.end
