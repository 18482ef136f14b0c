# Core, DRC, LVS and extraction

This is the record of the checks on the drawn cell `core`, run on 2026-12-25 in the worktree of branch explore/redraw, on the layout that `make layout` wrote from `layout/core.py` as committed with this record. The sense amplifier is the capacitive level shift of `cells/sense_amp.spice`, and core_columns is unchanged from the first cut.

## Floor plan

The sense amplifier sits 1 um below the columns on the same axis (x = 6.3 um). The two 12 um by 12 um coupling capacitors lie over the level shift rows, one on each side of the axis, and the 8 um by 8 um bias capacitor lies over the right end of the input pair and the NMOS latch. The bias capacitor is the one part that is not mirrored.

| Section | x in core (um) | y in core (um) |
|---|---|---|
| core | -7.30 to 19.90 | -109.88 to 0.30 |
| core_columns | -4.49 to 15.15 | -41.92 to 0.30 |
| sense_amp | -7.30 to 19.90 | -109.88 to -42.50 |
| coupling capacitors, Metal5 plates (couplep, couplen) | -7.30 to 5.90, 6.70 to 19.90 | -57.43 to -44.23 |
| bias capacitor, Metal5 plate | 9.26 to 18.46 | -69.14 to -59.94 |
| shift_p: equalizer, PMOS clamps, reset pull-up, bias feed | 3.12 to 13.41 | -49.07 to -46.45 |
| shift_n: NMOS clamps, reset pull-down, bias diode | 4.67 to 13.10 | -55.78 to -53.42 |
| input: input pair ABBA with dummies | 1.41 to 11.19 | -63.75 to -60.89 |
| latch_n: NMOS latch ABBA with dummies, tail halves | -0.12 to 12.72 | -70.22 to -68.86 |
| latch_p: PMOS latch ABBA with dummies, di and dib precharge | 0.17 to 12.43 | -77.82 to -75.20 |
| second_n, second_p | 3.31 to 9.29, 3.62 to 8.98 | -84.53 to -82.17, -91.50 to -88.88 |
| output_p, output_n | 1.90 to 10.71, 2.21 to 10.39 | -98.97 to -96.35, -106.57 to -105.21 |

The x and y figures of the rows are those of their devices, without tracks and taps. Each row has its source and drain tracks above it and its gate tracks below it, on Metal2 at a 0.63 um pitch in the sense amplifier, with Metal3 risers across the rows. The top plates (TopMetal1) reach the gate risers through a TopVia1 island on Metal5 beside the bottom plate, and the bottom plates take inp, inn and vss through Via3 and Via4. pre_n comes down the axis from the write driver's pre_n track.

## Checks

`layout/drawn.toml` holds three cells: core_columns, the sense amplifier alone (`build/gds/sense_amp.gds`, with its own port labels) and core. It stays outside `signoff/`, so CI does not run it.

`signoff run layout/drawn.toml --only drc,lvs -j 2` ended in SIGNOFF PARTIAL, with both checks passed for all three cells.

| Cell | DRC, the kit's KLayout deck | LVS, Magic and netgen | Area |
|---|---|---|---|
| core_columns | 0 errors | circuits match uniquely | 828.99 um2 |
| sense_amp | 0 errors | circuits match uniquely, 50 devices and 24 nets on each side | 1832.7 um2 |
| core | 0 errors | circuits match uniquely | 2996.9 um2 (27.20 um by 110.18 um) |

The three capacitors are extracted as cap_cmim with w and l of 12u, 12u and 8u, top plate first. `python3 layout/rules.py build/gds/core.gds core` printed 0 for LU.b and for each wide-line class.

`signoff run signoff/core.toml -j 2` ended in SIGNOFF PASS: DRC, LVS (120 devices and 20 ports), pex (293 fF of wiring) and the offset without mismatch, -0.20 mV at tt_1p20V_27C, and the planted fault below.

## Extracted capacitance

`make extracted` wrote `build/extracted/core.spice` and, through `layout/groups.py`, `build/extracted/core_groups.spice` (126 transistors grouped, 6 dummies). The figures are the sums of every capacitor on each net, to the supplies, the substrate and other nets. Device capacitance is in the models and not included.

