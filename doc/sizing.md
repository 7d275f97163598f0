# Sizing with the inversion coefficient

We size every transistor of the reference from its drain current, its inversion coefficient IC and its length, with the equations of "A Design Methodology Using the Inversion Coefficient for Low-Voltage Low-Power CMOS Voltage References" (Section 2, Tables I and III). The technology current I0 and the slope factor n are not taken from the paper's process. They come from a table that `sizing/extract.tcl` writes from ngspice runs of the sky130A models, one row per device flavour and length at 27 C.

## Method

| Quantity | Equation |
|---|---|
| IC | ID / (I0 W/L) |
| W | (L / IC) (ID / I0) |
| gm/ID | 1 / (n UT sqrt(IC + 0.5 sqrt(IC) + 1)) |
| VDSAT | 2 UT sqrt(IC + 0.25) + 3 UT |
| VEFF | 2 n UT ln(exp(sqrt(IC)) - 1) |

The extraction sweeps |VGS| from 0 to 1.8 V in 2 mV steps on a 10 um wide device at |VDS| = 0.9 V, with source and body on the rail, at tt and 27 C. gm/ID is the derivative of ln ID. I0 and n are then the least-squares fit of the gm/ID equation to the sweep, in ln(gm/ID), over every point whose current density ID/(W/L) lies between 1 nA and 10 uA, which is where our blocks operate. The worst error of the fitted curve over that window is written beside each row, and icsize prints it.

We fit a window because the textbook route fails on pfet_01v8. There, gm/ID peaks at 28.8 /V near 37 pA (W/L = 10/3 um) and then sits on a shoulder at about 17.4 /V from 50 to 200 nA. n taken from the peak and I0 taken where gm/ID falls to its IC = 1 value gave an I0 of 4.6 nA, which would have made every pMOS of the reference about 90 times too wide. The fit gives 0.42 uA with n = 1.94, and icsize then predicts a 150 nA pfet_01v8 mirror device within 4 % of ngspice (see the checks below). The fitted n is an effective slope over the window and is larger than the deep weak-inversion slope of the models, most of all for the pMOS flavours.

The same run records gds/ID at 150 nA (W = 10 um, |VDS| = 0.9 V), because output conductance in these models does not fall steadily with length, and it loads every unit size of the table (widths 0.42, 0.55, 1, 2, 3, 5, 7 and 10 um at every tabulated length) in an operating point at tt, ss and ff. A size that any corner's models refuse is written as unusable with the simulator's own message. One ngspice error voids every ss run of a bench (design review R10), so icsize refuses such a unit.

Only one message counts as a refusal, the BSIM4 parameter check "Fatal: Pclm = -0.00432268 is not positive." (the value differs from unit to unit), which ngspice prints for a few narrow or long units at ss and ff before it exits with status 1. A load run of several units that fails is split in halves until the failing units run alone, whatever its message was, and the message of the lone unit then decides. Any other failure stops the extraction. That covers ngspice missing from the PATH or failing to start, a run that is killed or exits with any other error, a run that ends without printing its `dumal-done` marker, sweep data that cannot be read (a word, a nan or a missing column), and a length whose tt sweep or output sweep gives no fit. No new run is started after the first failure. The script then prints one line per failed run, with the run's folder under `-work` and the reason, leaves the file at `-out` as it was and exits with status 1. The table is written to a file beside `-out` and renamed over it only once every run has passed.

## The kit table

`sizing/kit/sky130A.tcl` was written by `tclsh sizing/extract.tcl` on 2026-12-25 with ngspice-45, in 5 min 37 s with two runs at a time. The rows at L = 3 um are:

| Device | I0 (uA) | n | gds/ID at 150 nA (%/V) | Fit error (%) |
|---|---|---|---|---|
| nfet_01v8 | 1.039 | 1.479 | 12.3 | 9.2 |
| nfet_01v8_lvt | 0.686 | 1.316 | 18.1 | 6.3 |
| pfet_01v8 | 0.419 | 1.940 | 1.28 | 8.8 |
| pfet_01v8_lvt | 0.312 | 1.853 | 10.5 | 12.1 |

gds/ID in %/V against L, from the same run:

| Device | 0.5 | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 15 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 20.8 | 15.6 | 16.3 | 12.3 | 10.2 | 9.1 | 8.5 | 8.1 | 7.4 | 6.9 |
| nfet_01v8_lvt | 34.0 | 30.0 | 25.0 | 18.1 | 14.2 | 13.4 | 12.8 | 12.2 | 11.2 | 10.4 |
| pfet_01v8 | 12.0 | 4.0 | 1.9 | 1.28 | 0.94 | 4.8 | 6.2 | 5.8 | 5.1 | 4.6 |
| pfet_01v8_lvt | 74.1 | 35.8 | 16.8 | 10.5 | 7.4 | 4.4 | 3.1 | 2.8 | 2.5 | 2.2 |

pfet_01v8 is best at L = 3 to 4 um and three to six times worse from 6 um up, which is where its model bins change. This repeats the figures of design review R9 (1.2 %/V at 3 um, 0.9 at 4 um, 6.3 at 8 um, and about 10 %/V for pfet_01v8_lvt at 3 um). Note that nfet_01v8 at 150 nA and W/L = 10/3 um moves its current by 12 %/V, ten times the pfet_01v8 figure, so an nMOS whose drain voltage follows the supply needs a cascode or a much longer channel. The model's own gds at that bias gives the same 12.2 %/V.

