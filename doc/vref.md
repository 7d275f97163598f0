# Reference

The reference is the threshold-based circuit of the inversion-coefficient paper (Section 3, Figure 3, with a start-up that follows its Figure 14 in outline), resized for SKY130 at 0.78 uA and drawn so far as an xschem schematic. A PTAT current set by the gate-source difference of M2 and M4 across R1 biases M9 in deep weak inversion, a feedback loop holds VGS9 across R2, and copies of the two currents (M11 and M10) are summed into the tapped string R3. This note covers the schematic, its DC rows under the kit's continuous models that the sign-off loads and under its classic ones, and its start-up. It also covers the loop's compensation and the supply rejection. The trim and noise benches came with Reference III. The seven leaves that repeat one unit are drawn from the primitives and signed off (Matched leaves), and the other leaves and the wired block come next.

## Circuit

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | supply | ground and the one substrate tie |
| VREF | output | the tap that TRIM[2:0] selects, with 2.05 pF of MIM to VSS. It is unbuffered, with 2.41 Mohm behind it at code 4 (tt, 27 C, 1.8 V, see Noise), so it must feed a high-impedance input that draws no DC current, with at most 5 pF. Drawing 1 nA from VREF lowers it by up to 4.17 mV (ss, 1.4 V, -40 C, code 7, see Trim). |
| TRIM0, TRIM1, TRIM2 | input | trim code, CMOS levels, TRIM2 the most significant bit |

The top sheet `ref/vref.sch` wires twelve leaf sheets, one for each cell that the layout will draw. It is drawn the way the paper's Figure 3 is: VDD along the top and VSS along the bottom, the PTAT core on the left, sub-circuit B in the middle, and the summed outputs, the tap string, the trim tree and VREF on the right, with the start-up beside the PTAT gate. Every net inside it is a wire, and labels stand only for the six pins and the supplies. The named wires keep the net names that the benches probe (pg, vg2, d9, t8 and so on).

![The top sheet of the reference](vref/pictures/vref.svg)

Every leaf repeats its unit as separate instances, with the two end dummies that the primitive draws (and in the PTAT mirror a third in the middle of the row), and no instance of our own subcircuits carries `m=`. The six unit arrays (`ref_ptat_mirror`, `ref_loop_mirror`, `ref_cascodes`, `ref_dvgs_pair`, `ref_m9` and `ref_resistors`) and their symbols are typed out by `ref/schematic.tcl`, and `signoff` holds the committed files to the script's output. The top sheet, its symbol and the other six leaves (`ref_startup`, `ref_trim`, `ref_c1`, `ref_m8`, `ref_m1c` and `ref_ncascodes`) are drawn in xschem, and each sheet says in its first text line which of the two it is. `make ref` netlists the hierarchy with xschem into `build/ref/vref.spice`. Each symbol puts a port on the side its net arrives from: supplies on top or at the bottom, gates on the left, and drains on the side of the branch they feed. `doc/vref/pictures.sh` exports the drawn sheets as SVG under `doc/vref/pictures/`, and `make ref` exports them again so that `signoff` can compare the committed pictures with the sheets. `tests/refsheet.test` holds the drawn sheets to their drawing rules with `ref/sheetcheck.tcl`: every `lab_pin` label names a pin of its own sheet, every `lab_wire` label names an inner net once, and in the netlist every net of a drawn sheet reaches at least two terminals (a pin counts as one), so a wire left unconnected, or a connection made by a label instead of a wire, is found. A small test sheet (`tests/cases/sheets/good.sch`) with one edit a case shows that each of these is caught.

| Leaf | Devices | Unit |
|---|---|---|
| `ref_ptat_mirror` | M1, M3, M5, M11: 5, 5, 5 and 9 units | pfet_01v8 2.5/4 um |
| `ref_loop_mirror` | M6, M7, M10: 4, 8 and 7 units | pfet_01v8 2.5/4 um |
| `ref_cascodes` | cascodes of M3, M5, M7, M10, M11: 7, 7, 16, 14 and 16 units, and the bias diode MCB, 1 unit | pfet_01v8 2/1 um |
| `ref_m1c` | M1C, M1's cascode: 1 unit | pfet_01v8_lvt 5/1 um |
| `ref_dvgs_pair` | M2, M4 (own source), MB: 2, 20 and 2 units | nfet_01v8 2/8 um |
| `ref_ncascodes` | M2C, M4C: 2 units each | nfet_01v8_lvt 5/1 um |
| `ref_m9` | M9: 8 units | nfet_01v8 5.5/3 um |
| `ref_resistors` | R1 15, R2 36, RB 6, R3F 28 and R3 8 tapped units | res_high_po_0p35 0.35/72 um |
| `ref_m8` | M8, and 28 units of degeneration with a dummy unit at each end | nfet_01v8 2/3 um |
| `ref_c1` | a 4-unit nulling resistor with a dummy unit at each end, C1 (two 35x35 um MIM units) and CV (one 32x32 um unit on VREF) | cap_mim_m3_1 |
| `ref_startup` | M12, M15, M13 (3 units), M13C, M16, M17, an eight-unit stack M14 and CX | see Start-up |
| `ref_trim` | three inverters, and fourteen transmission gates of nfet_01v8_lvt 0.42/0.15 um and pfet_01v8_lvt 0.42/0.35 um | |

The PTAT core follows the paper. M2 is diode-connected and fed by M1. M4, ten times M2, has its gate on M2's and its source on R1, and its drain current comes back through M3, the diode of the PMOS mirror. M3 is connected as a wide-swing cascode mirror: its gate is the drain of its cascode, so M3, M5, M7, M10 and M11 all sit at the drain voltage that the cascode bias sets (0.10 to 0.15 V). M1 drives M2 through M1C, a low-threshold PMOS whose gate is the PTAT gate itself. Its source sits one low-threshold VSG above that gate, so M1 has 0.39 to 0.54 V across it over the corners and temperatures whatever the supply, and M1C needs no bias of its own. Without a cascode, M1's drain follows VDD and line regulation reaches 4.8 mV/V at ss, 125 C (attempt 5 below). A cascode on the common cascode gate does as well as M1C, but then M1 and M3 both sit behind cascodes whose bias sink MB hangs off M2, and the block has a second DC state in which the cascodes are off and the PMOS gates are at 0 V. DC sweeps fell into it (attempt 1).

