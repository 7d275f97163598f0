# Primitives

Every array primitive draws one Magic cell from unit devices of a single size, placed on one pitch so that the units are interchangeable slots. A transistor unit is one finger of the kit device from Magic's sky130A generator, with its gate contact on top and no ring of its own, and a resistor unit is one straight kit resistor from the same generator. The cell, its unit cells, a netlist with one instance line per unit and a placement record go into `build/dumal/` (or `-outdir`). `dum::guard` adds a ring around a cell that is already drawn. A refused call writes nothing.

## dum::mirror

```
dum::mirror -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell
```

| Option | Default | Meaning |
|---|---|---|
| `-dev` | required | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt` |
| `-w`, `-l` | required | unit width and length in um, on the 5 nm grid and inside a model bin of the kit |
| `-ratio` | required | units per letter, one entry per group in alphabetical order |
| `-pattern` | required | slot groups along the row, letters A to Z and `.` for a dummy inside the row, at most 8 groups; or a list of such rows, the first the lowest |
| `-sources` | none | groups with a source of their own, as one word (`ACD`) or a list (`{A C D}`) |
| `-names` | the letters | port name of each group in alphabetical order of the letters, letters and digits |
| `-dummies` | 1 | dummy units at each row end, and with two or more rows as many dummy rows below and above |
| `-guard` | none | `nwell` for a PMOS array, `pwell` for an NMOS array |
| `-force` | 0 | 1 builds a pattern whose group centroids do not coincide |
| `-name` | from the call | cell name, by default `mirror_DEV_wW_lL_rRATIO_PATTERN` with `p` for a decimal point, followed by `_sLETTERS` and `_nNAME_NAME...` where `-sources` or `-names` are given |
| `-outdir` | `build/dumal` | folder for the cell and its files |

Each letter places as many adjacent units as its ratio entry, so `ABCCBA` with `{1 1 2}` becomes `A B C C C C B A`, with one dummy added at each end. The group centroids are compared exactly in slot units before anything is drawn. A pattern such as `BACCBA` is refused with the offending group and its centroid column.

### Split sources, names, inner dummies and rows

By default every group shares the source `S` and its drain port is `D` followed by its letter. A group listed in `-sources` gets a source track of its own, so that one array can hold the cascodes of several branches on one gate `G`. `-names` replaces the letter in a group's ports, so group A named `1` has the drain `D1` and, if listed in `-sources`, the source `S1`. The ports are the drains in group order, then `G`, then `S` where any group still shares it, then the own sources in group order, then `B`:

```
dum::mirror -dev nfet_01v8 -w 2 -l 8 -ratio {1 1 1} -names {2 4 B} -sources B \
    -pattern {BBBBBACBBBBB BBBBBCABBBBB} -guard pwell
