# Core, DRC, LVS and extraction

This is the record of the checks on the drawn cell `core`, run on 2026-12-25 in the worktree of branch explore/draw, on the layout that `make layout` wrote from `layout/core.py` as committed with this record. The sense amplifier is the first cut's, as it stands in `cells/sense_amp.spice`.

## Checks

`layout/core_columns.toml` holds three cells: core_columns, the sense amplifier alone (`build/gds/sense_amp.gds`, with its own port labels) and core. It stays outside `signoff/`, so CI does not run it.

`signoff run layout/core_columns.toml --only drc,lvs -j 2` ended in SIGNOFF PARTIAL, with both checks passed for all three cells.

| Cell | DRC, the kit's KLayout deck | LVS, Magic and netgen | Area |
|---|---|---|---|
| core_columns | 0 errors | circuits match uniquely | 828.99 um2 (19.64 um by 42.22 um) |
| sense_amp | 0 errors | circuits match uniquely | 1044 um2 (24.16 um by 43.22 um) |
| core | 0 errors | circuits match uniquely, 128 devices and 57 nets on each side | 2088 um2 (24.16 um by 86.44 um) |

The core_columns cell is the same as before to the shape: an XOR of every layer against the GDS of the previous `layout/core.py` was empty.

`python3 layout/rules.py build/gds/core.gds core` printed 0 for LU.b and for each wide-line class, and `signoff sim signoff/howlatch.toml layout_rules` met the row layout_rules at all five corners with 0 violations.

## Extracted capacitance

`signoff extract layout/core_columns.toml core` wrote `build/extracted/core.spice`. The figures are the sums of every capacitor on each net, to the supplies, the substrate and other nets. Device capacitance is in the models and not included.

| Net | Wire capacitance | Partner | Wire capacitance | Difference | Between the two |
|---|---|---|---|---|---|
| dl | 26.90 fF | dlb | 27.10 fF | -0.20 fF | 4.46 fF |
| di | 23.83 fF | dib | 23.78 fF | +0.05 fF | 7.71 fF |
| sp | 9.07 fF | sn | 9.12 fF | -0.05 fF | 0.70 fF |
| tail | 7.34 fF | | | | |

The data lines carry 27 fF each from the mux, the write driver and the risers into the input pair, which agrees with the 21 fF and 6 fF that `core_wired` estimates for them. di and dib carry about 24 fF against the 1 fF that the schematic estimated, because each runs on five Metal2 tracks in the first stage's three rows and one in the second stage, and 7.7 fF of that lies between them. The bitlines extract as in `runs/core-columns-layout.md`, within 0.01 fF.

The first draw had di at 20.06 fF and dib at 18.05 fF. In each ABBA row the outer devices' nets ran on longer tracks, and the tracks had different neighbours. The di and dib tracks are now drawn to the same length in every row, and the order of the tracks in the three rows was taken from the 32 orders tried, which spread from -4.06 to +3.68 fF. sp and sn differed by 0.69 fF while saeb ran beside sp only, and saeb now runs between them.

## Schematic after the split

`core` in `cells/core.spice` now holds only core_columns and the sense amplifier, and LVS compares it with the drawn core. The estimated bitline and data-line loads moved unchanged to `core_wired`, which has the same ports and instance names, and which the slice (`cells/howlatch.spice`), the input network of the offset benches and sense_amp_block, and the hold bench now use. The five 1 fF loads on di, dib, tail, sp and sn inside `sense_amp` were dropped, since no wrapper can reach them and the extracted netlist carries their real values.

`signoff sim signoff/howlatch.toml sense_amp_block --corner` at the five corners, with `-j 2`, gave these figures against those of `runs/signoff-schematic.md`. Without the 1 fF loads the first cut resolves its 1 mV decisions at tt and ss, and the rows still miss.

| Corner | gain_first before | gain_first now | decision_errors before | decision_errors now |
|---|---|---|---|---|
| tt_1p20V_27C | 1.00 | 1.03 | 2 | 0 |
| ss_1p08V_105C | 1.24 | 1.28 | 2 | 0 |
| ff_1p32V_m40C | 0.83 | 0.84 | 2 | 2 |
| sf_1p08V_m40C | 1.88 | 1.95 | 4 | 4 |
| fs_1p32V_105C | 0.64 | 0.65 | 2 | 2 |

`signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C` ran the slice with `core_wired` without errors. It gave 0.919 pJ for the fast read and 0.936 pJ for the robust one, against 0.923 and 0.939 pJ in `runs/signoff-schematic.md`, with the sense amplifier's share down from 0.196 to 0.192 pJ, and a fast access of 1.27 ns.

`python3 -m pytest -q tests` passed 72 tests. The offset, checkerboard and hold benches were not run on this change.
