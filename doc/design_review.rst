Design review
=============

Before any design work, the DUMAL architecture was checked against the locked specification in three reads, one each for normal operation, limits and mode changes, and budgets, with worked cases and ngspice runs on the sky130A models. The twelve findings and their fixes are recorded in the design review of the architecture, and this page keeps our own account of them, with the test that covers each one today and the test still to come.

Figures in R1 to R12 are those of the design review of the architecture. The coverage column describes the repository as it stands with the four primitives (``dum::mirror``, ``dum::pair``, ``dum::resarray`` and ``dum::guard``), checkpat and their tcltest suites, ``signoff/dumal.toml`` signing off four mirror cells, the pair cell, the resistor array and one guard cell (DRC, LVS, extraction, the ``mirror``, ``pair`` and ``resarray`` benches with every row of the primitives' specification), the six planted faults of the primitives, ``.ci/run`` timing ``make test``, and icsize with its kit table and three tcltest suites (``icsize``, ``icsize_sim`` and ``extract``). The reference exists as an xschem schematic (``ref/``), held by ``signoff/vref.toml`` to its DC rows at tt, ss and ff with the ``op``, ``tc`` and ``line`` benches, held to the same rows under the kit's classic library by ``make classic``, held to the ``psr``, ``startup`` and ``stability`` rows by the ``psr``, ``startup`` and ``loop`` benches with the ``startup_disabled`` and ``m9_shrunk`` faults, held to its trim, noise and 1.4 V rows by the ``trim``, ``noise`` and ``load`` benches, and described in the Reference note. Its seven matched leaves are drawn from the primitives (``ref/cells.tcl``) and signed off with checkpat in ``signoff/dumal.toml``, and the block's layout does not exist yet. Figures for the reference below come from the sign-off run of that configuration on the schematic unless another run is named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Coverage
   * - R1
     - With the 5 pF of the inversion-coefficient paper (Section 4.B) at the gate of M8, R2 near 1.4 Mohm and M9 at 50/3 um, the sub-circuit B loop has 64 dB of gain and crosses at about 436 kHz with a phase margin of -8 degrees at tt (-17 degrees at ss, -40 C, 1.62 V). The pole at R2's node lies below the crossover, and a 5 nA kick leaves a steady 315 kHz oscillation.
     - high
     - The compensation becomes part of the design (M8 degeneration or a larger capacitor). The locked specification gained the ``stability`` row, ``loop.pm_deg`` of at least 45 degrees at every corner and at -40, 27 and 125 C, measured on the extracted netlist.
     - Covered on the schematic. The ``loop`` bench (``benches/loop.tcl``, a command bench) splits the netlist at M8's gate with Tian's probe and prints the worst phase margin over every unity crossing from 1 Hz to 100 MHz. The sign-off run gives 63.8 to 77.8 degrees over tt, ss and ff at -40, 27 and 125 C, lowest at ff, 125 C, with C1 of 4.90 pF through a 290 kohm nulling resistor and 2.03 Mohm of M8 degeneration. ``tests/loop_bench.test`` holds the bench within 2 degrees to stand-in loops whose margins are worked out from their transfer functions (40.09, 69.62, a loaded gate at 55.84, three crossings with the worst first and last, 42.16 and 48.25 either side of the row) and to its refusals, and compares it once with the overshoot of a 1 nA step into M8's gate: 58.88 against 60.14 degrees at tt, 27 C on a copy with the first 14 units of degeneration. The block's run comes with Reference V.
   * - R2
     - Splitting the summed current as 150 nA in M10 and 350 nA in M11 gives a box TC of 1,090 to 1,450 ppm/C at tt, ss and ff. The CTAT term is about half of VREF at the null, so the two currents must be nearly equal.
     - high
     - I10 is budgeted close to I11, and the ``tc`` bench sets S11/S3 at its best value.
     - Covered on the schematic. The ``tc`` bench holds ``tc_box`` at tt, ss and ff: 72.2, 69.0 and 82.7 ppm/C in the sign-off run of ``make test``, with I10 and I11 at 130 and 129 nA at tt. The Reference note works out the null from the slopes of one unit of M11 and of M10 (``doc/vref/slopes.sh``): a zero slope needs I11/I10 = 0.95, and as drawn it is 1.00, with the slope at tt set midway between the kit's two model sets by M9's unit width. The block's run comes with Reference V.
   * - R3
     - Shrinking M9 to a quarter of its width on a well-compensated design raises the box TC from about 35 to only 200 to 240 ppm/C, under the 250 ppm/C limit, so the planted fault would pass. M9 alone at 150 nA tilts by about 232 ppm/K (nfet_01v8) or 219 ppm/K (nfet_01v8_lvt), almost whatever the rest of the design is.
     - high
     - The fault removes three quarters of M9's units at unchanged L and is run on the sized schematic at every corner before its entry is written. S11/S3 is never detuned to make it fail. If ``tc_box`` still holds, the entry stays and the miss is listed with its figures.
     - Covered on the schematic. ``tests/faults/m9_shrunk.patch`` removes six of M9's eight units, and the ``m9_shrunk`` fault with ``fails = "spec:tc_box"`` is caught in the sign-off run. The same edit as a sizing attempt gives 235.5, 215.2 and 257.8 ppm/C at tt, ss and ff, so only ff misses the row, by 7.8 ppm/C (the Reference note, The M9 fault; 3.9 ppm/C before M2C and M4C were split into 5/1 um units for the layout). S11/S3 was not moved for it. The block's run comes with Reference V.
   * - R4
     - Timing start-up against the transient's own end value passes a PTAT core that never starts (end value 1.8 uV, "settled" in 59 us at ss, -40 C). A ramp from 0 V starts from the same state as all zeros.
     - high
     - The band is taken around the working operating point at the final VDD, confirmed by the supply current. A run that never enters the band prints no value. A second run holds VDD and forces the zero-current state with ``uic``. The ``startup_disabled`` fault must fail ``spec:startup``.
     - Covered on the schematic. ``benches/startup.sp`` takes the band around the operating point at the final VDD, accepts that point only above 0.475 uA, and prints ``t_settle_us`` only when both its runs (the ``uic`` zero-current state at the final VDD and the 10 us ramp from 0 V) end inside the band, the later of the two. The sign-off run on the schematic gives 73.3 to 111.2 us over tt, ss and ff at -40, 27 and 125 C with 5 pF on VREF. Under the ``startup_disabled`` fault (M12's gate on VDD) the working point is found at every corner (0.784 uA at tt, 27 C, with 14 units of M8 degeneration), neither run settles, no figure is printed, and the faults check passes. ``tests/startup_bench.test`` holds the measurement on stand-in waveforms (a dead output, a working point at 0.1 uA and just either side of 0.475 uA, a dip and an overshoot that re-enter the band, end values either side of the band edge, unequal runs in both orders) and compares the deck's ramp time at tt, 27 C with the last band entry read from the written VREF. A stand-in PWL with its times out of order still gives a figure, a listed miss.
   * - R5
     - checkpat compared the ring and dummies only with the record of the same build, so a patch that drops ``-guard pwell`` or sets ``-dummies 0`` also drops them from the record and passes.
     - medium
     - checkpat reads an expectation file per cell in ``tests/cases/expect/`` and enforces the house rules (a dummy at each row end, and a ring on the one substrate tie around every array of a signed-off cell).
     - Covered for the mirror, pair, resistor array and guard cells. checkpat reads ``tests/cases/expect/CELL.tcl`` and applies the house rules where it is silent. The fault ``guard_ring_removed_option`` builds the user's mirror and pair without ``-guard`` and the resistor array with ``-guard none``, and ``guard_ring_removed_drawing`` skips the ring's paint while the record still names it. Each fault's entry in ``signoff/dumal.toml`` names the cell and the proof that must catch it (``ring:`` of the user's mirror, with further entries for the pair, the resistor array and the guard cell), so a catch by another cell or proof does not count. Every entry was caught as named in the ``faults`` check of ``signoff run signoff/dumal.toml``, run by ``.ci/run`` on a fresh clone of the commit that added the entries. The record's ring boxes are compared with the tap's edges, and ``dummyrows 0`` is refused for an array of two or more rows of units. The checkpat suite also fails a cell built without ``-guard`` against a silent expectation, a ring with one cut missing, a ring with its vias to ``B`` removed, a dummy short at either row end and ring boxes one grid step off. For a guard cell only tap outside the wrapped cell counts, the suite erases the guard ring around a pair that keeps its own ring, and the wrapped array's groups, centroids and dummies are proven from the guard cell's own layout.
   * - R6
     - Exchanging two drain vias between columns 1 and 2 of ``D A B C C C C B A D`` moves the centroid of A to 5.0 and of B to 4.0, yet LVS still counts two units on DA and on DB. A record-based checkpat passes, and a swap planted in the pattern is refused by the primitive, which is a crash rather than a catch.
     - high
     - checkpat takes each unit's group from connectivity extracted in Magic. The swap is planted as two drain vias exchanged in the drawing code.
     - Covered. checkpat takes each unit's group from the drain port of its device in Magic's extraction of a flattened copy. The ``unit_swapped`` fault exchanges the drain and gate tracks of columns 1 and 2 in the drawing code, with the record left as the pattern says. In a clone of main at commit abe3755 with the fault's patch applied, ``make ref`` and ``signoff run signoff/dumal.toml --only lvs`` passed LVS on all seven signed-off cells (14 of 14 items), and ``make checkpat`` in the same clone failed the centroids of the user's mirror with A at x 19900 nm and B at 15920 nm against C at 17910 nm, of the pair with A at x 10945 nm and B at 8955 nm, and of the guard cell's wrapped mirror with A at x 5940 nm and B at 3960 nm. The checkpat suite compares the centroids of a record written out in ``tests/cases/checkpat/`` with values worked out in the test, and moves one unit by one 5 nm grid step in x and, separately, in y. The fault has a second entry, ``unit_swapped_guarded``, caught by the centroids of the guard cell's wrapped mirror, and the suite builds the guard cell from a patched copy of the package as well.
   * - R7
     - The icsize cross-check compared the equation's VDSAT with the BSIM4 ``vdsat``, which is a different quantity (104 mV against 40 to 46 mV for nfet_01v8 at 200 nA and IC 0.009), so a correct icsize failed the 25 % test.
     - medium
     - gm/ID is compared with ngspice (26.0 against 25.3 /V there). VDSAT is checked against a worked value (103.9 mV at IC 0.009, 27 C) and the knee of an ID-VDS sweep (113 mV), for one weak-inversion and one strong-inversion device.
     - Partly covered. The ``icsize_sim`` suite sizes nfet_01v8 at 200 nA, IC 0.009, L 3 um and at 20 uA, IC 20, and pfet_01v8 at 150 nA, IC 0.25, from the kit table and compares gm/ID with the model's own gm in ngspice (25.44 against 25.00 /V with a limit of 3 %, 5.42 against 4.39 /V with 25 %, 16.27 against 16.88 /V with 5 %). It compares VDSAT with the knee of an ID-VDS sweep of both nfet_01v8 devices. The weak-inversion one gives 103.9 mV against a knee of 112.0 mV (limit 20 %). The strong-inversion one gives 310.4 mV against 428.0 mV, 27.5 % off with a limit of 25 %, so that case fails and is a listed miss in ``tests/misses.txt``. Figures from ``DUMAL_SUITE=tests/icsize_sim.test tclsh tests/harness.tcl``. The ``icsize`` suite checks the worked values of 103.9 mV at IC 0.009 and 310.4 mV at IC 20, and the knee measurement has its own cases in the ``extract`` suite.
   * - R8
     - One always-on pfet_01v8 of 0.42/20 um with its gate on VSS draws 0.96 uA at ff, 1.98 V and -40 C, and adds 0.62 uA at the supply-current conditions (2.54 uA in all). The cold corner is its worst case.
     - medium
     - The start-up device is sized at ff, 1.98 V and -40 C, either biased from the core or as a long series stack of units, and its area and current are carried in the budgets.
     - Covered for the DC part on the schematic. The start-up branch has no device whose gate sits at a rail. Its pull-down stack M14 takes its gate from PG through the follower M16, and once the core runs M17's copy of M2 holds that gate low, so the branch's standing current is M17's copy. At ff, 1.98 V and -40 C it draws 9.53 nA (``cd doc/vref && ngspice -b startup_dc.sp``, the sign-off corner's model files), and the block draws 0.902 uA there. ``supply_current`` runs ff at 1.8 V and 27 C only, so this figure comes from the deck and not from CI.
   * - R9
     - pfet_01v8_lvt at L = 3 um moves its drain current by about 10 %/V and pfet_01v8 at L = 8 um by 6.3 %/V, against 1.2 %/V at L = 3 um and 0.9 %/V at L = 4 um. With VREF near 0.5 V, lvt output devices give 52 to 65 mV/V of line regulation.
     - high
     - Mirrors and output devices use pfet_01v8 at L = 3 to 4 um, with cascodes on M3, M5, M10 and M11. The kit table records gds/ID against L.
     - Covered for the DC part on the schematic. The mirrors and outputs are pfet_01v8 at L = 4 um with cascodes on M3, M5, M7, M10 and M11, a low-threshold cascode on M1 with its gate on the PTAT gate, and NMOS cascodes on M2 and M4, which the nfet_01v8 figure of the kit table (about 10 %/V at 150 nA) called for. The ``line`` bench holds ``line_regulation`` at tt, ss and ff and -40, 27 and 125 C: 0.73 to 2.97 mV/V, the worst at ss and 125 C, and ``low_supply`` from 1.4 V at 0.85 to 3.27 mV/V. Without M1's cascode the worst was 4.80 mV/V (attempt 5 of the Reference note). The ``psr`` bench comes with Reference II. The kit table records gds/ID against L for the four flavours at 150 nA (pfet_01v8 1.28 %/V at 3 um, 0.94 at 4 um, 6.24 at 8 um, pfet_01v8_lvt 10.5 %/V at 3 um).
   * - R10
     - Some unit sizes stop the ss models (pfet_01v8 and nfet_01v8 at 0.42/20 um fail with "Pclm is not positive"), and one ngspice error voids every ss run of a bench.
     - medium
     - ``sizing/extract.tcl`` loads every tabulated size at tt, ss and ff and marks the failures, and icsize refuses those sizes.
     - Covered. ``sizing/extract.tcl`` loads 80 unit sizes of each flavour at tt, ss and ff and splits a failing run in halves until each failing size stands alone. Its run of 2026-12-25 marks 18 units unusable, among them nfet_01v8 and pfet_01v8 at 0.42/20 um at ss. The ``icsize`` suite refuses both of those from the kit table, and the ``extract`` suite regenerates nfet_01v8 and compares it with the committed table, I0 and n within 0.5 %, gds/ID within 1 %, the fit error within 0.5 points and the unusable units with their messages exactly.
   * - R11
     - The CI estimate assumed about 10 s of model loading for each of about 217 runs, which would overrun 60 minutes.
     - medium
     - ``signoff`` shares one run among rows with the same bench and conditions (eight small runs took 2.3 s). The budget is kept by counting runs, the two configurations run side by side, each fault rebuilds only its cell, and ``make test`` is timed on a two-core machine.
     - Partly covered. ``.ci/run`` runs and times ``make test``, which holds the seven signed-off cells of the primitives and the eleven fault entries of their six planted faults. On a fresh clone of commit 0f5d49f with an empty HOME and the run held to two cores (``taskset -c 0,1 bash .ci/run``), ``make test`` took 313 s. The ``vref`` configuration, its faults and the short CACE run are not in it yet, so the 60-minute budget of the full run is not confirmed.
   * - R12
     - The plan gave -1.47e-3 per kelvin for the body TC of xhigh poly, where the model gives -2.47e-3 at 2 kohm/sq.
     - low
     - The figure was corrected. The argument for one unit in every resistor stands.
     - Both figures are the kit's. The continuous card gives the xhigh body tc1 = -1.47e-3 - 5e-7 times the sheet resistance, -2.47e-3 per kelvin at 2 kohm/sq, and the classic card gives it -1.47e-3 with tc2 2.7e-6. ngspice 45 applies only the classic one (finding R18 of the design review of the architecture, and R18 below). Under the continuous models a 0.35/10 um unit reads 73.540, 73.546 and 73.508 kohm at -40, 27 and 125 C (tt, ``ngspice -b doc/primitives/xhigh_temp.sp``), and under the classic ones 64.045, 57.725 and 50.975 kohm, the classic card's own values to 0.001 % (``tests/classic_sim.test``). The reference uses high poly, whose coefficient both sets apply, and is held under both: ``signoff`` on the continuous models and ``make classic`` on the classic ones. Recorded in the Primitives note and the Reference note.