```

This gives the ports `D2 D4 DB G S S4 B` and the default name `mirror_nfet_01v8_w2_l8_r111_BBBBBACBBBBB_BBBBBCABBBBB_sB_n2_4_B`. Group C's name `B` only gives `DB`, which is not the tie. A lone group, as in `-pattern A`, can take the empty name (`-names {{}}`), whose ports are `D` and `S`. A call is refused when a name holds other characters or repeats, when there is not exactly one name per group, when the empty name is given to one of several groups or to a group with its own source, and when two ports would differ only in case, which netlists do not tell apart. `-sources` refuses a letter that is not in the pattern, a letter given twice and anything but the letters A to Z.

A `.` in the pattern is one dummy inside the row, tied off like the end dummies, and written as `x` in the default name. It takes no ratio entry and enters no centroid sum, but it does take a slot, so `AB.BA` builds and `A.BBA` is refused. Where `-pattern` is a list of rows, a letter places its ratio entry of units wherever it stands in any row, all rows must come out at one length, and the centroids are compared in x and in y. The record keeps its groups by letter and adds `names` (letter to port name) and `sources` (the letters with their own source), which every mirror record holds, with the letters and an empty list where the call gives neither.

### Layout

The units of a row sit side by side with their sources on the left contact and their drains on the right. Below the row run metal2 tracks for `S`, the own sources, one drain track per group (`DA`, `DB`, ...) and the tie `B`, each reached from the unit's metal1 contact strip through one via1. Each run of adjacent active units shares a metal1 bus over its gate contacts, and every active unit has its own via1 up to the metal2 track `G`. The bus stops beside an inner dummy, because across it the bus would join `G` to `B`, and it ends there as it ends beside the dummies at the row ends, with the same metal1 spacing. A dummy has its gate, source and drain in one metal1 piece that drops to the `B` track. The ring is a closed loop of tap diffusion, local interconnect and metal1 with contacts along every side, joined to the `B` track at both sides. For a PMOS array one n-well covers the row and the ring. All tracks cross the ring so that the cell can be wired from either side, and the ports are labelled on metal2 at the left edge. Rows repeat with all their tracks and are strapped at the left as in `dum::pair`. The drawing code (`dumal/array.tcl`) is shared with `dum::pair`.

### Signed-off cells

`dumal/cells.tcl` builds the cells that `signoff/dumal.toml` signs off, and `make ref` runs it. Each has a schematic in `dumal/schematic/` written apart from the layout, and each passes checkpat (see the checkpat note) in `make checkpat`.

| Cell | Call | Area (um2) |
|---|---|---|
| `mirror_pfet_01v8_w5_l3_r112_ABCCBA` | `-dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell` | 505.4 |
| `mirror_nfet_01v8_w5_l3_r112_ABCCBA` | `-dev nfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -guard pwell` | 491.1 |
| `mirror_pfet_01v8_lvt_w2_l0p35_r11_ABBA` | `-dev pfet_01v8_lvt -w 2 -l 0.35 -ratio {1 1} -pattern ABBA -guard nwell` | 86.9 |
| `mirror_nfet_01v8_lvt_w0p42_l0p15_r12_ABBA` | `-dev nfet_01v8_lvt -w 0.42 -l 0.15 -ratio {1 2} -pattern ABBA -dummies 2 -guard pwell` | 86.2 |

The first is the user's call and the one the mirror bench measures. The other three cover the remaining flavours, the substrate ring and the smallest unit, and are checked by DRC, LVS and extraction only. `signoff/dumal.toml` also signs off the reference's seven matched leaves, drawn by `ref/cells.tcl` with split sources, names and an inner dummy, against their leaves of the reference's schematic (the Reference note, Matched leaves).

The area in this table and in the cell tables of the other primitives is the figure `CELL.area_um2` of `signoff run signoff/dumal.toml`, which is the outline of the cell's GDS. That outline is not always Magic's bounding box. Around a p-tap ring the GDS output adds the p+ implant 125 nm beyond the tap, and that implant is the outermost layer, so for the nMOS mirrors, the pair, the resistor array and the guard cell the outline is the Magic box grown by 125 nm on each side. For the pair, 29.520 by 60.160 um grows to 29.770 by 60.410 um, or 1798.4 um2. In the two pMOS mirrors the n-well, which Magic draws itself, reaches 200 nm beyond the n-tap ring and covers the 125 nm of n+ implant around it, so their outline is the Magic box itself. After `make ref`, the command

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/primitives/area.tcl
```

prints the Magic box of each of the seven cells and its area both as drawn and grown by 125 nm a side. Every sign-off figure equals one of the two to the fourth decimal, the drawn area for the pMOS mirrors and the grown area for the other five.

### Sign-off figures

The mirror bench (`benches/mirror.sp`) feeds A, diode-connected, from a 5 uA source and holds B and C at A's drain voltage through unity-gain sources. It prints the worst ratio error of B and C and the deviation of I(B)/I(A). The figures below are from `signoff run signoff/dumal.toml` on the extracted netlist with wire resistance (`parasitics = "rc"`).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| mirror_ratio at -40 C (%) | at most 1 | 0.0218 | 0.0217 | 0.0220 |
| mirror_ratio at 27 C (%) | at most 1 | 0.0190 | 0.0189 | 0.0191 |
| mirror_ratio at 125 C (%) | at most 1 | 0.0163 | 0.0162 | 0.0164 |
| mirror_match, sigma of 30 samples (%) | at most 2 (stretch) | 1.38 | | |

DRC (KLayout and Magic) and LVS are clean on all four cells. The planted faults are caught: the drain tracks DA and DB shorted fail LVS, a pitch of L + 200 nm fails the kit's poly.2 spacing, and the three checkpat faults of the pair section below fail the mirrors too.

We checked the mismatch figure against a Pelgrom estimate. The kit gives pfet_01v8 a threshold mismatch of 5.856 mV um, so one 5/3 um unit has 5.856/sqrt(15) = 1.51 mV. A and B each hold two units, so their difference also has 1.51 mV. At the bench current the operating point of A (`ngspice -b doc/primitives/mirror_gm.sp`, tt, 27 C) gives gm = 22.29 uS at 2.50 uA per unit, a gm/ID of 8.91 per volt, and so a sigma of 8.91 x 1.51 mV = 1.35 % for I(B)/I(A). The 30 samples of the sign-off run gave 1.38 %.

## dum::pair

```
dum::pair -dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard pwell
```

