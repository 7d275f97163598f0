# Primitives

Every primitive call draws one Magic cell from unit devices of a single size, placed on one pitch so that the units are interchangeable slots. A unit is one finger of the kit device from Magic's sky130A generator, with its gate contact on top and no ring of its own. The cell, its unit cells, a netlist with one instance line per unit and a placement record go into `build/dumal/` (or `-outdir`). A refused call writes nothing.

## dum::mirror

```
dum::mirror -dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell
```

| Option | Default | Meaning |
|---|---|---|
| `-dev` | required | `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8` or `pfet_01v8_lvt` |
| `-w`, `-l` | required | unit width and length in um, on the 5 nm grid and inside a model bin of the kit |
| `-ratio` | required | units per letter, one entry per group in alphabetical order |
| `-pattern` | required | slot groups along the row, letters A to Z, at most 8 groups |
| `-dummies` | 1 | dummy units at each row end |
| `-guard` | none | `nwell` for a PMOS array, `pwell` for an NMOS array |
| `-force` | 0 | 1 builds a pattern whose group centroids do not coincide |
| `-name` | from the call | cell name, by default `mirror_DEV_wW_lL_rRATIO_PATTERN` with `p` for a decimal point |
| `-outdir` | `build/dumal` | folder for the cell and its files |

Each letter places as many adjacent units as its ratio entry, so `ABCCBA` with `{1 1 2}` becomes `A B C C C C B A`, with one dummy added at each end. The group centroids are compared exactly in slot units before anything is drawn. A pattern such as `BACCBA` is refused with the offending group and its centroid column.

### Layout

The units sit in one row with their sources on the left contact and their drains on the right. Below the row run metal2 tracks for `S`, one drain track per group (`DA`, `DB`, ...) and the tie `B`, each reached from the unit's metal1 contact strip through one via1. The gates of the active units share a metal1 bus on top, strapped to the metal2 track `G`. A dummy has its gate, source and drain in one metal1 piece that drops to the `B` track. The ring is a closed loop of tap diffusion, local interconnect and metal1 with contacts along every side, joined to the `B` track at both sides. For a PMOS array one n-well covers the row and the ring. All tracks cross the ring so that the cell can be wired from either side, and the ports are labelled on metal2 at the left edge in the order `DA DB ... G S B`.

The unit pitch is the diffusion width plus 400 nm, rounded up to 10 nm. For pfet_01v8 at 5/3 um it is 3980 nm, and the signed-off cell measures 505 um2. The contact strips keep the generator's width down to their track and widen to 320 nm only at the via, which lets the smallest units (0.42/0.15 um) fit.

Without `-guard` the cell has no tap at all, so its well or substrate must be tied by the block, and the cell alone fails the kit's tap rules (nwell.4, and LU.2 or LU.3 in Magic's full rules). Every array in a signed-off cell sits inside a ring.

### Signed-off cells

`dumal/cells.tcl` builds the cells that `signoff/dumal.toml` signs off, and `make ref` runs it. Each has a schematic in `dumal/schematic/` written apart from the layout.

| Cell | Call | Area (um2) |
|---|---|---|
| `mirror_pfet_01v8_w5_l3_r112_ABCCBA` | `-dev pfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -dummies 1 -guard nwell` | 505.4 |
| `mirror_nfet_01v8_w5_l3_r112_ABCCBA` | `-dev nfet_01v8 -w 5 -l 3 -ratio {1 1 2} -pattern ABCCBA -guard pwell` | 491.1 |
| `mirror_pfet_01v8_lvt_w2_l0p35_r11_ABBA` | `-dev pfet_01v8_lvt -w 2 -l 0.35 -ratio {1 1} -pattern ABBA -guard nwell` | 86.9 |
| `mirror_nfet_01v8_lvt_w0p42_l0p15_r12_ABBA` | `-dev nfet_01v8_lvt -w 0.42 -l 0.15 -ratio {1 2} -pattern ABBA -dummies 2 -guard pwell` | 86.2 |

The first is the user's call and the one the mirror bench measures. The other three cover the remaining flavours, the substrate ring and the smallest unit, and are checked by DRC, LVS and extraction only.

### Sign-off figures

The mirror bench (`benches/mirror.sp`) feeds A, diode-connected, from a 5 uA source and holds B and C at A's drain voltage through unity-gain sources. It prints the worst ratio error of B and C and the deviation of I(B)/I(A). The figures below are from `signoff run signoff/dumal.toml` on the extracted netlist with wire resistance (`parasitics = "rc"`).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| mirror_ratio at -40 C (%) | at most 1 | 0.0218 | 0.0217 | 0.0220 |
| mirror_ratio at 27 C (%) | at most 1 | 0.0190 | 0.0189 | 0.0191 |
| mirror_ratio at 125 C (%) | at most 1 | 0.0163 | 0.0162 | 0.0164 |
| mirror_match, sigma of 30 samples (%) | at most 2 (stretch) | 1.38 | | |

DRC (KLayout and Magic) and LVS are clean on all four cells. The two planted faults are caught: the drain tracks DA and DB shorted fail LVS, and a pitch of L + 200 nm fails the kit's poly.2 spacing.

We checked the mismatch figure against a Pelgrom estimate. The kit gives pfet_01v8 a threshold mismatch of 5.856 mV um, so one 5/3 um unit has 5.856/sqrt(15) = 1.51 mV. A and B each hold two units, so their difference also has 1.51 mV. At the bench current the operating point of A (`ngspice -b doc/primitives/mirror_gm.sp`, tt, 27 C) gives gm = 22.29 uS at 2.50 uA per unit, a gm/ID of 8.91 per volt, and so a sigma of 8.91 x 1.51 mV = 1.35 % for I(B)/I(A). The 30 samples of the sign-off run gave 1.38 %.