Second review of the plan
-------------------------

A second review of the plan, made by reading the plan and the specification, raised three further cases. Each was checked with the shortest check that shows it, and all three hold against the plan as written. None of the parts involved is built yet, so each one is carried as an open item until its fix is in the plan and its check exists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 37 30

   * - ID
     - Failing case
     - Severity
     - What the check here showed
     - Fix and coverage
   * - S1
     - R3 is eight equal units and code c takes tap c+1, so each trim step is a fifth of the code-4 value and the trim cannot correct a die.
     - high
     - Arithmetic. Codes 3, 4 and 5 give 4/8, 5/8 and 6/8 of the R3 drop, which is 0.8, 1.0 and 1.2 times the code-4 VREF. A die 6 % low at code 4 (three sigma of the 2 % ``vref_spread`` limit) ends 12.8 % high at code 5 and 24.8 % low at code 3. A code change helps only beyond about 9 % low or 11 % high, and codes 0 to 7 span 20 % to 160 % of nominal. ``trim_monotonic`` asks only for steps above 0.001 mV, so it passes. The case holds.
     - Fixed in the plan and drawn. R3 is 28 fixed units below eight tapped units of the same unit, and code c takes tap c + 1, so one step is 1/33 of VREF at code 4 (3.0 %). The stand-alone eight-tap ``resarray`` and its ``res_taps`` row stay as they are. Not covered yet. The ``trim`` bench with its rows ``trim_step``, ``trim_step_max`` and ``trimmed_error`` comes with Reference III.
   * - S2
     - The plan states no VREF level or tolerance, and every row passes at any level.
     - high
     - Arithmetic. The VREF equation gives the full R3 drop, but code 4 puts 5/8 of it on the pin, so R3 sized by the equation for 0.6 V gives 0.375 V. ``tc_box`` and ``vref_spread`` are relative. ``line_regulation``, ``psr`` and ``noise`` are absolute and improve as VREF falls. A design with 14 mV/V at 0.6 V (2.33 %/V) shows 8.75 mV/V at 0.375 V and passes the 10 mV/V row, and its PSR gains 4.1 dB the same way. The case holds.
     - Covered on the schematic. The plan states 615 mV at code 4 (tt, 27 C, 1.8 V) and 541 to 689 mV over the corners, and its VREF equation carries the tap. ``signoff/vref.toml`` holds ``op.vref_mv`` at code 4 to both with the rows ``vref_level`` (619.5 mV at tt) and ``vref_window`` (613.1 to 633.5 mV at tt, ss and ff and -40, 27 and 125 C).
   * - S3
     - A compensation capacitor from M8's gate to VDD injects supply ripple that M9 must absorb by moving its VGS, and so the voltage on R2.
     - high
     - ngspice study of sub-circuit B alone at tt, 27 C and 1.8 V (the capacitor-return study in ``doc/review``, ``ngspice -b loop_cap_psr.sp`` and ``ngspice -b loop_cap_pm.sp``). At 10 kHz with C1 to VDD, the ripple on R2 is 84 mV/V at 5 pF and 337 mV/V at 20 pF (21 % and 82 % of VGS9 per volt). For a 0.5 V VREF this path alone allows about 26 dB and 14 dB, against 30 dB. Returned to VSS, the same capacitors give 0.50 and 1.9 mV/V and about 51 dB. The return does not change the loop (-2 degrees at 5 pF, 33 degrees at 20 pF). The case holds.
     - Fixed in the plan and drawn. C1 is two MIM units (4.9 pF) returned to VSS through a 290 kohm nulling resistor, with 1.0 Mohm of M8 degeneration. Not covered yet. The ``psr`` and ``loop`` benches, which must both hold with the same C1, come with Reference II.