| Option | Default | Meaning |
|---|---|---|
| `-dev`, `-w`, `-l` | required | as for `dum::mirror` |
| `-centroid` | required | one string a row, one letter a unit, all rows of one length, the first string the lowest row, 2 to 8 groups |
| `-dummies` | 1 | dummy units at each row end, and with two or more rows as many dummy rows below and above |
| `-guard` | none | `pwell` for an NMOS array, `nwell` for a PMOS array |
| `-force` | 0 | 1 builds rows whose group centroids do not coincide |
| `-name` | from the call | by default `pair_DEV_wW_lL_ROWS`, rows joined by `_` |
| `-outdir` | `build/dumal` | folder for the cell and its files |

Every group gets its own drain and gate, and all groups share the source, so the ports are `DA DB ... GA GB ... S B`. The group centroids are compared exactly in slot units before anything is drawn. A group that is missing from some rows is refused with the row its centroid falls on (`{ABBA BCCB}` puts A on row 0 against the common 0.5), and any other offset with the group and its centroid. A group missing from a row is accepted where the centroid still coincides, as in `{AAAA BBBB AAAA}`.

### Layout

The pair uses the mirror's drawing code. Each row carries the source, drain and tie tracks below its units and one metal2 gate track per group above them, the first lying on the gate contacts. A unit's gate contact rises on metal1 to its own group's gate track. Rows repeat on one vertical pitch with all their tracks, dummy rows included, and a column of metal1 straps at the left joins each track of every row. The ports are labelled at the left edge of the lowest row of units. For the 10/3 um unit the pitch is 3980 nm across and 14560 nm up, and with the dummy rows the user's cell is six units by four rows.

The source straps carry the current of both groups, so each row sees a small drop along its `S` track. Row `ABBA` and row `BAAB` have mirror-image group positions on identical tracks, so the drop is the same for A and B.

### Signed-off cell

| Cell | Call | Area (um2) |
|---|---|---|
| `pair_nfet_01v8_w10_l3_ABBA_BAAB` | `-dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard pwell` | 1798.4 |

The area is the sign-off run's `area_um2` figure, as described for the mirrors.

The pair bench (`benches/pair.sp`) diode-connects both groups (GA on DA, GB on DB), feeds each drain 5 uA from VDD with S and B at ground, and prints VGS(A) - VGS(B) as `offset_mv` and its magnitude as `offset_abs_mv`. The figures below come from `signoff run signoff/dumal.toml` in `make test` on the extracted netlist with wire resistance.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| pair_offset at -40 C (mV) | at most 0.5 | 4.5e-6 | 4.5e-6 | 4.5e-6 |
| pair_offset at 27 C (mV) | at most 0.5 | 3.8e-6 | 3.8e-6 | 3.8e-6 |
| pair_offset at 125 C (mV) | at most 0.5 | 3.1e-6 | 3.1e-6 | 3.1e-6 |
| pair_match, sigma of 30 samples (mV) | at most 1.5 (stretch) | 0.483 | | |

The nominal offset is a few nanovolts, which is what is left of the wiring once the rows cancel. We checked the mismatch figure against a Pelgrom estimate. The kit gives nfet_01v8 a threshold mismatch of 3.356 mV um (`sw_mm_vth0_sky130_fd_pr__nfet_01v8`), applied as 1/sqrt(W L) per device, so one 10/3 um unit has 3.356/sqrt(30) = 0.613 mV and four units 0.306 mV. The difference of two groups has sqrt(2) times that, 0.433 mV, or 0.435 mV with the kit's small geometry factor at 10/3 um. The kit varies only the threshold in these samples, so no current-factor term enters. The operating point (`ngspice -b doc/primitives/pair_gm.sp`, tt, 27 C) puts a unit at gm/ID = 20.9 per volt, near weak inversion, where VGS moves with the threshold one for one. The 30 samples of the sign-off run gave 0.483 mV, and 200 samples of the schematic under the bench's conditions (`ngspice -b doc/primitives/pair_mc.sp`, `tt_mm`, seeds 1 to 200) gave 0.463 mV.

## dum::resarray

```
dum::resarray -dev res_xhigh_po_0p35 -units 24 -groups {R1 R2 R3} -dummies 2 -taps R3:8
```

