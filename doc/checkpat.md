# checkpat

checkpat proves, from a primitive cell's own layout, that its units sit where the placement record says, that the groups share one centroid by the way they are really wired, and that the dummies and the guard ring are there. The build writes the layout and the record together, so neither is trusted alone: groups come from Magic's extraction of the layout, and the required dummies and ring come from an expectation file that we write per cell under `tests/cases/expect/`. A drain via moved to the wrong track, a ring that was never painted, or a build that dropped its `-guard` option all fail here, even where LVS still passes.

## Running it

checkpat runs inside Magic with the sky130A tech, from the top of the repository:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
    checkpat/checkpat.tcl mirror_pfet_01v8_w5_l3_r112_ABCCBA
```

| Argument | Default | Meaning |
|---|---|---|
| `CELL` | | Cell name, read as `DIR/CELL.mag` with its unit cells beside it |
| `-dir DIR` | `build/dumal` | Folder of the layout and of `CELL.place.json` |
| `-expect DIR` | `tests/cases/expect` | Folder of the expectation file `CELL.tcl` |

It prints one line for each proof, each starting with `checkpat:`. A proof that holds prints `ok <proof>:`, one that fails prints `failed <proof>: <reason>`, and one whose inputs did not come through prints `not run <proof>:` with what it needed. The last line is `checkpat: PASS`, or `checkpat: FAIL` with every failed proof and, after `not run:`, every proof that could not run. The exit code is 0 on a pass and 1 on any failure, including a missing file, a file it cannot read and an internal error. `make checkpat` runs it on every signed-off cell. Scratch files (the flattened copy, its `.mag` and `.ext`) go to `build/checkpat/CELL/` under the current folder and are rewritten on every run.

## Source files

`checkpat/checkpat.tcl` holds the reporting and the command line, and loads the parts below from its own folder. A part that is missing or cannot be read stops the run with `failed setup:` and exit code 1.

| File | Contents |
|---|---|
| `record.tcl` | Arguments, the placement record and a guard cell's record |
| `expect.tcl` | The expectation files, read in a safe interpreter, and their match with a guard cell's record |
| `layout.tcl` | Loading the layout, the unit instances, the extraction of a flattened copy, and the placement of a guard cell's wrapped cell |
| `units.tcl` | The `units` proof |
| `groups.tcl` | The `groups` and `centroids` proofs and the record's groups |
| `ring.tcl` | The `ring` proof, its flood, and the record's ring boxes |
| `dummies.tcl` | The `dummies` and `rows` proofs and the dummy-row house rule |
| `run.tcl` | The order of the proofs for an array or a guard cell |

## What it proves

checkpat makes every proof that its inputs allow, so one run shows every fault it can see. The record, the expectation and the layout are read first, and each that fails is reported on its own. A mirror record's `names` must give each of its groups one name of letters and digits, none twice, and its `sources` may list only its own groups, each once. A proof then runs when what it needs came through: the centroids, dummies, rows and the record's groups need every unit's group, and the ring needs the units and the extraction. A wrong group count is reported under `groups`, but the groups it found still go to the proofs that follow.

| Proof | Passes when |
|---|---|
| `units` | Every slot of the record is an instance of the cell with that name, of a kit device cell (its `gencell` and `parameters` properties) of the recorded device, w and l with one finger (`nx` 1 for a resistor), and the instance's channel centre (a resistor's body centre), rounded down to 5 nm as the record rounds it, is the slot's `x_nm`, `y_nm`. A resistor body must be w wide and at most l long, because the generator draws it a little shorter than l between its contacts. No instance of the cell is missing from the record. Rows run left to right in column order and upwards in row order. |
| `groups` | In the extraction of a flattened copy, each unit holds exactly one device of the recorded model and size, and no device lies outside the units. A unit with gate and both diffusions on the tie net is a dummy, wherever it sits in the row. Any other unit must have one diffusion on a group's drain port, which gives its group, the other on `S` or on its group's own source, and its gate on `G` or on its group's own gate. The ports are `D`, `S` and `G` followed by the group's name from the record's `names`, or by its letter where the record has none. A source on another group's own source fails, and so does a group whose units sit on two sources. Where a group's name is not its letter, the messages give both, as in `group A (D1)`. No two ports may be one node. The counts per group equal the expectation, and a group the expectation does not state fails. In a resistor array a unit with both ends on the tie is a dummy, and any other unit must have neither end on it. Its group is the one whose ports (`R1_P`, `R1_N`, `R3_T1` and so on) its ends reach through the other units of its string, stopping at every port, and a unit that reaches the ports of two groups, or none, fails. |
| `centroids` | The group centroids from the layout's channel centres coincide exactly in x and y. We compare doubled nm sums cross-multiplied by the counts, so no rounding enters. Each group's count and centroid are printed. |
| `ring` | The tap of the expected kind (n-tap `nsubdiff` for `nwell`, p-tap `psubdiff` for `pwell`, with their contacts) forms a closed loop around every unit's channel, the tap that faces the outside is on the tie net by Magic's `getnode`, and every unit's body is on the tie net. |
| `dummies` | Every row starts and ends with at least the expected number of dummies. A dummy inside the row does not count towards an end. |
| `rows` | At least one all-dummy row lies below and one above the rows of units where the array has two or more rows of units, or more where the expectation asks for more. |
| `record` | The record's group of every slot and its group counts agree with what the layout holds, and so do its `sources`, the groups whose units are on a source of their own. The record's ring is the one the expectation asks for, and its `outer_nm` and `inner_nm` boxes are the edges of the tap in the layout: the outer box bounds the tap that faces the outside, the inner box the space the tap encloses. |

A guard cell written by `dum::guard` is proven with the array it wraps. `wrapped` finds the wrapped cell's file beside the layout and exactly one instance of it, and nothing else, in the top cell, placed without a turn or a mirror (the `transform` of its `use` in the saved layout). The wrapped cell's record and its own expectation file, `tests/cases/expect/WRAPPED.tcl`, then give the slots and groups, and `units`, `groups`, `centroids`, `dummies`, `rows` and the record's groups are proven as above from the extraction of the guard cell, with every slot moved by the instance's offset. `ring` runs the flood below with only the tap that lies wholly outside the wrapped cell's bounding box, so that a ring of the wrapped cell's own cannot stand in for the guard, and the tap facing the outside and every unit's body must be on the tie. `record` compares the guard record's ring boxes with the edges of that tap.

The ring test floods the outside of the tap rectangles on a grid compressed to their edges and the channel edges. Diagonal steps are allowed, so two tap rectangles that only touch at a corner leave a gap, as they do in the extracted layout. Extraction alone cannot see a missing ring, because the well still connects through the device, so this test reads the drawn tap.

## Expectation files

An expectation file is a short list of commands, read in a safe interpreter that knows only these five. Comments start with `#`.