Eighteen units are unusable, every one with "Pclm is not positive": nfet_01v8 and pfet_01v8 at 0.42/20 um (ss), pfet_01v8 at 7 um wide for L = 8 to 20 um and at 0.55 um wide for L = 8 to 15 um (ff), and pfet_01v8_lvt at 0.55 um wide for L = 1 to 20 um (ff).

## Sizing a device

```
tclsh sizing/icsize.tcl -dev nfet_01v8 -id 200n -ic 0.009 -l 3
```

```
icsize: nfet_01v8, ID = 200 nA, IC = 0.009, L = 3 um, T = 27 C
I0 = 1.039 uA, n = 1.479 (sky130A kit table, row L = 3 um)
fit: equation (8) with the table's I0 and n is within 9.2 % of the models' gm/ID from 1 nA to 10 uA a square
UT = 25.86 mV

quantity  value    unit
W         64.14    um
W*L       192.4    um2
gm/ID     25.44    1/V
VDSAT     103.9    mV
VEFF      -176.5   mV
gds/ID    0.1229   1/V   kit table at 150 nA, W = 10 um, |VDS| = 0.9 V
```

| Option | Meaning |
|---|---|
| `-dev` | nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt |
| `-id` | drain current in A, with SPICE suffixes (200n, 3u) |
| `-ic` | inversion coefficient |
| `-l` | length in um, or in m with a suffix (3 and 3u are the same) |
| `-i0`, `-n` | override the table, as the paper test does |
| `-temp` | temperature in C for UT; I0 and n stay at their 27 C values |
| `-wunit` | unit width in um: adds the unit count and the IC of the drawn width, and refuses a unit marked unusable |
| `-table` | another kit table |

A length between two rows is interpolated linearly and the output says so. Its fit line gives the larger fit error of the two rows. A length outside the table, a row without a fit, a width below 0.42 um and any unusable unit are refused with a message and exit code 1. With `-wunit`, the length must be a row of the table and the width one of its loaded widths, because only those sizes were loaded at the corners.

## Checks

The figures below are from `DUMAL_SUITE=tests/icsize_sim.test tclsh tests/harness.tcl` on the table above, which sizes each device with icsize and simulates it in ngspice at its current, diode-connected, reading the model's own gm and gds.

| Case | icsize | ngspice | Off | Limit |
|---|---|---|---|---|
| gm/ID, nfet_01v8, 200 nA, IC 0.009, L 3 um (W 64.14 um) | 25.44 /V | 25.00 /V | 1.8 % | 3 % |
| gm/ID, nfet_01v8, 20 uA, IC 20, L 3 um (W 2.89 um) | 5.42 /V | 4.39 /V | 23.6 % | 25 % |
| gm/ID, pfet_01v8, 150 nA, IC 0.25, L 3 um (W 4.30 um) | 16.27 /V | 16.88 /V | 3.6 % | 5 % |
| VDSAT against the knee of ID-VDS, nfet_01v8 at 200 nA, IC 0.009 | 103.9 mV | 112.0 mV | 7.2 % | 20 % |
| VDSAT against the knee of ID-VDS, nfet_01v8 at 20 uA, IC 20 | 310.4 mV | 428.0 mV | 27.5 % | 25 %, fails |
| gds/ID of the table, pfet_01v8, L 3 um | 1.28 %/V | 1.28 %/V | 0.1 % | 10 % |
| gds/ID of the table, nfet_01v8, L 3 um | 12.29 %/V | 12.23 %/V | 0.5 % | 10 % |

The Off column is |icsize / ngspice - 1|. The two gm/ID cases inside the fitting window are held to their error rounded up to a whole per cent, plus one point. That point covers a fresh table whose I0 and n have moved by up to the 0.5 % that the extraction check allows, which moves these figures by about as much, and a different ngspice build. The strong-inversion case lies above the fitting window (IC 20 is 21 uA a square) and is 23.6 % off, because the equation leaves out mobility reduction and velocity saturation. Its limit follows the same rule, but it measures the form of the equation rather than the fit.

The knee is the lowest VDS from which the sweep stays within 2 % of a straight line fitted to its saturated part. For the weak-inversion device the sweep runs to 1.0 V and the line is fitted between 0.4 and 0.9 V. The strong-inversion device is not yet saturated at 0.4 V, so its sweep runs to 1.8 V and the line is fitted between 1.0 and 1.8 V. Its limit is that of the gm/ID case at the same bias, because equation (9) rests on the same sqrt(IC) that equation (8) misses by 23.6 % there. The knee lies at 428.0 mV against 310.4 mV from the equation, 27.5 % off, so the case fails and is carried as a listed miss of the test suites. Note that for this device icsize's VDSAT falls 118 mV short of the knee. VDSAT is not compared with BSIM4's own vdsat, which is a different quantity (design review R7).

Every limit also has a case with figures just past it on both sides, which must fail, and just inside it, which must pass. The worked value of equation (9) is checked without ngspice in the `icsize` suite, 103.9 mV at IC 0.009 and 12 UT = 310.4 mV at IC 20, both at 27 C.

With the paper's I0 and n (0.630 uA and 1.234 for nMOS, 0.120 uA and 1.211 for pMOS), icsize gives the sub-circuit B widths of the paper's Table V as 20.3, 40.6, 3.867 and 105.8 um against 20.31, 40.62, 3.87 and 105.77 um. The committed table is checked against a fresh extraction of nfet_01v8 in every `make test`. I0 and n must agree within 0.5 %, gds/ID within 1 % and the fit error within 0.5 points, and every other line, the unusable units and their messages among them, must match exactly. gds/ID gets more room because it is the difference of two currents 0.1 V apart, which for nfet_01v8 differ by only 0.7 to 2 %.
