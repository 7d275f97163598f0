# DUMAL

DUMAL (Device Unit Matched Analog Layout) is a Magic Tcl library of matched layout primitives for the SKY130 1.8 V devices. Each primitive draws unit devices from Magic's sky130A device generator on one pitch, in a common-centroid order, with dummies at the row ends and a guard ring, and writes a SPICE netlist and a placement record beside the cell. The first block built from it is a sub-microampere threshold-based voltage reference for our DACs, designed schematic first.

This release holds the four primitives, the current mirror `dum::mirror`, the common-centroid pair `dum::pair`, the resistor array `dum::resarray` and the ring wrapper `dum::guard`, checkpat, which proves each cell's centroids, dummies and ring from its own layout, and the sizing tool `sizing/icsize.tcl` with its sky130A kit table. The reference exists as an xschem schematic held by `signoff` to its DC, supply-rejection, start-up, loop-stability, trim, noise and 1.4 V rows at tt, ss and ff. Its seven matched leaves are drawn from the primitives and signed off with the primitives' cells, while the other five leaves and the wired block are still open. `signoff/pending` lists every item that is not built or not met.

## Set-up

The machine needs Magic, netgen, ngspice, KLayout and xschem on the PATH, the sky130A kit under `$PDK_ROOT`, Tcl 8.6 with tcllib, and the `signoff` command, which is the project's sign-off tool. Two commands do the rest:

```
make ref     # builds every layout, netlist and placement record, and netlists the reference, into build/
make test    # builds, signs off, runs make classic, checkpat and the tcltest suites, ends with "N passed, N failed"
```

`.ci/run` installs the Debian packages it uses (make, patch, tcl8.6, tcllib), then calls `make test` and prints `signoff/pending`. The EDA tools and the kit are taken from the machine as installed.

## Sign-off

`make signoff` runs `signoff run` whole on each configuration under `signoff/` and prints `signoff/pending`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and nothing is released while that list holds a row. `make drc`, `make lvs` and `make pex` run one group of checks on the cells that `make ref` built, and `make checkpat` runs checkpat on each of them.

The limits files `signoff/*.limits.toml` are copies of the locked specification and are never edited.

## The reference

`ref/` holds the reference as an xschem hierarchy: the top sheet `vref.sch` and one leaf sheet for each cell that the layout will draw, every unit its own instance. The top sheet and six small leaves are drawn in xschem. `tclsh ref/schematic.tcl` types out the six unit arrays and their symbols, and `make ref` netlists the hierarchy with `xschem` into `build/ref/vref.spice`, which `signoff/vref.toml` holds to the specification. The sheets open in xschem with `cd ref && xschem --rcfile xschemrc vref.sch`. `ref/cells.tcl` draws the seven leaves that repeat one unit (the mirrors, the cascode arrays, the pair, M9 and the resistor array) with the primitives into `build/dumal`, and `signoff/dumal.toml` holds each one to its leaf of the netlisted schematic. While sizing, one bench runs with

```
signoff sim signoff/vref.toml tc --schematic
```

The Reference note in `doc/` gives the circuit, the sizing and the figures of every row.

`signoff` simulates with the kit's continuous models. `make classic` holds the same netlist to the rows `supply_current`, `tc_box`, `line_regulation`, `idd_typical`, `vref_level` and `vref_window` under the kit's classic library `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`, sections tt, ss, ff, hh and ll, reading the limits from `signoff/vref.toml` and the limits file it includes. Each section loads once, in its own folder under `build/classic/`, and its deck is typed out by `benches/classic.tcl` from the `op`, `tc` and `line` benches. It prints every figure with its limit and margin and ends with `classic: PASS` or `classic: FAIL`. `make test` runs it, two sections at a time (`CLASSIC_JOBS`).

## Using the primitives

Inside `magic -dnull -noconsole` with the sky130A tech:

```
lappend auto_path /path/to/dumal/dumal
package require dumal
random seed 1
dum::mirror -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell
```

This writes `build/dumal/mirror_pfet_01v8_w5_l3_r112_ABCCBA.mag` with its unit cell, the netlist `.spice` and the record `.place.json`. The other primitives work the same way:

```
dum::pair -dev nfet_01v8 -w 10 -l 3 -centroid {ABBA BAAB} -guard pwell
dum::resarray -dev res_xhigh_po_0p35 -units 24 -groups {R1 R2 R3} -dummies 2 -taps R3:8
dum::guard -cell mirror_nfet_01v8_w2_l1_r11_ABBA -ring pwell -tie B
```

The Primitives note in `doc/` gives the options, the layouts and the signed-off figures, and the checkpat note the proof of a cell.

## Sizing a device

```
tclsh sizing/icsize.tcl -dev nfet_01v8 -id 200n -ic 0.009 -l 3
```

prints W, W*L, gm/ID, VDSAT, VEFF and gds/ID from the inversion-coefficient equations, with I0 and n from `sizing/kit/sky130A.tcl`. That table is written by `tclsh sizing/extract.tcl` from ngspice runs of the kit's own models (about six minutes with two runs at a time), and `make test` extracts nfet_01v8 again and compares it with the committed table. The Sizing note in `doc/` gives the method, the table and the checks against ngspice.

## Repository

| Folder | Contents |
|---|---|
| `dumal/` | The Tcl package, the kit size table and its generator, the schematics of the signed-off cells |
| `checkpat/` | The proof of a cell's centroids, dummies and ring from its layout |
| `sizing/` | icsize, the kit extraction and the kit table it writes |
| `ref/` | The reference's xschem sheets and symbols, the script that types out the unit arrays, and the sheet checks |
| `classic/` | `make classic`: the reference's DC rows under the kit's classic model library |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | Configurations, the locked limits files and the pending list |
| `tests/` | tcltest suites, `tests/cases/` for inputs we write, `tests/faults/` for planted patches |
| `doc/` | Design notes, the design review table, short reports |