| Option | Default | Meaning |
|---|---|---|
| `-dev` | required | `res_xhigh_po_W` or `res_high_po_W` with W one of `0p35`, `0p69`, `1p41`, `2p85`, `5p73`, which sets the unit width |
| `-units` | required | number of active units |
| `-groups` | required | group names, which split the units evenly (`{R1 R2 R3}`), or names with counts (`{R1:6 R2:10 R3:8}`) that add up to `-units` |
| `-l` | 10 | unit length in um, at least 0.5 and on the 5 nm grid |
| `-dummies` | 1 | dummy units at each end of the row, both ends on `B` |
| `-taps` | none | `GROUP:N` brings out a port after each of the first N units of the group, counted from its N end |
| `-guard` | pwell | p-tap ring on `B`, or `none` for an array that `dum::guard` will wrap |
| `-name` | from the call | by default `resarray_DEV_lL_GROUPxCOUNT_..._GROUPtTAPS` |
| `-outdir` | `build/dumal` | folder for the cell and its files |

The units stand side by side in one row. The order along the row is mirror-symmetric, so every group's centroid falls on the middle of the row. The left half spreads each group's units as evenly as the counts allow, and the right half is its mirror image. A group with an odd count puts its extra unit in the middle, which only one group can do, so two odd counts are refused. For the user's call the row reads `D D R1 R2 R3 R1 R2 R3 R1 R2 R3 R1 R2 R3 R3 R2 R1 R3 R2 R1 R3 R2 R1 R3 R2 R1 D D`.

The units of a group are joined in series from left to right. The string starts at the bottom contact of its leftmost unit (the `_N` end) and climbs and drops through its units, with the links alternating between a metal2 track above the row and one below it. Every group has its own track on each side, and the tie `B` runs outermost on both sides, so no two links ever cross. Tap `Tk` is the link after the k-th unit. The ports are `R1_P R1_N R2_P R2_N ...`, then the taps, then `B`. The `_N` ends are labelled at the left edge, the `_P` ends at the right edge, and the taps on their links inside the row.

A tap after the last unit of a group is the group's high end. One net cannot carry two ports (LVS sees them shorted), so that tap takes the place of `_P`. In the user's call R3 has eight units and eight taps, and its ports are `R3_N` and `R3_T1` to `R3_T8`, with `R3_T8` at the top of the string. With `-taps R3:2` on the same array, R3 would keep `R3_P`.

The pitch is the body width plus 480 nm, the kit generator's own spacing, which is 830 nm for the 0.35 um unit. Each end contact rises or drops on metal1 to its track. A dummy has both ends on the `B` tracks. With the ring the two `B` tracks meet through the ring's metal1, and without it through metal1 straps at both sides.

### Signed-off cell

| Cell | Call | Area (um2) |
|---|---|---|
| `resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8` | `-dev res_xhigh_po_0p35 -units 24 -groups {R1 R2 R3} -dummies 2 -taps R3:8` | 601.9 |

The area is the sign-off run's `area_um2` figure, as described for the mirrors.

The resarray bench (`benches/resarray.sp`) feeds each group 1 uA into its top end with its N end at ground. Every string then runs over the same voltages, so the kit's voltage coefficients are common to the three groups. It prints the largest error of a group against the mean unit of the array (`ratio_err_pct`), the largest error of a tap against k/8 of the R3 voltage (`tap_err_pct`) and R1/R3 - 1 (`r1_r3_dev_pct`). The figures below come from `signoff run signoff/dumal.toml` in `make test` on the extracted netlist with wire resistance.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| res_ratio at -40 C (%) | at most 0.5 | 0.00074 | 0.00065 | 0.00087 |
| res_ratio at 27 C (%) | at most 0.5 | 0.00074 | 0.00065 | 0.00087 |
| res_ratio at 125 C (%) | at most 0.5 | 0.00074 | 0.00065 | 0.00087 |
| res_taps at -40 C (%) | at most 0.5 | 0.0039 | 0.0045 | 0.0034 |
| res_taps at 27 C (%) | at most 0.5 | 0.0039 | 0.0045 | 0.0034 |
| res_taps at 125 C (%) | at most 0.5 | 0.0039 | 0.0045 | 0.0034 |
| res_match, sigma of 30 samples (%) | at most 0.5 (stretch) | 1.50, missed | | |

The ratio error is what the extracted wiring leaves, and the tap error comes from the kit's voltage coefficients, because the units along R3 sit at different voltages. Both rows hold at every corner with more than a hundred times margin. The planted fault `resistor_unit_opened` leaves the top end of the unit in column 5 without its strap, and LVS fails with one unit and two nets more in the layout than in the schematic.