| Command | Meaning |
|---|---|
| `group A 2` | Group A has 2 units. Every group of the cell must be stated. Resistor groups have names such as `R1`. |
| `dummies 1` | At least this many dummies at each end of every row. |
| `dummyrows 1` | At least this many dummy rows below and above the rows of units. |
| `ring nwell B` | A ring of this kind (`nwell` or `pwell`) on this tie net. |
| `wraps CELL` | The cell is a guard cell around CELL. It takes a ring and no groups or dummies, which CELL's own file states. |

The user's mirror reads:

```
group A 2
group B 2
group C 4
dummies 1
ring nwell B
```

House rules hold where a file is silent. Every row end needs at least one dummy, every array needs a ring on the tie net `B` (n-tap for a PMOS array, p-tap for an NMOS or resistor array), and an array with two or more rows of units needs one dummy row below and one above. A file cannot ask for less: `dummies 0` and `ring none` are refused, and so is `dummyrows 0` where the record holds two or more rows of units. A file that is missing, empty, states no group, runs any other command or does not parse fails with its file name and line.

The file of a cell that only a guard cell signs off states no ring, because the ring is the guard's. Where it does state one, it must be the guard's. The ringless mirror inside the signed-off guard cell reads:

```
group A 2
group B 2
dummies 1
```

## Output

This is the output for the user's mirror from `make checkpat` in `make test`, run by `.ci/run` on a fresh clone of the commit that made checkpat run every proof (issue "Repair I"). Magic's own messages are left out.

```
checkpat: cell mirror_pfet_01v8_w5_l3_r112_ABCCBA from build/dumal, expectation tests/cases/expect
checkpat: ok units: 10 units of pfet_01v8 w 5000 nm l 3000 nm in 1 row, each at its recorded place
checkpat: ok groups: from the extracted drains, A 2, B 2, C 4 and 2 dummies, as expected
checkpat: group A: 2 units, centroid x 17910 nm, y 0 nm
checkpat: group B: 2 units, centroid x 17910 nm, y 0 nm
checkpat: group C: 4 units, centroid x 17910 nm, y 0 nm
checkpat: ok centroids: every group at x 17910 nm, y 0 nm
checkpat: ok ring: a closed n-tap loop around all 10 units, on B, with every body on B
checkpat: ok dummies: at least 1 at each row end (row 0 1 and 1), gate, diffusions and body on B
checkpat: ok rows: 1 row of units, no dummy rows required
checkpat: ok record: the record's groups and counts agree with the layout
checkpat: ok record: the record's ring agrees with the layout: nwell on B, outer edge -3080 -7310 38900 4215 nm, inner edge -2670 -6900 38490 3805 nm
checkpat: PASS
```