| Net | Wire capacitance | Partner | Wire capacitance | Difference | Between the two |
|---|---|---|---|---|---|
| dl | 29.10 fF | dlb | 28.77 fF | +0.33 fF | 4.63 fF |
| di | 11.90 fF | dib | 12.34 fF | -0.44 fF | 4.18 fF |
| gatep | 9.56 fF | gaten | 10.62 fF | -1.06 fF | 1.46 fF |
| sp | 6.93 fF | sn | 7.05 fF | -0.12 fF | 0.50 fF |
| bias | 17.07 fF | | | | |
| tail | 8.16 fF | | | | |

di and dib carry 12 fF each against 24 fF in the first cut, but not the few femtofarads aimed at. The rest is spread over the three first-stage rows: the Metal1 stubs from the drains and gates to their tracks, the tracks themselves, and the 25 um riser down to the second stage's reset gates. gaten has 0.6 fF more to vss and 0.4 fF more to bias than gatep, from the bias capacitor and its feed on the right.

The offset without mismatch depends on how di and dib couple to the nets that switch, and much less on their totals. Measured on extracted netlists with single groups of capacitors removed or made equal on both sides, the first draw's 8.6 mV came mostly from the di and dib couplings, and about 3 mV of it from 0.37 fF more from tail to dib than to di. In each single-finger ABBA row the B drain faced the A device's source. The A devices were turned so that the two drains face each other, which brought the tail difference to 0.04 fF. Of two orders of the latch_p tracks, both with di and dib within 0.5 fF of each other, one gave -0.20 mV and the other 1.59 mV, and the first was kept.

## Simulations on the extracted core

The deck benches named the amplifier's nets as on the schematic (xsa.q, xsa.di), which do not exist in the flat extracted core, so the read could not start. They now use the extracted names (xsa_q, xsa_di), and `howlatch/stimulus.py` writes its includes with them. A run with `--schematic` needs the old names.

| Command | Figures |
|---|---|
| `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C -j 2` | energy_fast_pj 1.083 (amplifier 0.250), energy_robust_pj 1.075 (amplifier 0.248), errors 0, access 1.868 ns fast and 1.992 ns robust |
| `signoff sim signoff/howlatch.toml sense_amp_block --corner tt_1p20V_27C -j 2` | gain_first 16.4, decision_errors 0 |
| `signoff run signoff/core.toml -j 2` | SIGNOFF PASS, offset without mismatch -0.20 mV |

The read misses both energy rows of 1.0 pJ, and sense_amp_block misses the gain row of 30, which the schematic meets with 46.4. The same read on the schematic core (`--schematic`, with the old bench names) gave 0.932 pJ fast and 0.955 pJ robust.

The wire capacitance that costs the energy was found by removing the capacitors of one group of nets from the extracted netlist and running the read again. This was done on the draw before the last changes, which read 1.086 pJ fast and 1.077 pJ robust, with di and dib at 14.7 fF and 14.5 fF.

| Nets without wire capacitance | energy_fast_pj | energy_robust_pj |
|---|---|---|
| none | 1.086 | 1.077 |
| every net inside the amplifier | 1.006 | 1.001 |
| di, dib | 1.057 | 1.046 |
| sp, sn | 1.064 | 1.054 |
| sp_n, sn_n, q, qb, top, mid_q, mid_qb | 1.063 | 1.054 |
| gatep, gaten, bias, reset, tail | 1.064 | 1.058 |
| col0, col1, their complements, col_en | 1.027 | 1.058 |
| the select lines of the mux | 1.065 | 1.059 |
| pre_n | 1.053 | 1.047 |
| sae, saeb | 1.067 | 1.055 |
| dl, dlb | 1.071 | 1.063 |
| the bitlines | 1.069 | 1.057 |

No single wire holds the excess. Even with no wire capacitance inside the amplifier the read stays at 1.0 pJ, so the columns' address lines and pre_n, and the second stage and output latch, would have to shrink as well. pre_n was moved from the left edge to the axis in this draw (25.4 fF to 19.8 fF), and di and dib came down from 14.7 fF to 12 fF.

## Planted fault

`tests/faults/latch_gate_crossed.patch` ties the gate of the NMOS latch device on di to its own drain. `signoff run signoff/core.toml --only lvs,faults -j 2` caught it in LVS of core and took 6.8 s in all, 5 s of it for the fault.

## Not run

The read and sense_amp_block at the other corners, the offset benches with mismatch, the checkerboard, read_slow and hold were not run on this draw, nor `signoff run signoff/howlatch.toml`. `python3 -m pytest -q tests` passed 81 tests.