Both NMOS devices of the pair have an NMOS cascode (M2C and M4C, low-threshold, gate on M2's gate). Without them M4's drain would follow VDD, and the pair's VGS moves 4.6 mV per volt of drain voltage in these models at 80 nA, which is 6 %/V of the PTAT current. The low-threshold cascodes keep both drains near 0.1 V, and the two are the same size so that the junctions which leak at 125 C are the same on both sides.

The cascode gate comes from one unit of the cascode array (MCB) carrying 77 nA against about 10 nA in each cascode unit, with 6 resistor units (RB) in its source, so the mirrors see about 5 UT of drain voltage at every temperature. MB, a copy of M2, sinks the bias current.

Sub-circuit B has M9 on M5's copy of the PTAT current, M8 on M9's drain, M6 (diode) in series with M8, and M7, twice M6, driving R2 from M9's gate. The loop holds I7 = VGS9/R2, and M10 copies M6, so I10 = (S10/S6) VGS9/(2 R2). C1 returns to VSS through the nulling resistor, and M8 has about 2 Mohm of degeneration. The section The VGS loop gives their sizing against the loop and startup benches.

The start-up copies the PTAT current into M13 through its own cascode M13C on the cascode gate. While the core is off, a stack of long NMOS units (M14) pulls M13's drain X to VSS, and M12 injects into M2's gate while M15 charges M8's gate. Once the core runs, M13 holds X at VDD and a follower (M16) with a copy of M2 (M17) holds the stack's gate low. The section Start-up gives its design.

R3 is 28 fixed units below 8 tapped units, T1 after the first tapped unit and T8 at the top, where M10 and M11 feed it. Code c selects T(c + 1) through a three-level tree of transmission gates, TRIM0 nearest the taps. Each level's pair is driven by the bit and by its inverse from an inverter in the block.

## Level

With the code-4 tap (33 units of Ru above VSS),

VREF = (K + 1 + code) Ru [ (S10/S6) VGS9 / (2 R2) + (S11/S3) dVGS / R1 ],

and with K = 28, R1 = 15 Ru, R2 = 36 Ru, S10/S6 = 7/4 and S11/S3 = 9/5 the unit cancels:

VREF(4) = 33 [ (7/4) VGS9 / 72 + (9/5) dVGS / 15 ].

At tt, 27 C and 1.8 V the schematic gives VGS9 = 386.56 mV and dVGS (the drop on R1) = 77.91 mV, so the equation gives 618.59 mV against 619.40 mV simulated, 0.13 % apart (`cd doc/vref && ngspice -b op_tt.sp`). The tolerance we hold for this comparison is 1 %, because the copies differ from their ratios by the drain voltages of M1 and M7. One unit measures 72.60 kohm there, R1 1.0890 Mohm (15.00 units) and R2 2.6140 Mohm (36.01 units), each from its voltage over its current.

dVGS from n UT ln(S4/S2), with n = 1.4733 from the kit table's nfet_01v8 row at L = 8 um and UT = 25.86 mV, is 87.73 mV. The simulated 77.91 mV is 11.2 % lower. We allow 15 %, the size of the error that the paper reports for its own pair (86.67 against 73.44 mV, Section 3.A). The kit table's n comes from a fit over a range of current densities, and M2 sits at IC 0.15, where the log law starts to bend.

The untrimmed level at code 4 is 619.4 mV at tt, 27 C and 1.8 V, inside the 597 to 633 mV of `vref_level` and 4.4 mV above the 615 mV nominal of the architecture. The level is fixed by the temperature null once K is 28, because the null fixes the ratio of the two currents and both scale together only through R1 and R2, and their steps are 6.7 % and 2.8 %.

## Devices at tt

Currents and inversion coefficients at tt, 27 C, 1.8 V and code 4 (`ngspice -b op_tt.sp` in `doc/vref`). IC = ID / (I0 W/L) with I0 from the kit table's row at the device's length. As a worked check on one device, M9 carries 71.55 nA in eight 5.5/3 um units, W/L = 14.67, I0 = 1.0394 uA at L = 3 um, so IC = 71.55 / (1039.4 x 14.67) = 0.00469, which is the deck's 0.004694. `tclsh sizing/icsize.tcl -dev nfet_01v8 -id 71.56n -ic 0.004694 -l 3` gives back W = 44 um, the width drawn, with gm/ID 25.65 /V and VDSAT 103.7 mV.

| Device | Units | Unit W/L (um) | ID (nA) | IC |
|---|---|---|---|---|
| M1 | 5 | 2.5/4 | 72.99 | 0.055 |
| M3 | 5 | 2.5/4 | 71.54 | 0.054 |
| M5 | 5 | 2.5/4 | 71.55 | 0.054 |
| M11 | 9 | 2.5/4 | 129.14 | 0.054 |
| M1C | 1 | 5/1 (lvt) | 72.99 | 0.039 |
| M6 | 4 | 2.5/4 | 75.91 | 0.072 |
| M7 | 8 | 2.5/4 | 147.88 | 0.070 |
| M10 | 7 | 2.5/4 | 129.38 | 0.070 |
| M3C, M5C | 7 each | 2/1 | 71.54 | 0.013 |
| M7C | 16 | 2/1 | 147.88 | 0.012 |
| M10C | 14 | 2/1 | 129.38 | 0.012 |
| M11C | 16 | 2/1 | 129.14 | 0.010 |
| MCB | 1 | 2/1 | 77.15 | 0.098 |
| M2 | 2 | 2/8 | 73.00 | 0.151 |
| M4 | 20 | 2/8 | 71.55 | 0.015 |
| MB | 2 | 2/8 | 77.15 | 0.160 |
| M2C, M4C | 2 each | 5/1 (lvt) | 73.00, 71.55 | 0.009 |
| M9 | 8 | 5.5/3 | 71.56 | 0.0047 |
| M8 | 1 | 2/3 | 75.91 | 0.110 |
| M13 | 3 | 2.5/4 | 0.018 | |
| M16 | 1 | 0.42/1 (nfet) | 7.64 | |

The supply current is 0.783 uA, against the 0.95 uA target of the architecture's budget: the PTAT branches at 72 to 73 nA (M1, M3, M5), the loop at 76 and 148 nA (M6 with M8, M7), the outputs at 129 nA each (M10, M11), the cascode bias at 77 nA and the start-up at 7.65 nA, nearly all of it in M16.

| Resistor | Units | kohm at tt, 27 C |
|---|---|---|
| R1 | 15 | 1089 |
| R2 | 36 | 2614 |
| R3 (R3F and the tapped part) | 28 + 8 | 2614 |
| RB | 6 | 436 |
| M8 degeneration | 28 | 2033 |
| Nulling resistor | 4 | 290 |

C1 is 4.90 pF and CV 2.05 pF at the kit's 2 fF/um2.

## Sizing

The slopes, attempts and model-set figures of this section and the next were taken with 14 units of M8 degeneration and an NMOS trim tree, before the loop was compensated and the tree changed to transmission gates. With both changes drawn, VREF at tt, 27 C is 0.35 mV lower and the box figures of the sign-off move by at most 1.6 ppm/C (see Rows).

Lengths come first. The mirrors and output devices use pfet_01v8 at L = 4 um, where the kit table has the lowest gds/ID of the flavour (0.94 %/V at 150 nA, against 1.28 at 3 um and 4.82 at 6 um), as finding R9 of the design review of the architecture asks. The cascodes are 1 um long, because their own output conductance is divided by the gain of the device below. M9 stays at 3 um. The pair went from 4/4 um units to 2/8 um units of the same gate area, because with 4/4 um units and wide cascodes the junction leakage lifted VREF by 28 mV between 27 and 125 C at tt (attempt 4); the narrower units halve the drain and source junctions, and the longer ones raise VGS4 so that a smaller cascode keeps M4 saturated.

Widths keep the gate areas of the first plan's sizing and let the inversion coefficients fall with the currents (finding R22). The PTAT mirror units total 62.5 um2 a branch (the 1.7 uA plan had 30 um2 at 10/3 um), M4 has 320 um2 and M2 32 um2, and M9 132 um2. The inversion coefficients above follow from that. Over 40 fixed-seed mismatch samples at tt the spread of VREF is 1.54 % sigma/mean, under the 2 % of `vref_spread` (the sign-off run below). `doc/vref/crosscheck_spread.tcl` estimates it from the kit's mismatch coefficients (threshold per device and sheet resistance per resistor unit, read from the model files) over the square root of each unit's area, times the sensitivity of VREF to each group found by a small shift in one simulation: 1.59 %, 1.04 times the sign-off figure (`spread-pelgrom` in `tests/vref_crosscheck.test`, which allows a factor of two). M3 carries 51 % of the variance, M10, M7 and M11 12 to 14 % each, and M1 and M2 5 % each, so the PTAT mirror's diode and the output copies set the spread. The sign-off run of attempt 5 below, M1 without its cascode, gave 1.70 % over the same seeds.

The temperature null is set on a grid of unit counts, M11 against M3, M10 against M6, and the units of R1 and R2, with the unit width of M9 as a finer step. The slope of VREF at tt, from its ends at -40 and 125 C over 165 C and VREF at 27 C, against one unit more or fewer of each count (`doc/vref/slopes.sh SCRATCH`):

| Count | One unit fewer (ppm/C) | As drawn (ppm/C) | One unit more (ppm/C) | Per unit (ppm/C) |
|---|---|---|---|---|
| M11 (9 units) | -164.5 | +9.3 | +164.7 | 165 |
| M10 (7 units) | +228.8 | +9.3 | -177.2 | 203 |
| R1 (15 units) | +118.6 | +9.3 | -94.7 | 107 |
| R2 (36 units) | -32.7 | +9.3 | +49.9 | 41 |

M11 and M10 each move the slope by about 165 to 200 ppm/C a unit and R1 by about 107, so they set the null coarsely. R2 moves it by about 41 ppm/C a unit, and M9's unit width falls between its steps: half a micron of unit width moves the slope by about 11 ppm/C. Worked out from the same runs, taking half the difference between one unit more and one fewer, one unit of M11 adds 34.03 mV to VREF at 27 C and 102.0 uV/C to its slope, so the PTAT term has a coefficient of +2998 ppm/C (1/T at 300 K is 3333 ppm/C). One unit of M10 adds 43.80 mV and -124.7 uV/C, -2847 ppm/C for the VGS term. A zero slope therefore needs I11/I10 = 2847/2998 = 0.95. As drawn I11/I10 is 129.14/129.56 = 1.00, and the slope at tt is +9.3 ppm/C on purpose: M9's unit width of 5.5 um puts it midway between the kit's two model sets, whose slopes differ by about 23 ppm/C at tt (see The two model sets). The box figure is set by the bow at the ends (below) more than by the slope. The two summed currents are nearly equal, as finding R2 of the design review of the architecture says.

### Attempts

The attempt scripts (`attempt.sh`, `attempts.sh`, `xhigh.sh` and the loop attempts below) make their edits in `ref/schematic.tcl`. Every attempt recorded in this note was run while the script still typed out every sheet, up to commit 9888d7f. Since then the top sheet and the leaves `ref_startup`, `ref_trim`, `ref_c1`, `ref_m8`, `ref_m1c` and `ref_ncascodes` are drawn, so an edit of those devices no longer reaches the netlist, and such an attempt must be run again from that commit.

Each attempt is the drawn schematic with a few edits (attempts 1 to 6 carry M9 in 6/3 um units, as Reference I drew it, where they do not set M9 themselves), run through op, tc and line at tt, ss and ff by `doc/vref/attempts.sh SCRATCH N`, which lists the edits. Earlier runs on a flat scratch netlist of the same devices without junction areas are not kept. They found the PTAT core's topology (M4 diode-connected on R1 had a second state at 75 uA with every gate at a rail), the cascode bias (a bias diode of the cascodes' own current density left the mirrors 15 mV of drain voltage at -40 C) and a first null at 23 to 50 ppm/C and 624 mV, which the junction areas of the xschem netlist then undid.