With the drain vias of columns 1 and 2 exchanged (the `unit_swapped` fault), A drains from columns 2 and 8 and B from 1 and 7. Two proofs fail and the run ends with:

```
checkpat: failed centroids: the group centroids do not coincide: A at x 19900, y 0, B at x 15920, y 0, C at x 17910, y 0 (nm)
checkpat: failed record: unit_0_1 is B in the layout, the record says A
checkpat: FAIL centroids, record
```

The guard cell, from the same run, proves the mirror it wraps from its own layout:

```
checkpat: ok wrapped: mirror_nfet_01v8_w2_l1_r11_ABBA as mirror_nfet_01v8_w2_l1_r11_ABBA, spanning -1490 -4000 11390 1560 nm, moved by 0 0 nm
checkpat: ok units: 6 units of nfet_01v8 w 2000 nm l 1000 nm in 1 row, each at its recorded place
checkpat: ok groups: from the extracted drains, A 2, B 2 and 2 dummies, as expected
checkpat: ok centroids: every group at x 4950 nm, y 0 nm
checkpat: ok ring: a closed p-tap loop around the whole of mirror_nfet_01v8_w2_l1_r11_ABBA, on B, with every body on B
checkpat: ok record: the record's ring agrees with the layout: outer edge -2200 -4710 12100 2270 nm, inner edge -1790 -4300 11690 1860 nm
```

The three checkpat faults of `signoff/dumal.toml` each name, in their `says`, the cell and the proof that must catch them as `make checkpat` prints it (for example `mirror_pfet_01v8_w5_l3_r112_ABCCBA checkpat: failed ring:`), and the faults that reach more than one cell have an entry for each of the pair, the resistor array and the guard cell as well.

## Limits

checkpat knows the one-finger MOS units of `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` and `pfet_01v8_lvt`, the straight units of the `res_xhigh_po_*` and `res_high_po_*` resistors, placed as direct instances of the cell, and guard cells that hold one instance. It relies on the port names of our primitives (`S`, `G` or `G<name>`, `D<name>`, `S<name>`, `GROUP_P`, `GROUP_N`, `GROUP_T<k>`), and on the record giving each slot's channel centre rounded down to 5 nm. It does not check a resistor string's order or its taps' places, which LVS compares with the schematic. A guard cell must wrap one array, moved but not turned or mirrored.

The suite is `tests/checkpat.magic.test`. It builds the signed-off cells into `build/tests/checkpat/`, checks a record written out in `tests/cases/checkpat/` whose centroids are worked out in the test's comments, and edits copies of the layouts in Magic for the cases one grid step past each limit, the exchanged drain vias, the rings that are missing, open or on the wrong net, and the missing and garbled inputs. For the resistor array it adds a dummy short at the ends, the array without its ring, two strings shorted at their ends, a unit strapped into a second string, and records whose groups are garbled or exchanged. For the guard cell it adds a ring erased, a ring with a gap, a pair whose own ring is left when the guard ring is erased, a second instance of the wrapped cell, the wrapped cell's file missing, and expectations and records that disagree with the layout, including ring boxes one grid step off. For the array inside the guard cell it moves the instance by one grid step (which passes), mirrors it, drops a dummy, builds the guard cell from a copy of the package with the `unit_swapped` patch applied, and gives the wrapped cell a wrong record, count, ring or no expectation file. For the mirror options it builds a mirror with the ports `D1` and `D3`, one whose group B has its own source, one with every source apart and no `S`, one with a dummy inside the row, a two-row mirror and a lone group on `D` and `S`, and fails a unit moved onto another group's source, a group on two sources, records whose `names` or `sources` are garbled or disagree with the layout, and a record whose names give no group the drain a unit reaches. The user's mirror record without `names` and `sources` still passes. A copy of checkpat without `ring.tcl` must stop with `failed setup:`. The test helper checks every run's last line against its `failed` and `not run` lines, and one case plants two faults in one layout and expects both.