The stretch row `res_match` is missed, and it cannot be met with this unit. The kit varies each body by 4.64 %/sqrt(W L) (`sw_mm_sky130_fd_pr__res_xhigh_po`, W and L in um), which is 2.48 % for a 0.35/10 um unit. A string of eight units has 2.48/sqrt(8) = 0.88 %, and the ratio of two strings sqrt(2) times that, 1.24 %. The head term adds almost nothing at 73.5 kohm a unit. A run of 200 samples of the schematic under the bench's conditions (`ngspice -b doc/primitives/resarray_mc.sp`, `tt_mm`, seeds 1 to 200) gave a sigma of 1.240 %. The sign-off run's 30 samples gave 1.50 %, which is within the spread that 30 samples allow. Reaching 0.5 % would take about 21 um2 a unit instead of 3.5, for example L = 62 um at W = 0.35 um, so the user's call with its default 10 um unit stays where it is and the row is printed as missed.

The kit's xhigh poly shows almost no temperature coefficient in ngspice here. One 0.35/10 um unit at 1 uA reads 73.540, 73.546 and 73.508 kohm at -40, 27 and 125 C (`ngspice -b doc/primitives/xhigh_temp.sp`, tt), although the model file gives its body and head models a tc1 of about -2.47e-3 and -0.43e-3 per kelvin. The cause is finding R18 of the design review of the architecture: in the kit's continuous models, which the sign-off decks load, the xhigh body is a resistor whose value is an expression of its own voltage, and ngspice 45 does not apply the model card's tc1 and tc2 to such a resistor. The ratio rows do not depend on it, but the reference does, because its currents are set by R1 and R2, so the reference uses res_high_po_0p35, whose coefficient both of the kit's model sets apply.

## dum::guard

```
dum::guard -cell mirror_nfet_01v8_w2_l1_r11_ABBA -ring pwell -tie B
```

| Option | Default | Meaning |
|---|---|---|
| `-cell` | required | a cell in the output folder |
| `-ring` | required | `pwell` for a p-tap ring on the substrate, `nwell` for an n-tap ring in one n-well over the whole cell |
| `-tie` | required | the ring's net |
| `-name` | `CELL_guard` | the new cell |
| `-outdir` | `build/dumal` | folder of the wrapped cell and the new one |

The new cell holds the wrapped cell as an instance and a closed ring 300 nm clear of its bounding box. That is the smallest round gap that passes the kit's 270 nm spacing from diffusion to tap when a cell's diffusion reaches its bounding box. Every port of the wrapped cell is labelled again in the new cell, on a copy of its shape, because `signoff` reads labels only in the top cell. Where the tie is already a port of the wrapped cell, it must be of the same kind (`ground` for a pwell ring, `power` for an nwell ring), and a strap on the port's layer joins it to the ring. Our arrays label their bulk port `B` so, and the strap runs from its label at the left edge. Any other port of that name is refused as a clash. A new tie net gets its label on the ring's metal1 and comes last. An nwell ring around a cell with n-type MOS diffusion is refused, because the well would swallow it.

Tie a wrapped array on its own `B`. A new net (say VSS) puts the device bodies on VSS while the array's dummies stay on `B`, which the array's own netlist does not show.

The netlist of the new cell instantiates the wrapped cell by name, and its record has the fields of the arrays' records, with `wrapped` naming the cell and an empty slot list.

### Signed-off cell

| Cell | Call | Area (um2) |
|---|---|---|
| `mirror_nfet_01v8_w2_l1_r11_ABBA_guard` | `dum::guard` around `dum::mirror -dev nfet_01v8 -w 2 -l 1 -ratio {1 1} -pattern ABBA` (no ring of its own), `-ring pwell -tie B` | 105.2 |

The area is the sign-off run's `area_um2` figure, as described for the mirrors. Only the guard cell is signed off. The mirror inside has no tap, so its bodies reach `B` only through the ring, and LVS of the guard cell shows that they do.

## checkpat

checkpat proves every signed-off array from its own layout: units at their recorded places, groups taken from the extracted drains with their centroids coinciding, dummies at each row end and the ring on its tie. Its note describes the proofs and the expectation files under `tests/cases/expect/`. It proves resistor arrays and guard cells as well. Three planted faults are entered against it in `signoff/dumal.toml`. In `unit_swapped` two neighbouring units take each other's drain and gate tracks, which LVS passes because every net keeps its units, so only checkpat sees it. The ring faults (`guard_ring_removed_option`, the user's mirror and pair without `-guard` and the resistor array with `-guard none`, and `guard_ring_removed_drawing`, a ring the drawing code skips) fail checkpat from the expectation files. Under the drawing fault the resistor array already fails on its groups, because its two `B` tracks meet only through the ring and the dummies' top ends are left apart from `B`, and the guard cell fails on its missing ring. In a copy with the drawing fault, LVS and DRC failed as well, because our units have no tap of their own and the body loses its tie.
