# Core, DRC, LVS and extraction

This is the record of the checks on the drawn cell `core`, run on 2026-12-25 in the worktree of branch explore/redraw, on the layout that `make layout` wrote from `layout/core.py` as committed with this record. The sense amplifier is the capacitive level shift of `cells/sense_amp.spice` as of commit 43027cd on main, with the gate equalizers and the bias that runs only in the precharge. core_columns is unchanged from the first cut.

## Floor plan

The sense amplifier sits 1 um below the columns on the same axis (x = 6.3 um). The two 12 um by 12 um coupling capacitors lie over the level shift rows, one on each side of the axis, and the 8 um by 8 um bias capacitor lies over the right end of the input pair. The bias capacitor is the one part that is not mirrored.

| Section | x in core (um) | y in core (um) |
|---|---|---|
| core | -7.30 to 19.90 | -113.14 to 0.30 |
| core_columns | -4.49 to 15.15 | -41.92 to 0.30 |
| sense_amp | -7.30 to 19.90 | -113.14 to -42.50 |
| coupling capacitors, Metal5 plates (couplep, couplen) | -7.30 to 5.90, 6.70 to 19.90 | -57.43 to -44.23 |
| bias capacitor, Metal5 plate | 9.26 to 18.46 | -69.14 to -59.94 |
| shift_p: data-line equalizer, PMOS gate equalizer halves, PMOS clamps, reset pull-up, bias feed | 1.90 to 14.63 | -51.70 to -47.08 |
| shift_n: NMOS gate equalizer halves, NMOS clamps, reset pull-down, bias switch and diode | 3.44 to 15.55 | -59.04 to -56.68 |
| input: input pair ABBA with dummies | 1.41 to 11.19 | -67.01 to -64.15 |
| latch_n: NMOS latch ABBA with dummies, tail halves | -0.12 to 12.72 | -73.48 to -72.12 |
| latch_p: PMOS latch ABBA with dummies, di and dib precharge | 0.17 to 12.43 | -81.08 to -78.46 |
| second_n, second_p | 3.31 to 9.29, 3.62 to 8.98 | -87.79 to -85.43, -94.76 to -92.14 |
| output_p, output_n | 1.90 to 10.71, 2.21 to 10.39 | -102.23 to -99.61, -109.83 to -108.47 |

The x and y figures of the rows are those of their devices, without tracks and taps. The 8u PMOS and 2u NMOS gate equalizers are drawn as halves mirrored about the axis, each half between gatep and gaten, and the taps sit 10.8 um from the axis to leave room for the bias switch and diode. Each row has its source and drain tracks above it and its gate tracks below it, on Metal2 at a 0.63 um pitch in the sense amplifier, with Metal3 risers across the rows. The top plates (TopMetal1) reach the gate risers through a TopVia1 island on Metal5 beside the bottom plate, and the bottom plates take inp, inn and vss through Via3 and Via4. pre_n comes down the axis from the write driver's pre_n track.

## Checks

`layout/drawn.toml` holds three cells: core_columns, the sense amplifier alone (`build/gds/sense_amp.gds`, with its own port labels) and core. It stays outside `signoff/`, so CI does not run it.

`signoff run layout/drawn.toml --only drc,lvs -j 2` ended in SIGNOFF PARTIAL, with both checks passed for all three cells.

| Cell | DRC, the kit's KLayout deck | LVS, Magic and netgen | Area |
|---|---|---|---|
| core_columns | 0 errors | circuits match uniquely | 828.99 um2 |
| sense_amp | 0 errors | circuits match uniquely | 1921.4 um2 |
| core | 0 errors | circuits match uniquely | 3085.6 um2 (27.20 um by 113.44 um) |

The three capacitors are extracted as cap_cmim with w and l of 12u, 12u and 8u, top plate first. `python3 layout/rules.py build/gds/core.gds core` printed 0 for LU.b and for each wide-line class.

`signoff run signoff/core.toml -j 2` ended in SIGNOFF PASS: DRC, LVS (123 devices and 20 ports), pex (305.8 fF of wiring), the offset without mismatch, 0.70 mV at tt_1p20V_27C, and the planted fault below.

## Extracted capacitance

`make extracted` wrote `build/extracted/core.spice` and, through `layout/groups.py`, `build/extracted/core_groups.spice` (126 transistors grouped, 6 dummies). The figures are the sums of every capacitor on each net, to the supplies, the substrate and other nets. Device capacitance is in the models and not included.

| Net | Wire capacitance | Partner | Wire capacitance | Difference | Between the two |
|---|---|---|---|---|---|
| dl | 29.64 fF | dlb | 29.34 fF | +0.30 fF | 4.88 fF |
| di | 11.88 fF | dib | 12.27 fF | -0.38 fF | 4.18 fF |
| gatep | 15.44 fF | gaten | 15.66 fF | -0.22 fF | 4.29 fF |
| sp | 6.99 fF | sn | 7.05 fF | -0.05 fF | 0.50 fF |
| bias | 19.26 fF | | | | |
| tail | 8.11 fF | | | | |