| Attempt | Change from the drawn design | tc_box tt / ss / ff (ppm/C) | VREF tt (mV) | line, worst (mV/V) | Outcome |
|---|---|---|---|---|---|
| 1 | M1 cascoded on the common cascode gate; pair 4/4 um units; M2C, M4C eight 20/1 um units; R1 14, R2 34, M9 7/3 um | 6232 / 6285 / 254 | 630.2 | 1820 | The tt and ss temperature sweeps and the ss line sweep at 125 C fall into the state with the cascodes off (VREF 5 to 10 mV). Where they do not, VREF rises 27.6 mV from 27 to 125 C at tt, the junction leakage of the wide cascodes and pair |
| 2 | M1 cascoded on the common cascode gate; M2C, M4C two 10/1 um units; R1 14, R2 34, M9 7/3 um | 95 / 91 / 102 | 652.6 | 1.42 | Less leakage; level above `vref_level` (633 mV) |
| 3 | M1 cascoded on the common cascode gate | 66 / 79 / 74 | 613.5 | 2.99 | Every row met; kept out for the second DC state of attempt 1 |
| 4 | M1 without cascode; pair 4/4 um units; M2C, M4C eight 20/1 um units; R1 14, R2 34, M9 7/3 um | 270 / 282 / 257 | 635.2 | 2.64 | No fall into a second state; the junction leakage alone misses `tc_box` and `vref_level` |
| 5 | M1 without cascode | 66 / 76 / 75 | 618.6 | 4.80 | Every row met; line regulation over the 4 mV/V target at ss, 125 C |
| 6 | M9 in 6/3 um units (Reference I's drawn design) | 66 / 80 / 73 | 616.7 | 2.72 | Every row met, line regulation inside the target; under the classic models 84 / 95 / 71 ppm/C, 18 ppm/C off the continuous figure at tt |
| 7 | none (the drawn design) | 68 / 72 / 78 | 619.8 | 2.72 | Every row met; the slope at tt sits between the two model sets (see The two model sets) |

The design target of 60 ppm/C at every corner is not reached. The drawn design gives 68 to 78 ppm/C. VREF bows up at both ends of the range, and at the hot end junction leakage adds to the bow: the drain and source junctions of the PTAT branch leak at 125 C, M3 supplies that current as well as M4's, and M11 copies it into R3. Leaving every junction area out of the netlist takes VREF at tt, 125 C, from 626.38 to 620.67 mV, leaving out only the pair's takes it to 620.85 mV, and only the NMOS cascodes' to 625.28 mV (`tclsh doc/vref/junctions.tcl SCRATCH`). The row itself allows 250 ppm/C.

## Rows

Every row of the specification at every corner and temperature it names, from `signoff run signoff/vref.toml` on the schematic with the start-up and the loop compensation described below and the leaves as the layout of the matched leaves left them (two 5/1 um units each for M2C and M4C, see Matched leaves), in `make test` (verdict SIGNOFF OPEN, the `startup_disabled` and `m9_shrunk` faults caught). The block is not wired yet, so every binding row is open in `signoff/pending` and held on the schematic by its ROW/schematic item, which passes.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| `supply_current` (uA, 1.8 V, 27 C) | at most 2.5 | 0.783 | 0.718 | 0.882 |
| `idd_typical` (uA, 1.8 V, 27 C) | at most 1.0 (tt only) | 0.783 | | |
| `tc_box` (ppm/C) | at most 250 | 72.2 | 69.0 | 82.7 |
| `line_regulation` (mV/V) at -40 / 27 / 125 C | at most 10 | 0.85 / 1.36 / 2.52 | 1.00 / 1.59 / 2.97 | 0.73 / 1.16 / 2.15 |
| `vref_level` (mV, 1.8 V, 27 C) | 597 to 633 (tt only) | 619.5 | | |
| `vref_window` (mV) at -40 / 27 / 125 C | 541 to 689 | 625.0 / 619.5 / 626.6 | 633.5 / 627.2 / 633.1 | 617.6 / 613.1 / 621.4 |
| `psr` (dB, 10 kHz, 5 pF) at -40 / 27 / 125 C | at least 30 | 43.1 / 42.9 / 41.4 | 41.4 / 41.8 / 41.0 | 44.5 / 43.8 / 41.0 |
| `startup` (us, 5 pF) at -40 / 27 / 125 C | at most 200 | 86.5 / 90.9 / 95.6 | 106.5 / 109.0 / 111.2 | 73.3 / 76.9 / 80.7 |
| `stability` (degrees) at -40 / 27 / 125 C | at least 45 | 73.0 / 71.6 / 69.5 | 77.8 / 76.6 / 74.6 | 67.6 / 66.1 / 63.8 |
| `trim_step`, `trim_step_max` (mV, own rows) | 9.3 to 37.3 | 18.77 / 18.78 | 19.18 / 19.20 | 18.71 / 18.72 |
| `trimmed_error` (%, 40 samples, own row) | at most 1.72 in each | 1.489 (worst, sample 16) | | |
| `vref_spread` (sigma/mean, 40 samples, stretch) | at most 0.02 | 0.0154 | | |
| `low_supply` (mV/V from 1.4 V, stretch) at -40 / 27 / 125 C | at most 10 | 0.99 / 1.52 / 2.77 | 1.16 / 1.79 / 3.27 | 0.85 / 1.31 / 2.36 |
| `low_supply_load` (mV at 1.4 V, worst of codes 0, 4, 7, own stretch row) at -40 / 27 / 125 C | at most 5 | 2.75 / 2.72 / 2.84 | 4.17 / 3.24 / 3.22 | 2.29 / 2.35 / 2.48 |
| `low_supply_startup` (us at 1.4 V, 5 pF, own stretch row) at -40 / 27 / 125 C | at most 200 | 110.2 / 104.0 / 100.3 | 139.3 / 123.7 / 115.9 | 90.9 / 87.3 / 85.7 |
| `noise` (uVrms, 10 Hz to 500 kHz, no load, stretch) | at most 400 | 271.2 | 302.3 | 264.3 |
| `trim_monotonic` (mV, smallest step, stretch) | at least 0.001 | 18.77 | 19.18 | 18.71 |
| `area` | | no layout of the block yet (Reference V); the seven matched leaves take 14,274 um2 (Matched leaves) | | |

The corners run at their own supply (tt 1.8 V, ss 1.62 V, ff 1.98 V) except where a row names one. The tc and line sweeps are DC sweeps, and none of them left the working point in this run.

## The two model sets

The sign-off simulates with the kit's continuous models. In those, ngspice 45 applies no temperature coefficient to the xhigh poly body, which the kit's classic ngspice library does apply (finding R18 of the design review of the architecture). Both sets apply the coefficient of high poly, which is why every resistor of the block is the 0.35/72 um res_high_po_0p35 unit. We hold the block under the classic library as well, with `make classic`.

`make classic` (`tclsh classic/classic.tcl`) takes the netlist that `signoff/vref.toml` names, the schematic's until the layout exists, and the rows `supply_current`, `tc_box` and `line_regulation` from the limits file and `idd_typical`, `vref_level` and `vref_window` from the configuration. It runs the classic library's sections tt, ss and ff (typical resistors) and hh and ll (typical MOS with high and low resistors). In each section it works out every point that the rows ask for, with the section's own supply and temperature where a row names none. hh and ll take those of tt, and the two tt-only rows are held at the tt section alone. `benches/classic.tcl` types one deck a section from the `op`, `tc` and `line` benches: the library is loaded once, and each point sets its temperature and supply and then runs its bench's own `.control` lines. The check prints every figure with its limit and margin, the worst of each row, and `classic: PASS` or `classic: FAIL`. It fails on a miss, a run that exits non-zero or prints an ngspice error, a missing point or figure, a line inside a point that it cannot read, and a limits file that it cannot read.

A section of the classic library loads in about 16 s here, and each of its operating points takes about 1 s, against 1.4 s and 0.2 s for the continuous files. Every point of the tc bench's 166-point temperature sweep is solved from the start, so a section runs for about 200 s and `make classic` for about 600 s on two cores. The deck adds `.option noopiter`. Without it, the classic high poly card's end resistance overflows in ngspice's first Newton attempt at some temperatures (`out of range for ^`), which ngspice prints as an error although the point then converges by gmin stepping. With the option every point starts with gmin stepping. The same deck on the continuous tt models gives all ten of the sign-off's tt figures to within 0.0000 % (`tests/classic_sim.test`), so the option moves no figure.

### The block under both sets

`doc/vref/sets.sh build/ref/vref.spice SCRATCH` runs `make classic`'s deck on both libraries, section by section. The figures below were taken before the start-up was redesigned, so their supply currents are about 8 nA under today's. VREF is at code 4, 27 C and the section's supply, and the supply current at 1.8 V and 27 C. The sign-off's own ss and ff corners carry high and low resistors, and the last two rows give them.

| Section | tc_box classic / continuous (ppm/C) | Supply current classic / continuous (uA) | VREF classic / continuous (mV) | Line, worst, classic (mV/V) |
|---|---|---|---|---|
| tt | 75.5 / 68.0 | 0.689 / 0.776 | 612.1 / 619.8 | 2.48 |
| ss | 86.1 / 62.8 | 0.701 / 0.819 | 624.3 / 633.7 | 2.15 |
| ff | 66.1 / 72.4 | 0.678 / 0.735 | 600.0 / 605.8 | 2.88 |
| hh | 93.1 / 72.1 | 0.590 / 0.676 | 605.5 / 613.8 | 2.50 |
| ll | 63.3 / 74.0 | 0.826 / 0.921 | 620.0 / 627.5 | 2.47 |
| sign-off ss, high resistors | - / 72.0 | - / 0.713 | - / 627.6 | |
| sign-off ff, low resistors | - / 78.1 | - / 0.872 | - / 613.3 | |

All 42 figures of `make classic` meet their rows, and so does every figure of the sign-off. The two sets agree within 6 to 11 ppm/C at tt, ff and ll, but within 21 and 23 ppm/C only at hh and ss, so the 15 ppm/C that we expected is met in three sections of five. The gap is not the resistors'. A 0.35/72 um high poly unit moves by 5.400e-4/K from -40 to 125 C under the continuous models and by 5.436e-4/K under the classic ones, which by the tilt below is 0.3 ppm/C. It comes from the MOS models. At tt, VGS9 falls 1.162 mV/K on the classic models against 1.148 mV/K, and dVGS rises 0.2246 against 0.2261 mV/K, so the slope of VREF is -13.7 ppm/C against +9.2 ppm/C (`doc/vref/twosets.sh SCRATCH`). The classic unit is also 11 % higher (80.68 against 72.60 kohm at 27 C), so every current is about 11 % lower there and VREF about 1.3 % lower.

Reference I drew M9 in 6/3 um units, with a slope of -2.0 ppm/C at tt on the continuous models. Under the classic ones that design gave 83.9, 94.9, 71.0, 102.2 and 64.5 ppm/C at tt, ss, ff, hh and ll, 18.1 and 29.3 ppm/C off the continuous figures at tt and ss (attempt 6). Narrowing M9's units to 5.5 um raises VGS9 by 3.9 mV and moves the slope by +11 ppm/C, which puts it midway between the sets. The worst box figure falls from 80.1 to 78.1 ppm/C on the sign-off and from 102.2 to 93.1 ppm/C under the classic models, and the level rises by 3.1 mV.

### Tilt per resistor coefficient

Because every resistor is the same unit, a coefficient common to all of them cancels in R3/R1 and R3/R2 and reaches VREF only through the bias currents. `doc/vref/tilt.sh SCRATCH` puts an ideal resistor of the unit's value in place of every unit and sweeps its tc1 on the continuous tt models:

| Units | VREF at -40 / 27 / 125 C (mV) | Slope (ppm/C) | Box (ppm/C) |
|---|---|---|---|
| kit units | 625.43 / 619.83 / 626.38 | +9.2 | 68.0 |
| ideal, tc1 5.40e-4 (the unit's own) | 625.77 / 619.83 / 626.78 | +9.8 | 71.9 |
| ideal, tc1 1.54e-3 | 628.75 / 619.83 / 622.09 | -65.1 | 114.4 |
| ideal, tc1 -4.60e-4 | 623.02 / 619.83 / 632.05 | +88.3 | 120.3 |
| ideal, tc1 0 | 624.26 / 619.83 / 629.54 | +51.7 | 95.1 |
| ideal, tc1 -1.47e-3 and tc2 2.7e-6 (classic xhigh) | 620.01 / 619.83 / 636.46 | +160.8 | 173.8 |

The tilt is -76.7 ppm/C of slope per 1e-3/K of resistor coefficient. Worked out from the circuit, it has two paths. M9, in weak inversion at IC 0.0047, carries a copy of the PTAT current, which follows 1/R1, so VGS9 moves by n UT sqrt(IC)/(1 - exp(-sqrt(IC))) = 1.4786 x 25.86 mV x 1.035 = 39.6 mV per e-fold of current, 39.6 uV/K per 1e-3/K. The VGS term carries 33 (7/4)/72 = 0.802 of it, which is -51.2 ppm/C of 619.83 mV. The pair's dVGS also falls with the current, because M2 sits at IC 0.151 and M4 at 0.0148: the same expression gives 38.10 mV x (1.2074 - 1.0622) = 5.53 mV per e-fold, and the PTAT term's weight 33 (9/5)/15 = 3.96 makes it -35.4 ppm/C. The sum, -86.6 ppm/C, is 13 % above the simulated tilt, with the same sign. The classic xhigh body's coefficient, -1.386e-3/K as a chord from -40 to 125 C, would therefore move the slope by about +148 ppm/C, and the run gives +151 ppm/C.

### The xhigh attempt

The attempt is the same schematic with every resistor built of res_xhigh_po_0p35 units of the same resistance. A 0.35/9.87 um unit reads 72.59 kohm at tt and 27 C on the continuous models, against 72.60 kohm for the 0.35/72 um high poly unit, so every count keeps its meaning (`doc/vref/twosets.sh SCRATCH`):

| Unit | Continuous -40 / 27 / 125 C (kohm) | Classic -40 / 27 / 125 C (kohm) |
|---|---|---|
| high poly 0.35/72 um | 70.55 / 72.60 / 77.02 | 78.38 / 80.68 / 85.62 |
| xhigh poly 0.35/9.87 um | 72.58 / 72.59 / 72.55 | 63.22 / 56.98 / 50.32 |

`doc/vref/xhigh.sh SCRATCH` makes the attempts as edits to `ref/schematic.tcl` and runs them through `signoff sim`. In each of them `signoff` measured only the op rows. The continuous xhigh body is a resistor whose value is an expression of its own voltage, it overflows in ngspice's Newton steps (`out of range for ^`), and some sweep points land far from the working state, so the tc and line runs were void or gave figures such as 13471 ppm/C. The figures below come from `doc/vref/xhigh_study.sh ATTEMPT`, which solves each point of the same tc and line decks afresh and solves again with tighter settings any point that lands off the working state.

| Attempt | Edits after the xhigh units | tc_box tt / ss / ff (ppm/C) | Slope tt (ppm/C) | VREF tt (mV) | Supply tt (uA) | Line, worst (mV/V) |
|---|---|---|---|---|---|---|
| m9-6 | M9 6/3 um | 89.4 / 77.2 / 106.4 | +40.6 | 616.7 | 0.773 | 2.72 |
| r2-m9-6 | R2 35 units, M9 6/3 um | 70.4 / 89.1 / 81.9 | -1.3 | 625.4 | 0.783 | 2.73 |
| r2 | R2 35 units | 73.6 / 80.9 / 87.6 | +10.2 | 628.6 | 0.786 | 2.73 |
| r2-m9-6.5 | R2 35 units, M9 6.5/3 um | 77.3 / 97.2 / 76.7 | -12.2 | 622.5 | 0.779 | 2.73 |

With no resistor coefficient the VGS term needs less weight, so the null on the continuous models takes one unit fewer of R2. Attempt r2 is the null for the block's own M9 units, with the lowest worst box figure of the four. Read under the classic models by `doc/vref/sets.sh SCRATCH/r2/build/ref/vref.spice SCRATCH2`, it gives:

| Section | tc_box (ppm/C) | Supply current (uA) | VREF (mV) | ngspice errors in the run |
|---|---|---|---|---|
| tt | 161.0 | 1.014 | 637.7 | 4 |
| ss | 153.4 | 1.033 | 650.8 | 1 |
| ff | 171.8 | 0.997 | 624.7 | 1 |
| hh | void (one point of the sweep at 480.8 mV) | 0.940 | 634.2 | 5 |
| ll | 172.4 | 1.101 | 641.6 | 2 |

`make classic` fails the attempt, for its ngspice errors and because at tt it misses `idd_typical` (1.014 against 1.0 uA) and `vref_level` (637.7 against 633 mV). The xhigh unit is 21.5 % lower under the classic models, so every current rises. The box figure moves by 87 ppm/C at tt between the two sets, against 7.5 ppm/C for the high poly design, as the tilt above predicts. The xhigh array is smaller: the block's resistor array, 93 units with a dummy at each end and its ring, measures 82.03 x 87.12 um (7146.5 um2) in high poly and 82.03 x 24.99 um (2049.9 um2) in xhigh poly (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/vref/resistor_area.tcl`). The 5100 um2 saved do not pay for a block that the sign-off cannot measure and that misses two rows under the classic models, so no xhigh element stays in the block.

## Start-up

The start-up of Reference I rested on stray capacitance. Its sense node X had only a stack of five diode-connected NMOS devices below it, which stops conducting near 0.5 V, so during a supply ramp X followed VDD through its own capacitance and kept the injector off. With 2 fF from X to VDD the block stayed off for 400 us at ss, -40 C, and with the 5 pF that the VREF pin allows it took 202 us there (findings R24 and R25 of the design review of the architecture). We redesigned the branch around three rules. X is driven to VSS by a device that conducts whenever the core is off, that device draws almost nothing once the core runs, and M8's gate is charged by the start-up rather than by M5's copy alone.

| Device | Units, W/L (um) | Role |
|---|---|---|
| M12 | 1, pfet 1/1 | injector into M2's gate while X is low |
| M15 | 1, pfet 0.42/4 | pre-charge of M8's gate (d9) while X is low |
| M13 | 3, pfet 2.5/4 | copy of M1 (0.6 of it) that lifts X once the core runs |
| M13C | 1, pfet 1/1 | M13's cascode on the cascode gate |
| M14 | 8 in series, nfet 0.42/15 | pull-down of X, gate on G |
| M16 | 1, nfet 0.42/1 | follower from PG to G |
| M17 | 1, nfet 0.42/8 | copy of M2 that pulls G down once the core runs |
| CX | 1, MIM 8x8 | about 0.13 pF from X to VSS |

While the core is off, PG sits near VDD and G follows it one threshold lower through M16, so the M14 stack is on and pulls X to VSS. M12 then injects into M2's gate and M15 charges M8's gate. Once the core runs, M17 sinks a copy of M2's current and holds G one threshold below PG or lower (0.04 V at ss, -40 C and 0.74 V at ff, 125 C, against 1.09 and 1.63 V with the core off), the stack is nearly off, and M13's copy lifts X to VDD, which turns M12 and M15 off. The stack's gate therefore swings by about a threshold between the two states at every corner. A stack with its gate on a core gate directly cannot do that, because PG itself stays 1.24 V above VSS at ff, 125 C and 1.98 V (attempts pg20 and pg30 below). CX holds X low while VDD ramps, whatever X's stray capacitance to VDD.

The stack units are 15 um long, not 20 um. In the kit's continuous ss models an nfet_01v8 0.42/20 um unit gives NaN in ngspice as soon as its source is above VSS, so any series stack of them fails its operating point at ss (attempt pg20). A 0.42/15 um unit, and a 1/20 um one, do not.

Currents of the branch from `ngspice -b startup_dc.sp` in `doc/vref`, at ff, 1.98 V and -40 C (the sign-off corner's model files):

| Path | Current (nA) |
|---|---|
| M16 with M17 (follower and its copy) | 9.529 |
| M13 into the stack | 0.0052 |
| M12, M15 | under 1e-12 |
| Branch | 9.534 |

That is under the 20 nA that findings R8 and R13 allow, with the block at 0.901 uA there. At tt, 27 C and 1.8 V the branch draws 7.65 nA (`op_tt.sp`: M16 7.64 nA, M13 0.018 nA), and the supply current rose from 0.776 to 0.784 uA with it (0.783 uA with the loop's final degeneration).

With X held high and the core off (the `from-zero-sense-high` case of `tests/vref_startup.test`, which failed on Reference I's branch), the stack pulls 94, 220, 387 and 315 nA from X at VDD at ss -40 C, tt 27 C, ff -40 C and ff 125 C, against 0.002, 0.018, 0.005 and 20.9 nA in the working state (`doc/vref/startup_branch.sh SCRATCH`, the branch alone with PG, the cascode gate and M2's gate at their values in each state), and the block starts within the 300 us of the deck.

### The startup bench

`benches/startup.sp` carries 5 pF on VREF, the worst load the pin allows, because the row names none. It finds the working point with an operating point at the final VDD, and accepts it only if the supply current there exceeds 0.475 uA, half the design current. It then runs two transients of 300 us with a 0.5 us maximum step, both with `uic`: one from the zero-current state at the final VDD (every PMOS-side net at VDD and every NMOS-side net and VREF at 0 V by `.ic`), and one from a ramp of VDD from 0 V in `{ramp}`. For each it prints the last time VREF enters the 1 % band around the working VREF (`t_zero_us`, `t_ramp_us`), and `t_settle_us`, the later of the two, only when both runs end inside the band and the working point passes its check. A block that never starts, or whose operating point is the dead state, prints no `t_settle_us` and fails the row. Timing against the transient's own end value would have passed a dead block (finding R4).

`tests/startup_bench.test` runs the deck on a stand-in cell whose VREF follows a set waveform: a rise through the band edge at a known time, a dip out of the band and back (the last entry counts), an overshoot, a waveform that never enters the band, a working point at 0.1 uA, currents just either side of 0.475 uA, end values 0.98 % and 1.02 % off, runs that settle 30 us apart in both orders, and a missing and a garbled cell. One case fails and is listed in `tests/misses.txt`: a stand-in PWL with its times out of order draws only a warning from ngspice, so a figure is still read. The suite also runs the bench on the schematic at tt, 27 C and reads the ramp run's VREF, which the deck writes with `wrdata`, to find the last entry into the band on its own: in the run for this note it gave 90.8155 us against the deck's 90.8155 us (the suite allows 1 us). That run enters the band once, so it checks the time and its scale but cannot tell the first entry from the last, which the stand-in cases do.

### Attempts

`doc/vref/startup_attempts.sh SCRATCH` puts each attempt's start-up in place of the drawn one in the built netlist (devices without junction areas; the figures below were run while M8 still had 14 units of degeneration) and runs the startup bench at every corner and an operating point at each corner and temperature. Times are the worst `t_settle_us` of the nine runs, at ss unless said otherwise.

| Attempt | Start-up | Worst start-up (us) | Working state | Outcome |
|---|---|---|---|---|
| Reference I | M13 1/4 um into five diodes, no pre-charge | 202.5 (never with 2 fF from X to VDD) | X at VDD | misses the row with 5 pF; rests on stray capacitance (the design review's study) |
| pg20 | 20 units of 0.42/20 um on PG, M13 2 units | no operating point at ss | at ff X sits at 0.96 to 1.20 V and M12 injects 56 to 194 nA, VREF 687 to 809 mV | the kit's NaN at ss, and the stack outruns M13 at ff |
| vcb32 | 32 units of 0.42/15 um on the cascode gate | 261.3 at ss, -40 C | X at VDD, stack 15 nA at ff, -40 C | the cascode gate rises only to 0.7 V during the ramp, so X follows VDD and the ramp run takes 102 us longer than the zero-state run |
| pg30 | 30 units of 0.42/15 um on PG | 194.0 at ss, -40 C | at ff, 27 and 125 C X sits at 1.20 and 1.40 V and M12 injects 9.3 and 9.7 nA, VREF 16 and 18 mV high | the stack outruns M13 where PG is high |
| follower | 8 units of 0.42/15 um on G through M16 and M17, CX | 155.2 at ss, -40 C | X at VDD, the stack at most 21 nA | every corner met; about 80 us go to charging M8's gate from M5's copy |
| pre20 | follower with M15 0.42/20 um | 148.2 at ss, -40 C | as follower | |
| pre8 | follower with M15 0.42/8 um | 125.5 at ss, -40 C | as follower | |
| pre4 | follower with M15 0.42/4 um | 107.4 at ss, 125 C (99.9 at ss, -40 C) | as follower | chosen |
| nomim | pre4 without CX | 113.4 at ss, 27 C (112.6 at ss, -40 C) | as follower | slower at ss, and X then rests on its stray capacitance during the ramp |

The drawn design is attempt pre4 with the kit devices' junction areas, the loop's 28 units of degeneration (see The VGS loop) and the transmission-gate trim tree (see Trim). Its worst start-up is 111.3 us at ss, 125 C, under the 130 us target at ss, -40 C (106.5 us there). The output sets a floor near 100 us at ss, because the tap's 2.3 Mohm into CV and the 5 pF settles with a time constant near 16 us. M15 charges M8's gate for as long as X is low, so its charge depends on how long the core takes to start. It drives d9 past its working value of 0.47 to 0.73 V in every run (peaks of 0.57 to 1.93 V in the table below), after which M9, strongly on, pulls d9 back while C1 keeps most of its charge behind the nulling resistor. VREF does not overshoot: its peak equals its final value to 0.01 mV in all eighteen runs. A larger M15, or current injected into the string while the block starts, would go below the floor but would overshoot at ff, where the core starts sooner, and we have not tried either.

### Start-up times

From `signoff sim signoff/vref.toml startup --schematic`, which prints every figure of the bench (5 pF on VREF, code 4). The sign-off run `signoff run signoff/vref.toml` gives the same `t_settle_us` at all nine points.

| Corner, temperature | t_zero_us | t_ramp_us | t_settle_us | d9 peak, zero / ramp (V) |
|---|---|---|---|---|
| tt, -40 C | 77.40 | 86.54 | 86.54 | 1.75 / 1.18 |
| tt, 27 C | 78.61 | 90.82 | 90.82 | 1.71 / 0.82 |
| tt, 125 C | 81.33 | 95.49 | 95.49 | 1.40 / 0.57 |
| ss, -40 C | 90.85 | 106.47 | 106.47 | 1.59 / 0.85 |
| ss, 27 C | 91.00 | 108.92 | 108.92 | 1.48 / 0.74 |
| ss, 125 C | 95.80 | 111.27 | 111.27 | 1.06 / 0.58 |
| ff, -40 C | 64.96 | 73.36 | 73.36 | 1.93 / 1.26 |
| ff, 27 C | 66.22 | 76.88 | 76.88 | 1.90 / 0.77 |
| ff, 125 C | 70.13 | 80.91 | 80.91 | 1.69 / 0.57 |

With 10 fF added from X to VDD (a copy of the netlist, the `coupled` cases of `tests/vref_startup.test`), `signoff sim` gives 114.27 us at ss, -40 C, 88.85 us at tt, -40 C and 74.47 us at ff, -40 C. The design review's study (`../shared/studies/reference-startup/run.sh`, the same decks as R24 and R25) gives on the drawn design 106.3 us at ss, -40 C with 5 pF, 49.7 us with no load, 107.8 us with 2 fF from X to VDD, 87.5 us at tt, -40 C with 5 fF, and 138.7 us at 1.4 V, ss, -40 C (484 us with the NMOS trim tree, see Trim).

From the zero-current state at a fixed supply, `doc/vref/zero_state_corners.sh SCRATCH` runs `zero_state.sp` with the model files of the sign-off corners at their supplies and at -40, 27 and 125 C, and all nine runs end within 0.01 mV of their operating points.

### A dead block and the rows

A block left in its zero-current state draws almost nothing, and ngspice's operating point of this circuit is the working one whether or not the start-up exists, so the DC benches cannot see a missing start-up. The planted fault `startup_disabled` (`tests/faults/startup_disabled.patch`, M12's gate on VDD) must fail `spec:startup`, and it does: in the sign-off run the faults check passes, and `signoff sim` on a patched copy (with 14 units of M8 degeneration) finds the working point (0.784 uA at tt, 27 C) and prints `startup: no figure` with 0 of 2 runs settled at all nine corners and temperatures. Both runs catch it, the ramp as well as the zero state. On Reference I's branch, a copy with M12 cut out left VREF at 0.171 mV after 300 us from the zero-current state, which only `vref_window` would have caught as an op figure.

## The VGS loop

Sub-circuit B is a loop through M8's gate (d9), M8 and M6, M7's copy into R2, M9's gate (vg9), and M9's drain back to d9. C1 (two 35x35 um MIM units, 4.90 pF, 2450 um2 of MIM) holds d9 through the nulling resistor (four units, 290 kohm), and the units of high poly in M8's source degenerate it. With the 14 units that the design review proposed (about 1 Mohm, finding R23), the loop had 53 to 64 degrees, lowest at ff, 125 C. We doubled the degeneration to 28 units (2.03 Mohm). That lowers the loop gain by about 4 dB and the crossover from 145 to 91 kHz at tt, 27 C, further below the pole at R2's node, and leaves C1 and with it the start-up charge as they were. The loop now has 63.8 to 77.8 degrees.

### The loop bench

`benches/loop.tcl` is a command bench. It copies the netlist that signoff hands it, moves the G pin of the one ref_m8 instance inside vref onto a new net, and joins the two with Tian's probe: a voltage source in series and a current source into the old net. Two AC sweeps from 1 Hz to 100 MHz at 40 points a decade (voltage injection, then current injection) give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), which keeps the loading on both sides of the break. The bench unwraps the phase from 1 Hz, finds every unity crossing by interpolation in log frequency, and prints the smallest 180 + phase as `pm_deg`, with `loop_gain_db` and `crossover_khz`. It fails when the netlist has no vref subcircuit or not exactly one ref_m8 instance in it, when ngspice fails or prints an error, when the gain at 1 Hz is not above 1 or has a negative real part, and when T never crosses 1.

`tests/loop_bench.test` runs the bench on stand-in loops of ideal elements with margins worked out from their transfer functions: two-pole loops of 40.09 and 69.62 degrees, a loop whose M8 side loads the gate net (55.84 degrees), loops crossing unity three times with the worst crossing first and last, loops worked to 42.16 and 48.25 degrees on either side of the row, and refusals (a gain under 1, positive feedback, no crossing, no or two ref_m8 instances, no vref, a garbled netlist, an unknown model, a missing header). The loaded case found a sign error in the first version's current-injection ratio, which read 43.42 degrees there. On the block the same error lifted the computed gain above 1 again above about 20 MHz and gave -91 degrees at tt, 27 C. With the sign corrected, a scratch run of the bench's deck swept to 1 GHz at ff, 125 C shows the gain falling throughout.

The second simulation is a 1 nA current step into d9 on the same netlist, whose overshoot at M9's gate gives a damping factor and, through the second-order relation, a phase margin. The drawn loop barely overshoots, so `schematic-step` in the same suite compares the two on a copy with the first 14 units of degeneration: at tt, 27 C the bench reads 58.88 degrees and the step 60.14 degrees (overshoot 8.65 %, damping 0.615). The suite allows 12 degrees, and halving or doubling the loop gain moves the bench's figure to 74 or 39 degrees.

### Attempts

Each attempt is an edit of `ref/schematic.tcl` run through the loop and startup benches at every corner by `BENCHES="loop startup" doc/vref/attempt.sh SCRATCH 'SED'`. The edit is given as the changed line. Two attempts with five and eight units of nulling resistor were run only with the bench's first version, and their figures are not kept.

| Attempt | Change | pm_deg, lowest (where) | pm_deg at tt, 27 C | Start-up, worst (us) |
|---|---|---|---|---|
| first values | `series RDEG 14`, `series RNULL 4`, `group C1 2` | 53.2 (ff, 125 C) | 58.9 | 109.9 (ss, 125 C) |
| rnull6 | `series RNULL 6` | 54.3 (ff, -40 C) | 58.1 | 109.2 (ss, 125 C) |
| c1x3 | `group C1 3` (7.35 pF) | 68.2 (ff, 27 C) | 72.8 | 128.2 (ss, -40 C) |
| rdeg20 | `series RDEG 20` | 58.5 (ff, 125 C) | 65.6 | 110.8 (ss, 125 C) |
| rdeg24 | `series RDEG 24` | 61.3 (ff, 125 C) | 68.9 | 111.2 (ss, 125 C) |
| rdeg28 | `series RDEG 28` | 63.8 (ff, 125 C) | 71.6 | 111.8 (ss, 125 C) |

A larger nulling resistor moves the zero down but also the crossover up, and gains little. A third unit of C1 reaches 68 degrees but costs 25 us of start-up at ss, -40 C (128.2 against 103.2 us), because M15 and M5 must charge 2.45 pF more. Degeneration costs only resistor area, and 28 units are drawn: 63.8 degrees at the worst corner leaves room for what extraction will add at d9 and R2's node.

### Loop and supply rejection figures

`psr_db` comes from `benches/psr.sp`: AC on VDD with the trim inputs following it, 5 pF (`{cload}`) on VREF beside the block's own 2.05 pF, read at 10 kHz. From `signoff sim signoff/vref.toml loop --schematic` and `signoff sim signoff/vref.toml psr --schematic` on the drawn schematic, which give the same figures as the sign-off run:

| Corner, temperature | pm_deg | Crossover (kHz) | Loop gain (dB) | psr_db |
|---|---|---|---|---|
| tt, -40 C | 72.96 | 100.4 | 50.01 | 43.27 |
| tt, 27 C | 71.60 | 91.1 | 49.25 | 43.02 |
| tt, 125 C | 69.50 | 72.8 | 47.25 | 41.51 |
| ss, -40 C | 77.77 | 85.4 | 50.07 | 41.62 |
| ss, 27 C | 76.56 | 77.7 | 49.35 | 41.94 |
| ss, 125 C | 74.58 | 62.2 | 47.43 | 41.20 |
| ff, -40 C | 67.59 | 121.5 | 49.93 | 44.57 |
| ff, 27 C | 66.07 | 110.1 | 49.14 | 43.91 |
| ff, 125 C | 63.84 | 88.0 | 47.07 | 41.03 |

The rejection sits 11.0 dB or more above the 30 dB row and above the 40 dB target, lowest at ff, 125 C. The transmission gates of the trim tree (see Trim) took 0.4 to 0.9 dB of it, because the trim inputs follow VDD and their gates couple ripple onto VREF.

## The M9 fault

The planted fault `m9_shrunk` (`tests/faults/m9_shrunk.patch`) removes six of M9's eight units at the same length, which raises VGS9 by about n UT ln 4 and tilts VREF. It must fail `tc_box`, and its `[[fault]]` entry in `signoff/vref.toml` is caught: `signoff run signoff/vref.toml --only faults` passes both faults. The same edit as a sizing attempt (`BENCHES="tc op" doc/vref/attempt.sh SCRATCH 's/^group M9 8 nfet_01v8/group M9 2 nfet_01v8/'`) gives:

| Corner | tc_box faulted / clean (ppm/C) | VREF at 27 C faulted / clean (mV) |
|---|---|---|
| tt | 235.5 / 72.2 | 664.0 / 619.5 |
| ss | 215.2 / 69.0 | 671.8 / 627.2 |
| ff | 257.8 / 82.7 | 657.5 / 613.1 |

Only ff misses the 250 ppm/C row, by 7.8 ppm/C, near the limit where the architecture expected the faulted box to land. Before M2C and M4C were split into 5/1 um units for the layout (see Matched leaves) the figures were 231.4, 211.1 and 253.9 ppm/C, and ff missed by 3.9 ppm/C. The fault also moves VREF out of `vref_level` at tt (664.0 against 633 mV) and out of `vref_window` at ss, 125 C (692.0 against 689 mV), but the entry names `tc_box`, the row it is meant to test. With so little margin, extraction may move the ff figure under the row, and the fault then stays in as a listed miss with its figures.

## Noise

`benches/noise.sp` runs `.noise` from VDD to VREF at code 4 with no load on VREF, the worst case the pin allows, so only the block's own 2.05 pF of MIM (CV) filters the tap string's noise (finding R21 of the design review of the architecture). ngspice's grid of 40 points a decade from 10 Hz ends at 473 kHz, so the deck carries the last density flat to 500 kHz and adds it to ngspice's integral. On the stand-ins of `tests/vref_bench.test` a 10 kohm resistor reads 9.1038 uVrms against 9.1042 from 4 k T R times the band, 1 Mohm ten times that, and 1 Mohm with 100 pF about sqrt(kT/C), 6.43 uVrms.

From `signoff sim signoff/vref.toml noise --schematic`:

| Corner | vn_uvrms | Density at 473 kHz (nV/rtHz) |
|---|---|---|
| tt | 271.2 | 47.5 |
| ss | 302.3 | 41.2 |
| ff | 264.3 | 64.6 |

The stretch row (400 uVrms) is met at every corner, but the 250 uVrms design target is not: more MIM on VREF or a lower tap resistance would be needed, and neither has been tried.

`doc/vref/crosscheck_noise.tcl` estimates the figure at tt from the dominant sources, each drain as 2 q ID and each resistor as 4 k T R, carried to the pin with the simulated gm of the core (`crosscheck_noise.sp`), one pole of the pin's 2.41 Mohm with CV (32.2 kHz), and the simulated 10 Hz density integrated as 1/f for flicker. It gives 391.7 uVrms, 1.44 times the bench's 271.2 uVrms (`noise-hand` in `tests/vref_crosscheck.test`, which allows a factor of two). The largest terms are M3 (253 uVrms), R1 (135), M10 and M11 (107 each) and M7 (101). The estimate runs high because the kit's pfet_01v8 gives about 0.4 of 2 q ID as drain noise, and because it takes the loop's gain as high across the band, while the loop crosses over at 91 kHz, near the output pole.

## Trim

The tree passes the selected tap to VREF through three transmission gates in series, each an nfet_01v8_lvt 0.42/0.15 um beside a pfet_01v8_lvt 0.42/0.35 um. Reference I drew NMOS gates of nfet_01v8 alone. They pass every tap from 1.62 V, but at 1.4 V and ss, -40 C they sit in weak inversion, and 1 nA drawn from VREF lowered it by 4.6, 22.4 and 63.8 mV at codes 0, 4 and 7 (finding R26 of the design review of the architecture; a scratch version of the load bench below, on Reference II's schematic). The low-threshold pair conducts from both sides at every corner at 1.4 V. Their leakage at 125 C moved VREF by less than 0.2 mV at any code (the trim bench before and after).

`benches/trim.sp` sets codes 0 to 7 one after another in one run, by altering the gains of the trim sources, and prints the smallest and largest step (`min_step_mv`, `max_step_mv`) and the distance from 600 mV of the nearest code (`trimmed_err_pct`). Our own rows hold the steps between half and twice the nominal 615 mV / 33 (`trim_step` at least 9.3 mV, `trim_step_max` at most 37.3 mV) at every corner, and the trimmed error at most 1.72 %, half the largest step, in each of 40 fixed-seed mismatch samples at tt, 27 C (`trimmed_error`). The locked stretch row `trim_monotonic` reads the same smallest step. `tests/vref_bench.test` runs the bench on a stand-in whose level is set code by code: even steps, the smallest step first and last, a swapped pair of codes (a negative step), the nearest code from below and from above, an error just past 1.72 %, and a missing cell.

`benches/load.sp` draws 1 nA from VREF at every code and prints the fall of VREF at codes 0, 4 and 7 (`drop_mv`, the stretch row `low_supply_load` of our own, at most 5 mV at 1.4 V and -40, 27 and 125 C) and the resistance from each tap to the pin (`tree_cN_kohm`). The fall includes the string's own resistance of about 2.3 Mohm below the tap. From `signoff sim signoff/vref.toml load --schematic` at ss, 1.4 V:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Tree at -40 C (kohm) | 139 | 207 | 323 | 518 | 821 | 1191 | 1432 | 1373 |
| Tree at 27 C (kohm) | 87 | 110 | 141 | 183 | 234 | 289 | 337 | 365 |
| Tree at 125 C (kohm) | 72 | 82 | 94 | 108 | 123 | 140 | 156 | 169 |

VREF at each code at tt, 27 C and 1.8 V (`signoff sim signoff/vref.toml trim --schematic`):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VREF (mV) | 544.39 | 563.16 | 581.93 | 600.70 | 619.48 | 638.25 | 657.02 | 675.79 |

The remaining error after trimming, over the 40 mismatch samples of the same run:

| Error (%) | 0 to 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1.0 | 1.0 to 1.25 | 1.25 to 1.5 | 1.5 to 1.72 |
|---|---|---|---|---|---|---|---|
| Samples | 3 | 3 | 9 | 8 | 8 | 8 | 1 |

`ref/trim.tcl` works out the same coverage by arithmetic (finding R15 of the design review of the architecture). With K = 28, every code-4 level from 541 to 689 mV trims within 1.72 % of 600 mV, the worst being 1.69 % at 671.2 mV (code 0), and the window that eight codes can reach runs from 540.6 to 694.5 mV, so 540 and 695 mV are reported as out of trim range (`tests/trimrange.test`).

The fall is 2.39, 3.38 and 4.17 mV at codes 0, 4 and 7 at ss, -40 C, the worst case, and at most 2.84 mV at tt and 2.48 mV at ff. The trim bench gives steps of 18.71 to 19.20 mV over the corners, and 40 mismatch samples trim to within 1.489 % of 600 mV (sample 16 the worst), under the 1.72 % row.

The tree also set the start-up at 1.4 V. With the NMOS tree the design review's study gave 484 us at ss, -40 C and 1.4 V with 5 pF, because the output settled through the tree's megohms. With transmission gates it gives 138.7 us. The stretch row `low_supply_startup` of our own runs the startup bench at 1.4 V, -40, 27 and 125 C (at most 200 us), and `signoff sim signoff/vref.toml startup --schematic --at vdd=1.4` gives 85.9 to 139.1 us, worst at ss, -40 C.

## Crossings

`doc/vref/crossings.sh SCRATCH` runs the op bench once at every MOS corner (ss, ff, sf, fs) against both resistor corners, at 1.62 and 1.98 V and at -40 and 125 C (32 points), the tc and line benches at ss with low resistors, ff with high resistors, and ff at 1.62 V with either, and the startup bench at four of the crossings. The block works at every one of them:

| Crossing | Result |
|---|---|
| op, 32 points | VREF 596.9 (sf, high resistors, 1.62 V, 125 C) to 657.3 mV (fs, low resistors, 1.98 V, 125 C), inside 541 to 689 mV; supply current 0.645 to 1.000 uA |
| tc | 70.4 ppm/C (ss, low resistors), 72.9 (ff, high, 1.98 V), 76.4 (ff, low, 1.62 V), 75.3 (ff, high, 1.62 V) |
| line at -40 / 125 C | 0.83 / 2.75 mV/V (ss, low), 0.65 / 2.13 (ff, high), 0.63 / 2.08 (ff, low, 1.62 V) |
| startup, 5 pF | 79.8 us (ss, low, 1.62 V, -40 C), 109.9 us (ff, high, 1.98 V, 125 C), 108.0 us (sf, high, 1.62 V, -40 C), 78.4 us (fs, low, 1.62 V, -40 C) |

No row is missed at a crossing, so no case was added to the configuration. The sf corner with high resistors sits lowest, 3 mV under the 597 mV of `vref_level`, which that row holds at tt only.


## Matched leaves

The seven leaves that repeat one unit are drawn from the primitives by `ref/cells.tcl`, which `make ref` runs inside Magic after the primitives' own cells, into `build/dumal`. Each is signed off in `signoff/dumal.toml` against its leaf of the netlisted schematic (`build/ref/vref.spice`), not against the netlist the primitive writes beside it, and each passes checkpat against its expectation file in `tests/cases/expect/`. The other five leaves (the start-up, the trim tree, C1 with its nulling resistor, M8 with its degeneration, and M1C) and the wired block come next.

| Leaf | Call | Row, letters in order of `-names` | Size (um) | Area (um2) |
|---|---|---|---|---|
| `ref_ptat_mirror` | `dum::mirror -dev pfet_01v8 -w 2.5 -l 4`, `-names {1 3 5 11}` | `BCADDADBCDDC.DABDABCBCADD` (M1, M3, M5, M11) | 137.04 x 10.13 | 1387.5 |
| `ref_loop_mirror` | `dum::mirror -dev pfet_01v8 -w 2.5 -l 4`, `-names {6 7 10}` | `CBABCBACBCBCABCBABC` (M6, M7, M10) | 107.16 x 9.43 | 1010.0 |
| `ref_cascodes` | `dum::mirror -dev pfet_01v8 -w 2 -l 1`, `-names {3 5 7 10 11 B} -sources ABCDEF` | 61 units, MCB in the middle (M3C, M5C, M7C, M10C, M11C, MCB) | 127.32 x 14.53 | 1849.3 |
| `ref_dvgs_pair` | `dum::mirror -dev nfet_01v8 -w 2 -l 8`, `-names {2 4 B} -sources B` | `BBBBCABBBBBBBBBBBBACBBBB` (M2, M4, MB) | 235.55 x 9.43 | 2221.2 |
| `ref_ncascodes` | `dum::mirror -dev nfet_01v8_lvt -w 5 -l 1`, `-names {2 4} -sources AB` | `ABBA` (M2C, M4C) | 13.95 x 11.73 | 163.6 |
| `ref_m9` | `dum::mirror -dev nfet_01v8 -w 5.5 -l 3`, `-names {{}}` | eight units of one group on `D` and `S` | 41.87 x 10.83 | 453.5 |
| `ref_resistors` | `dum::resarray -dev res_high_po_0p35 -l 72 -units 93 -groups {R1:15 R2:36 RB:6 R3F:28 R3:8} -taps R3:8` | the primitive's mirror-image order | 82.28 x 87.37 | 7188.8 |

Every leaf is one row with a dummy at each end, in a ring on its bulk port `B` (an n-tap ring for the PMOS arrays, which the block ties to VDD, and a p-tap ring for the NMOS arrays and the resistors, tied to VSS). The areas are the `area_um2` figures of `signoff run signoff/dumal.toml`, and the sizes are the outlines of the GDS that the sign-off writes. The seven leaves take 14,274 um2, so the five leaves still to draw and the wiring have about 5,700 um2 left of the 20,000 um2 target. The resistor array is half of the seven, and the pair is 235 um long, which the floorplan has to allow for. A pair of two rows measured 4,127 um2, because it needs a dummy row above and below.

### Patterns

A group with an odd number of units can only share a mirror-image row's centroid from the middle slot, and only one group can sit there. The loop mirror and the resistor array have one odd group each (M10 and R1), so they are mirror images with that group in the middle. The PTAT mirror has four odd groups of 5, 5, 5 and 9 units in 24 slots, and no row of 24 puts all four centroids together, because each centroid would fall half a slot off. We add a dummy in the middle, which makes the row odd, and place every group so that its positions sum to zero about that slot. The group positions were chosen so that each group's mean squared distance from the middle is also nearly the same (53 to 56 slots squared), which keeps a curved gradient from favouring one group. The cascode array has one single unit (MCB) for the middle and two odd groups of 7, placed the same way. The pair puts M2 at plus and minus 6.5 slots from the middle, where its mean squared distance (42) is near M4's (48), with MB beside it. The NMOS cascodes are two 5/1 um units a side in `ABBA`.

The primitive checks each pattern's centroids exactly before drawing, and checkpat proves them again from the extracted layout: every group of a leaf has its centroid on the same point to the nanometre (`make checkpat`).

### Changes to the schematic for the layout

Three leaves changed so that the layout could match them.

- `ref_ncascodes` had one 10/1 um unit each for M2C and M4C, and two single units cannot share a centroid. They are now two 5/1 um units each, the same total width, in `ABBA`.
- `ref_ptat_mirror` carries a third dummy, the middle slot of its row.
- `ref_m8` and `ref_c1` each carry a dummy resistor unit at each end of their strings, with both ends and the body on `B` (VSS in `ref_c1`), as finding R28 of the design review of the architecture asks. Their strings stay in their own leaves and will be drawn with `dum::resarray` there.

The dummies are tied off and change nothing but the order of the mismatch draws. The narrower cascode units fall in another bin of the kit's nfet_01v8_lvt model, which moves line regulation by about a tenth and the box figure at ff by 3 ppm/C:

| Row | One 10/1 um unit each | Two 5/1 um units each |
|---|---|---|
| `tc_box` tt / ss / ff (ppm/C) | 69.5 / 70.9 / 79.7 | 72.2 / 69.0 / 82.7 |
| `line_regulation` at tt, 27 C and worst, ss, 125 C (mV/V) | 1.23 and 2.79 | 1.36 and 2.97 |
| `vref_level` (mV) | 619.48 | 619.55 |
| `vref_spread` (sigma/mean, 40 samples) | 0.0149 | 0.0154 |
| `trimmed_error`, worst of 40 samples (%) | 1.539 | 1.489 |
| `m9_shrunk` fault, `tc_box` at ff (ppm/C) | 253.9 | 257.8 |

Both columns are `signoff run signoff/vref.toml` on the schematic, the first on a clone of commit 6c36044 and the second in `make test` on the leaves as they are now, which also hold the new dummies. Supply current, start-up, phase margin, supply rejection, noise and the trim steps moved by less than 0.5 %. The spread and the trimmed error move because the added instances change the order of the mismatch draws. Every row is still met with the margin it had, and the line figure stays under the 4 mV/V target.

### Mismatch of the matched groups

Four pairs of unit groups set VREF: the two mirror ratios (M11 against M3 and M10 against M6), the pair's gate-source difference (M4 against M2), and the ratios of R1 and R2 to R3 at code 4 (R3F and the first five tapped units, 33 in all). We simulated each leaf on its own under `tt_mm` with seeds 1 to 200 and one thread, as the mismatch runs of the Primitives note do, and compared the sigma with a Pelgrom estimate from the unit area. In the mirror benches the diode (M3 or M6) carries its current from the reference, and unity-gain sources hold the other drains at the diode's drain. In the pair bench M2 is a diode and M4's source is fed its current, with M4's and MB's drains on M2's drain, so VGS2 - VGS4 is the voltage at S4. The resistor bench drives R1, R2 and R3 with their currents and reads R3 at T5. The currents come from the whole reference at tt, 27 C, 1.8 V and code 4 (`cd doc/vref && ngspice -b mismatch_op.sp`): 71.56 nA in M3, 75.91 nA in M6, 73.01 nA in M2, 71.56 nA in M4 and R1, 147.89 nA in R2 and 258.55 nA in R3.

The estimate divides the kit's coefficient by the square root of one unit's area, and then each group's sigma by the square root of its units, and adds the two groups in quadrature. For nfet_01v8 the kit scales the threshold term by a width and length factor, 1.090 at 2/8 um. The resistor unit has a body term over sqrt(W L) and a head term over sqrt(W), weighted by their shares of the unit (71.99 and 0.72 kohm), which gives 0.420 % a unit, 3 % more than the body alone. A mirror ratio is the threshold difference times gm/ID, which is 17.01 /V for M3, 17.02 for M11, 17.04 for M6 and 17.02 for M10 at the reference's operating point.

| Pair | Units | Unit area (um2) | Coefficient | Pelgrom sigma | Monte Carlo sigma, 200 samples | Ratio | Monte Carlo run |
|---|---|---|---|---|---|---|---|
| (I11/I3)/(9/5) | 9 against 5 | 10.0 (2.5/4 um) | 5.856 mV um | 1.758 % | 1.996 % | 1.14 | `ngspice -b mismatch_ptat.sp` |
| (I10/I6)/(7/4) | 7 against 4 | 10.0 (2.5/4 um) | 5.856 mV um | 1.977 % | 2.085 % | 1.05 | `ngspice -b mismatch_loop.sp` |
| VGS2 - VGS4 | 20 against 2 | 16.0 (2/8 um) | 3.356 mV um, times 1.090 | 0.542 mV | 0.559 mV | 1.03 | `ngspice -b mismatch_pair.sp` |
| R1/R3 | 15 against 33 | 25.2 (0.35/72 um) | 2.06 % um body, 6.3 % um^0.5 head | 0.131 % | 0.133 % | 1.02 | `ngspice -b mismatch_res.sp` |
| R2/R3 | 36 against 33 | 25.2 (0.35/72 um) | 2.06 % um body, 6.3 % um^0.5 head | 0.101 % | 0.096 % | 0.95 | `ngspice -b mismatch_res.sp` |

The decks run from `doc/vref` after `make ref`. `tclsh doc/vref/mismatch.tcl SCRATCH` runs the operating point and the four decks at its currents, reads the coefficients from the kit's model files as the spread estimate of Sizing does, and prints the Pelgrom column, the same Monte Carlo figures and the ratios.

The pair needs one step more than the area. M4's source sits 78 mV above its bulk, and with its current held the source follows a shift of threshold only by gm/(gm + gmbs) of M4, 0.799 at the operating point. The threshold difference of the two groups is 0.678 mV, and 0.799 times that is the 0.542 mV of the table. Against the bare threshold difference the Monte Carlo would be 0.82.

M11/M3 is 14 % above its estimate, which is 2.7 times the 5 % scatter of a sigma from 200 samples. A scratch copy of `mismatch_ptat.sp` that printed each unit's drawn threshold shift found that seeds 1 to 200 spread the mean of M3's five units by 0.920 mV, against 0.828 mV from the kit's coefficient, so the excess lies in the draw and not in the bench. The other four ratios are within 6 % of 1.

The mirror ratios carry the PTAT and VGS halves of VREF, so their 2 % each makes up most of the 1.54 % spread of VREF (see Rows). The pair's 0.56 mV is 0.7 % of dVGS, and the resistor ratios stay under 0.14 %.

`tests/vref_mismatch.test` runs each deck with seeds 1 to 100 and holds each ratio between 1/1.4 and 1.4. The sigma of 100 samples scatters by about 7.1 % of itself, so the band is 4.7 of those standard deviations, and a factor of two in either the estimate or the simulation falls outside it. Seeds 1 to 100 give 1.24, 1.06, 1.05, 1.07 and 0.95 in the order of the table. The suite also holds the band's limits, and fails on a missing netlist, a leaf whose unit count differs from its bench's, and a garbled, incomplete or failed ngspice output. It takes about 47 s on one core.
