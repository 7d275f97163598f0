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

It prints one line for each proof, each starting with `checkpat:`, and ends with `checkpat: PASS` or `checkpat: FAIL <proof>: <reason>`. The exit code is 0 on a pass and 1 on any failure, including a missing file, a file it cannot read and an internal error. `make checkpat` runs it on every signed-off cell. Scratch files (the flattened copy, its `.mag` and `.ext`) go to `build/checkpat/CELL/` under the current folder and are rewritten on every run.

## What it proves

The proofs run in this order, and the first one that fails ends the run.

| Proof | Passes when |
|---|---|
| `units` | Every slot of the record is an instance of the cell with that name, of a kit device cell (its `gencell` and `parameters` properties) of the recorded device, w and l with one finger (`nx` 1 for a resistor), and the instance's channel centre (a resistor's body centre), rounded down to 5 nm as the record rounds it, is the slot's `x_nm`, `y_nm`. A resistor body must be w wide and at most l long, because the generator draws it a little shorter than l between its contacts. No instance of the cell is missing from the record. Rows run left to right in column order and upwards in row order. |
| `groups` | In the extraction of a flattened copy, each unit holds exactly one device of the recorded model and size, and no device lies outside the units. A unit with gate and both diffusions on the tie net is a dummy. Any other unit must have one diffusion on `S` and the other on a port `D<letter>`, which gives its group, and its gate on `G` or on its own `G<letter>`. No two ports may be one node. The counts per group equal the expectation, and a group the expectation does not state fails. In a resistor array a unit with both ends on the tie is a dummy, and any other unit must have neither end on it. Its group is the one whose ports (`R1_P`, `R1_N`, `R3_T1` and so on) its ends reach through the other units of its string, stopping at every port, and a unit that reaches the ports of two groups, or none, fails. |
| `centroids` | The group centroids from the layout's channel centres coincide exactly in x and y. We compare doubled nm sums cross-multiplied by the counts, so no rounding enters. Each group's count and centroid are printed. |
| `ring` | The tap of the expected kind (n-tap `nsubdiff` for `nwell`, p-tap `psubdiff` for `pwell`, with their contacts) forms a closed loop around every unit's channel, the tap that faces the outside is on the tie net by Magic's `getnode`, and every unit's body is on the tie net. |
| `dummies` | Every row starts and ends with at least the expected number of dummies. |
| `rows` | Where the expectation asks for dummy rows, or the array has two or more rows of units, at least that many all-dummy rows lie below and above the rows of units. |
| `record` | The record's group of every slot, its group counts and its ring agree with what the layout holds. |

A guard cell written by `dum::guard` has its own short proof, in place of the table above. `wrapped` finds the wrapped cell's file beside the layout and exactly one instance of it, and nothing else, in the top cell. `ring` runs the flood below with only the tap that lies wholly outside the wrapped cell's bounding box, so that a ring of the wrapped cell's own cannot stand in for the guard, and the tap facing the outside must be on the tie. `record` compares the record's ring with the tap's extent in the layout. The wrapped cell's own groups are not proven again here.

The ring test floods the outside of the tap rectangles on a grid compressed to their edges and the channel edges. Diagonal steps are allowed, so two tap rectangles that only touch at a corner leave a gap, as they do in the extracted layout. Extraction alone cannot see a missing ring, because the well still connects through the device, so this test reads the drawn tap.

## Expectation files

An expectation file is a short list of commands, read in a safe interpreter that knows only these five. Comments start with `#`.

| Command | Meaning |
|---|---|
| `group A 2` | Group A has 2 units. Every group of the cell must be stated. Resistor groups have names such as `R1`. |
| `dummies 1` | At least this many dummies at each end of every row. |
| `dummyrows 1` | At least this many dummy rows below and above the rows of units. |
| `ring nwell B` | A ring of this kind (`nwell` or `pwell`) on this tie net. |
| `wraps CELL` | The cell is a guard cell around CELL. It takes a ring and no groups or dummies. |

The user's mirror reads:

```
group A 2
group B 2
group C 4
dummies 1
ring nwell B
```

House rules hold where a file is silent. Every row end needs at least one dummy, every array needs a ring on the tie net `B` (n-tap for a PMOS array, p-tap for an NMOS or resistor array), and an array with two or more rows of units needs one dummy row below and one above. A file cannot ask for less: `dummies 0` and `ring none` are refused. A file that is missing, empty, states no group, runs any other command or does not parse fails with its file name and line.

## Output

This is the output for the user's mirror from `make checkpat` in `make test`, run by `.ci/run` on a fresh clone of the commit that added checkpat. Magic's own messages are left out.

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
checkpat: ok record: the record's groups, counts and ring agree with the layout
checkpat: PASS
```

With the drain vias of columns 1 and 2 exchanged (the `unit_swapped` fault), A drains from columns 2 and 8 and B from 1 and 7, and the run ends with:

```
checkpat: FAIL centroids: the group centroids do not coincide: A at x 19900, y 0, B at x 15920, y 0, C at x 17910, y 0 (nm)
```

The user's resistor array and the guard cell, from `make checkpat` in `make test` on the commit that added them:

```
checkpat: ok groups: from the ports each string reaches, R1 8, R2 8, R3 8 and 4 dummies, as expected
checkpat: ok centroids: every group at x 11205 nm, y 0 nm
checkpat: ok dummies: at least 2 at each row end (row 0 2 and 2), both ends and substrate on B
```

```
checkpat: ok wrapped: mirror_nfet_01v8_w2_l1_r11_ABBA as mirror_nfet_01v8_w2_l1_r11_ABBA, spanning -1490 -4000 11390 1560 nm
checkpat: ok ring: a closed p-tap loop around the whole of mirror_nfet_01v8_w2_l1_r11_ABBA, on B
checkpat: ok record: the record's wrapped cell and ring agree with the layout
```

## Limits

checkpat knows the one-finger MOS units of `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` and `pfet_01v8_lvt`, the straight units of the `res_xhigh_po_*` and `res_high_po_*` resistors, placed as direct instances of the cell, and guard cells that hold one instance. It relies on the port names of our primitives (`S`, `G` or `G<letter>`, `D<letter>`, `GROUP_P`, `GROUP_N`, `GROUP_T<k>`), and on the record giving each slot's channel centre rounded down to 5 nm. It does not check a resistor string's order or its taps' places, which LVS compares with the schematic. It reports only the first failed proof.

The suite is `tests/checkpat.magic.test`. It builds the signed-off cells into `build/tests/checkpat/`, checks a record written out in `tests/cases/checkpat/` whose centroids are worked out in the test's comments, and edits copies of the layouts in Magic for the cases one grid step past each limit, the exchanged drain vias, the rings that are missing, open or on the wrong net, and the missing and garbled inputs. For the resistor array it adds a dummy short at the ends, the array without its ring, two strings shorted at their ends, a unit strapped into a second string, and records whose groups are garbled or exchanged. For the guard cell it adds a ring erased, a ring with a gap, a pair whose own ring is left when the guard ring is erased, a second instance of the wrapped cell, the wrapped cell's file missing, and expectations and records that disagree with the layout.