di and dib carry 12 fF each against 24 fF in the first cut, but not the few femtofarads aimed at. The rest is spread over the three first-stage rows: the Metal1 stubs from the drains and gates to their tracks, the tracks themselves, and the 25 um riser down to the second stage's reset gates. The gates carry 15 fF each, of which 4.3 fF lies between them, since the gate equalizers put a gatep and a gaten track across the axis in both level-shift rows. Before the equalizers they carried 9.6 fF and 10.6 fF.

The offset without mismatch depends on how di and dib couple to the nets that switch, and much less on their totals. Measured on extracted netlists with single groups of capacitors removed or made equal on both sides, the first draw's 8.6 mV came mostly from the di and dib couplings, and about 3 mV of it from 0.37 fF more from tail to dib than to di. In each single-finger ABBA row the B drain faced the A device's source. The A devices were turned so that the two drains face each other, which brought the tail difference to 0.04 fF. Of two orders of the latch_p tracks, both with di and dib within 0.5 fF of each other, one gave -0.20 mV and the other 1.59 mV before the gate equalizers, and the first was kept. With the equalizers the offset is 0.70 mV.

## Simulations on the extracted core

The deck benches named the amplifier's nets as on the schematic (xsa.q, xsa.di), which do not exist in the flat extracted core, so the read could not start. They now use the extracted names (xsa_q, xsa_di), as do the gate residue of the checkerboard and bias_startup, and `howlatch/stimulus.py` writes its includes with them. A run with `--schematic` needs the old names.

| Command | Figures |
|---|---|
| `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C -j 2` | energy_fast_pj 1.107 (amplifier 0.253), energy_robust_pj 1.091 (amplifier 0.243), errors 0, access 1.870 ns fast and 1.993 ns robust |
| `signoff sim signoff/howlatch.toml sense_amp_block --corner tt_1p20V_27C -j 2` | gain_first -51.2, decision_errors 0 |
| `signoff run signoff/core.toml -j 2` | SIGNOFF PASS, offset without mismatch 0.70 mV |

The read misses both energy rows of 1.0 pJ. sense_amp_block made all four decisions, but gain_first was negative, and the split that it measures at sae came out as -10.07 mV and +7.84 mV for the two 10 mV cases. The same bench on the schematic (`--schematic`, with the old net names) gave gain_first 50.6 and a split of -9.75 mV and +9.75 mV. The split at sae carries the drawn core's own offset and an unequal sae kick of about 1 mV, which the bench then divided by. It now takes the gain between the +1 and -1 mV cycles, which gave 31.5 on this draw.

Before the gate equalizers were taken from main, the same draw without them read 1.083 pJ fast and 1.075 pJ robust, with gain_first 16.4 and no decision errors, and the read on the schematic core of that time gave 0.932 pJ fast and 0.955 pJ robust.

The wire capacitance that costs the energy was found by removing the capacitors of one group of nets from the extracted netlist and running the read again. This was done on an earlier draw, without the gate equalizers, which read 1.086 pJ fast and 1.077 pJ robust, with di and dib at 14.7 fF and 14.5 fF.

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

No single wire holds the excess. Even with no wire capacitance inside the amplifier the read stays at 1.0 pJ, so the columns' address lines and pre_n, and the second stage and output latch, would have to shrink as well. pre_n was moved from the left edge to the axis (25.4 fF to 19.8 fF, now 21.8 fF with the bias feed on it), and di and dib came down from 14.7 fF to 12 fF.

## Planted fault

`tests/faults/latch_gate_crossed.patch` ties the gate of the NMOS latch device on di to its own drain. `signoff run signoff/core.toml --only lvs,faults -j 2` caught it in LVS of core and took 5.0 s in all, 4 s of it for the fault.

## Not run

The read and sense_amp_block at the other corners, the offset benches with mismatch, the checkerboard and its gate residue, bias_startup, read_slow and hold were not run on this draw, nor `signoff run signoff/howlatch.toml`, nor the read on the schematic of main. `python3 -m pytest -q tests` passed 81 tests.

## Later changes to the drawing

After this record the NMOS gate equalizer was widened from 2u to 8u, as wide as the PMOS, so that their channel charge cancels on the floating data lines, and the reset inverter from 0.5u and 1u to 1u and 2u. `signoff run layout/drawn.toml --only drc,lvs -j 3` then found no DRC error and matched all three cells, and `signoff run signoff/core.toml -j 2` ended in SIGNOFF PASS with the offset row and the planted fault. The cell grew to 27.20 um by 115.44 um (3140 um2), and the README gives the extracted wire capacitance of that draw.