Later rounds of the plan
------------------------

The design review of the architecture went on in more rounds (findings R13 to R32). The thirteen below now have a run that covers them. The others are taken up with the parts they concern.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Coverage
   * - R13
     - A series stack of about 80 pfet_01v8 0.42/15 um units is needed to keep an always-on start-up device under 20 nA at ff, 1.98 V and -40 C, and it starts the block too slowly and breaks transients.
     - high
     - The start-up senses the core, so that its standing current is bounded by a copy of a core current, and the injector is held on in the zero-current state.
     - Covered on the schematic. The start-up draws 9.53 nA at ff, 1.98 V and -40 C (``doc/vref/startup_dc.sp``), bounded by M17's copy of M2, and its pull-down stack has eight 0.42/15 um units, not eighty. The ``startup`` bench at ss, -40 C gives 90.9 us from the zero state and 106.5 us from the ramp, and no transient of the sign-off run on the drawn branch stopped with an ngspice error. With the sense node held high at first the block now starts within 300 us at tt, 27 C (``from-zero-sense-high`` in ``tests/vref_startup.test``, which no longer fails). A stack of twenty 0.42/20 um units fails its operating point at ss, because the kit's ss model of that unit gives NaN once its source leaves VSS (the Reference note's attempt pg20).
   * - R14
     - C1 at M8's gate is charged at start-up only by M5's PTAT copy, about 8.4 us per pF at the first budget, so the start-up row caps C1 near 20 pF and the start-up target near 5 pF, the value that oscillated in R1.
     - high
     - The phase margin is reached with C1 of about 5 pF or less, or M8's gate is pre-charged from the start-up branch, and C1 is sized against both the ``startup`` and ``loop`` benches at ss, -40 C.
     - Covered on the schematic. C1 stays at 4.90 pF and M15 pre-charges M8's gate while the start-up is active. Three units of C1 (7.35 pF) gave 68 degrees but 128.2 us of start-up at ss, -40 C against 103.2 us with two, so the margin comes from degeneration instead (the Reference note's loop attempts, ``BENCHES="loop startup" doc/vref/attempt.sh``). The sign-off run gives 106.5 us at ss, -40 C and 63.8 degrees at the worst corner.
   * - R15
     - With K = 28, codes give 29/33 to 36/33 of the code-4 level, so a die far below the window cannot trim within 1.5 %, and eight equal steps cannot bring +-12 % within 1.5 %.
     - medium
     - The untrimmed level at code 4 is 615 mV, so every die in the 541 to 689 mV window trims within 1.70 % of 600 mV, and the trimmed-error row is at most 1.72 %.
     - Covered on the schematic. ``ref/trim.tcl`` works out the coverage: every level from 541 to 689 mV trims within 1.72 %, the worst 1.69 % at 671.2 mV, and 540 and 695 mV are out of range (``tests/trimrange.test``). The ``trim`` bench searches the nearest code in each of 40 mismatch samples, and ``trimmed_error`` reads at most 1.489 % (sample 16) in the sign-off run, with steps of 18.71 to 19.20 mV over the corners.
   * - R16
     - The VREF window written as goals has no corner key and the ``op`` bench ran only at 27 C, so the window was never measured at -40 and 125 C.
     - medium
     - Two rows of our own on ``op.vref_mv``, ``vref_level`` at tt only with its reason, and ``vref_window`` at every corner and at -40, 27 and 125 C.
     - Covered on the schematic. ``signoff validate signoff/vref.toml`` reads both rows, and every ``signoff run`` holds them: ``vref_level`` 619.5 mV at tt (597 to 633), ``vref_window`` 613.1 to 633.5 mV over nine points (541 to 689).
   * - R17
     - The drawing table put M1, M3, M5, M11 and their cascodes in one ``dum::mirror`` array, which has one gate port, so the cascode gates would have been shorted to the mirror gate, and M10's cascode and the cascode bias were in no cell.
     - low
     - The cascodes and their bias are an array of their own with their own gate, and the table lists M10's cascode and the bias devices.
     - Covered. ``dum::mirror`` gives a group a source of its own with ``-sources``, and ``ref_cascodes`` draws the cascodes of M3, M5, M7, M10 and M11 and the bias diode MCB on one gate ``G``, each group with its own source and drain. ``signoff run signoff/dumal.toml`` in ``make test`` matches it to its schematic leaf with 63 devices and 14 ports (``lvs:ref_cascodes``), and the PTAT mirror (27 devices, 7 ports) and the loop mirror (21 devices, 6 ports) on their own gates. checkpat proves every cascode group from the drain and source it reaches in the extracted layout.
   * - R18
     - The sign-off decks load the kit's continuous models, where ngspice 45 gives the xhigh poly body no temperature coefficient, while the kit's classic ngspice library applies its tc1 of -1.47e-3 per kelvin. The PTAT current that biases M9 follows 1/R1, so a reference nulled on one set is off on the other with xhigh poly.
     - high
     - Every resistor of the reference is the 0.35/72 um res_high_po_0p35 unit, whose coefficient both sets apply. The xhigh unit stays a recorded attempt with its figures on both sets, and the block is also held under the classic library by ``make classic`` in ``make test``. An xhigh element left in the block would keep a ``tool:`` row in ``signoff/pending``.
     - Covered on the schematic. ``make classic`` runs the ``op``, ``tc`` and ``line`` measurements in the classic sections tt, ss, ff, hh and ll and holds ``supply_current``, ``tc_box``, ``line_regulation``, ``idd_typical``, ``vref_level`` and ``vref_window`` to their limits, read from ``signoff/vref.toml`` and its limits file. Every one of its 42 figures is met: ``tc_box`` 75.5, 86.1, 66.1, 93.1 and 63.3 ppm/C at tt, ss, ff, hh and ll, against 68.0, 62.8, 72.4, 72.1 and 74.0 ppm/C for the same deck on the continuous sections (``doc/vref/sets.sh``) and 68.0, 72.0 and 78.1 ppm/C at the sign-off's tt, ss and ff. M9's unit width sets the slope at tt midway between the sets, and the two agree within 6 to 11 ppm/C at tt, ff and ll and within 21 and 23 ppm/C at hh and ss, where the MOS models differ. The ``classic`` suite (64 cases, on recorded outputs) has a case just past and just inside every limit, unequal figures in both orders over sections, temperatures, supplies and both ends of a window, and a missing output, garbled figures, ngspice errors, a cut run, a missing point and missing or garbled limits files, each of which must fail. The ``classic_sim`` suite runs the tt deck on the continuous models, which gives all ten of the sign-off's tt figures to within 0.0000 %, and reads a 0.35/10 um unit of each poly through the classic library, which gives the classic cards' values to within 0.001 % at -40, 27 and 125 C; it prints a line if the continuous xhigh unit ever shows a coefficient (it reads -2.7e-6 per kelvin today). The xhigh attempt, its figures on both sets and the tilt of VREF per resistor coefficient (-76.7 ppm/C per 1e-3/K simulated, -86.6 worked out from the circuit) are in the Reference note. Under the classic models the xhigh null gives 153 to 172 ppm/C and misses ``idd_typical`` and ``vref_level`` at tt. No xhigh element is in the block.
   * - R21
     - The noise row names no load, and with none the tap string's output is flat past 100 kHz: 702 uVrms from 10 Hz to 500 kHz at tt in a toy, against 400.
     - high
     - About 2 pF of MIM on VREF inside the block, and the ``noise`` bench runs with no external load.
     - Covered on the schematic. CV (2.05 pF) is on VREF, and the ``noise`` bench (no load) gives 271.2, 302.3 and 264.3 uVrms at tt, ss and ff against the 400 uVrms stretch row. ``tests/vref_bench.test`` checks the bench's integration on resistor stand-ins against 4 k T R times the band. The 250 uVrms design target is not reached.
   * - R23
     - At the sub-1 uA budget, 1 Mohm of M8 degeneration needs about 10 to 13 pF for 45 degrees. A 300 kohm nulling resistor in series with 5 pF and the same degeneration gave 62 to 69 degrees in a toy of sub-circuit B.
     - medium
     - The nulling resistor in series with C1 of about 5 pF, with about 1 Mohm of degeneration, is the design.
     - Covered on the schematic. On the block the first values (290 kohm, 4.90 pF, 14 units or 1.02 Mohm) gave 53.2 to 64.2 degrees, lowest at ff, 125 C, which meets the row but not the 60-degree target. Six units of nulling resistor gained 1 degree, and 20, 24 and 28 units of degeneration gave 58.5, 61.3 and 63.8 degrees at the worst corner with the start-up within 112 us. 28 units (2.03 Mohm) are drawn, and the sign-off run gives 63.8 to 77.8 degrees.
   * - R24
     - Nothing pulled the start-up's sense node X low below about 0.5 V, so during a ramp X followed VDD through its capacitance. With 2 fF from X to VDD the block stayed off for 400 us at ss, -40 C, and at tt, -40 C with 5 fF it was still off at 400 us.
     - high
     - X is driven to VSS while the core is off, and the start-up is shown with about 10 fF from X to VDD at ss and tt, -40 C.
     - Covered on the schematic. The M14 stack pulls X to VSS whenever the core is off (94 to 387 nA from X at VDD, ``doc/vref/startup_branch.sh``), and CX, about 0.13 pF of MIM, holds X near VSS during the ramp. With 10 fF added from X to VDD the ``startup`` bench gives 114.3 us at ss, -40 C and 88.8 us at tt, -40 C (the ``coupled`` cases of ``tests/vref_startup.test``, which require 200 us). The review's study (``../shared/studies/reference-startup/run.sh``) gives 107.8 us at ss, -40 C with 2 fF and 87.5 us at tt, -40 C with 5 fF.
   * - R25
     - With the 5 pF that the pin allows, the start-up row failed at ss, -40 C (202.4 us), about 80 us of it spent charging M8's gate from M5's copy. A bench with no load would have passed at 148 us.
     - high
     - The ``startup`` bench carries 5 pF on VREF, M8's gate is pre-charged by the start-up, and X is fixed as in R24. The target at ss, -40 C is 130 us, above the output's own floor near 100 us.
     - Covered on the schematic. The bench fixes 5 pF on VREF. M15 charges M8's gate while X is low, and the sign-off run gives 106.5 us at ss, -40 C and at most 111.2 us (ss, 125 C), with VREF never above its final value. Without M15 the same branch took 155.2 us at ss, -40 C (the Reference note's attempts, with 14 units of M8 degeneration). M15 drives M8's gate past its working value (peaks of 0.57 to 1.93 V), which the loop then pulls back. The study's no-load case now settles in 49.7 us.
   * - R26
     - At 1.4 V the NMOS-only trim tree is in weak inversion: 1 nA drawn from VREF lowered it by 62 mV at code 7 and 21 mV at code 4 at ss, -40 C, against 3.3 mV at 1.62 V.
     - high
     - Transmission gates, or another switch that conducts at 1.4 V at every corner, with the tree's resistance shown at each code at ss, -40 C and 1.4 V.
     - Covered on the schematic. The tree is of transmission gates (nfet_01v8_lvt 0.42/0.15 um beside pfet_01v8_lvt 0.42/0.35 um). The ``load`` bench gives the tree's resistance at ss, -40 C and 1.4 V as 139 kohm at code 0 to 1.43 Mohm at code 6, and 1 nA drawn from VREF lowers it by at most 4.17 mV at codes 0, 4 and 7 over every corner and temperature (the stretch row ``low_supply_load``, at most 5 mV). The same change took the start-up at 1.4 V, ss, -40 C from 484 to 139 us (``low_supply_startup``, at most 200 us).
   * - R27
     - ``make classic`` was not in the 60-minute CI budget. One ngspice run that loads a section of the classic library takes about 22 s, so 150 separate runs would add about 26 minutes on two cores.
     - medium
     - Each section of the classic library is loaded once per netlist, and temperatures, supplies and sweeps are stepped inside that run's ``.control``. The measured time goes into the budget.
     - Covered. Each section is one ngspice run in its own folder, two at a time. A section loads in about 16 s here, but each of its operating points takes about 1 s, against 0.2 s on the continuous models, and the ``tc`` sweep re-solves each of its 166 temperatures from the start, so a section takes about 200 s. In the CI run of commit 70f5696 on a fresh clone with an empty HOME, held to two cores (``taskset -c 0,1 bash .ci/run``), ``make classic`` took 589 s and ``make test`` 1132 s, against 387 s for ``make test`` before it. An earlier run of commit 2e8aee2 gave 597 s and 1091 s. The ``classic_sim`` suite took 96 s when run alone. That is well inside 60 minutes but over the 3 minutes that the architecture's budget gave ``make classic``.
   * - R28
     - The leaves ``ref_m8`` (the degeneration string) and ``ref_c1`` (the nulling resistor) had no dummy units, so a layout drawn with the primitive's dummies would not have matched them and one drawn without would have broken the house rule.
     - low
     - Both strings get their end dummies in the schematic, or their units move into ``ref_resistors``.
     - Covered on the schematic. Both leaves carry a dummy unit at each end of their strings, with both ends and the body on the tie, and ``tests/refsheet.test`` holds the count (``dummies-drawn``). The strings stay in their leaves, to be drawn with ``dum::resarray`` with Reference IV-b, whose LVS will then match the dummies. The seven matched leaves drawn so far are LVS clean with their dummies in ``make test``, for example ``ref_resistors`` with 95 devices and 18 ports and ``ref_dvgs_pair`` with 26 devices and 7 ports.
