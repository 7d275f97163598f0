# Return of the compensation capacitor and supply rejection

Sub-circuit B holds VGS9 across R2 with the loop M9, M8, M6 and M7, and C1 at the gate of M8 sets its dominant pole (the inversion-coefficient paper, Section 3 with Figure 3, and Section 4.B). The DUMAL architecture, section The reference, offers a PMOS gate capacitor to VDD as one way to enlarge C1. Case 3 of issue 7 says that a capacitor to VDD injects supply ripple at M8's gate, which M9 can only absorb by moving its VGS, and so the voltage on R2 follows VDD. We checked this on sub-circuit B alone with C1 returned to VDD and to VSS.

## Circuit

`sub_b.spice` holds the sub-circuit with the sky130A models at tt. M9, M8 and M6 carry about 150 nA each and M7, two units of M6's size, drives about 300 nA into R2.

| Device | Model | W/L (um) | Connection | Current |
|---|---|---|---|---|
| M9 | nfet_01v8 | 50/3 | gate on R2, drain on M8's gate | 150 nA |
| M8 | nfet_01v8 | 5/3 | drain on M6 | 149 nA |
| M6 | pfet_01v8 | 10/3 | diode from VDD | 149 nA |
| M7 | pfet_01v8 | 2 x 10/3 | mirror of M6 into R2 | 299 nA |
| R2 | ideal resistor | 1.37 Mohm | gate of M9 to VSS | 299 nA |
| M5 | ideal current source | | VDD to the drain of M9 | 150 nA |
| C1 | ideal capacitor | 5 or 20 pF | gate of M8 to VDD or to VSS | |

At the operating point VGS9 is 0.410 V, the gate of M8 sits at 0.506 V and gm9 is 3.75 uS (tt, 27 C, 1.8 V).

## Results

Both decks run at tt, 27 C and 1.8 V with one ngspice thread, and each takes about 5 s here. `$PDK_ROOT` must be set.

```
cd doc/review
ngspice -b loop_cap_psr.sp
ngspice -b loop_cap_pm.sp
```

`loop_cap_psr.sp` puts 1 V of AC on VDD and reads the ripple across R2 and in I6 at 10 kHz. I6 is the current that M10 copies into R3. The last column estimates the supply rejection of VREF from this path alone, for a VREF of 0.5 V of which half comes from the copy of I6, as in the budget of the plan. So the VREF ripple is 0.25 V times the relative ripple of I6.

| C1 return | C1 | Ripple on R2 (mV/V) | Relative to VGS9 (%/V) | Ripple of I6 (%/V) | PSR of VREF, this path (dB) |
|---|---|---|---|---|---|
| VDD | 5 pF | 84.2 | 20.5 | 20.6 | 25.8 |
| VDD | 20 pF | 337 | 82.2 | 82.7 | 13.7 |
| VSS | 5 pF | 0.50 | 0.12 | 1.04 | 51.7 |
| VSS | 20 pF | 1.90 | 0.46 | 1.10 | 51.2 |

`loop_cap_pm.sp` opens the loop at the gate of M8, closed for DC by a 1e12 H inductor and driven in AC through 1 F, with C1 kept on the M9 side. For the loop both rails are AC ground, so the return of C1 does not change these figures.

| C1 | Loop gain at 1 Hz (dB) | Loop gain at 10 kHz (dB) | Crossover (kHz) | Phase margin (degrees) |
|---|---|---|---|---|
| 5 pF | 64.0 | 40.8 | 442 | -2.3 |
| 20 pF | 64.0 | 28.9 | 197 | 33.4 |

## What this shows

The case holds. With C1 returned to VDD, the ripple on R2 is what M9 needs to sink the capacitor current, 2 pi f C1 / gm9, which is 83.7 mV/V at 5 pF and 335 mV/V at 20 pF against 84.2 and 337 mV/V simulated. From this path alone a 0.5 V VREF would reach about 26 dB with 5 pF and 14 dB with 20 pF, both short of the 30 dB of the psr row, and a larger capacitor makes it worse. The issue's figures (0.29 V/V, about 15 and 27 dB) assumed 4.3 uS for gm9. This M9 has 3.75 uS, so the numbers here are somewhat worse.

Returned to VSS, the ripple on R2 drops by a factor of about 170 at 5 pF and 180 at 20 pF, and the estimate is about 51 dB. What is left in I6 (1.04 %/V) then equals gds/ID of M7 at its operating point (1.035 %/V, printed by the same run), because the drain of M7 moves with VDD while M6's does not. The capacitor no longer matters there.

The loop figures show that moving C1 to VSS costs no phase margin. They also show that 20 pF alone stays below 45 degrees, so the compensation itself (finding R1 of the design review of the architecture) is still to be designed. The 5 pF figure is close to the -8 degrees that the design review found at tt.

## Limits of the study

Only tt at 27 C and 1.8 V was run. With 5 pF this loop has no phase margin and would oscillate, so the 5 pF rows are the small-signal transfer at that operating point, which is still a fair comparison of the two returns. R2, M5 and C1 are ideal. A real M5 adds its own drain-conductance path to the gate of M8, and sub-circuit A, M10, M11 and R3 are left out, so the dB column is an estimate for one path and not a figure for the block. The VSS figures need a capacitor that keeps its value with about 0.5 V across it. An NMOS gate capacitor at that voltage sits near its threshold and would lose much of its capacitance.
