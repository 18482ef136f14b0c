# Core columns, DRC, LVS and extraction

This is the record of the checks on the drawn cell `core_columns`, run on 2026-12-25 in the worktree of branch explore/layout, on the layout that `make layout` wrote from `layout/core.py` as committed with this record.

The configuration `layout/core_columns.toml` named here was later renamed `layout/drawn.toml`, and it now holds the sense amplifier and core as well.

## Checks

`signoff run layout/core_columns.toml --only drc,lvs -j 2` ended in SIGNOFF PARTIAL, with both checks passed.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck on one thread | 0 errors, including LU.b and NBL.a |
| LVS, Magic and netgen | circuits match uniquely, 79 drawn devices against 78 in the schematic after the two halves of the hold enable merge |
| Area | 828.99 um2 (19.64 um by 42.22 um) |

## Extracted capacitance

`signoff extract layout/core_columns.toml core_columns` wrote the flat netlist with Magic's wire capacitance. The figures below are the sums of every capacitor on each net, to supplies, substrate and other nets. Device capacitance is in the models and not included.

| Net | Wire capacitance |
|---|---|
| dl | 20.93 fF |
| dlb | 20.99 fF |
| bl0 | 3.58 fF |
| bl1 | 4.37 fF |
| bl2 | 4.30 fF |
| bl3 | 3.62 fF |
| blb0 | 3.73 fF |
| blb1 | 4.54 fF |
| blb2 | 4.47 fF |
| blb3 | 3.67 fF |

dl and dlb differ by 0.06 fF, and 3.42 fF of each is the coupling between them, which counts twice against a differential split. An earlier order of the mux tracks, with dl and dlb side by side, gave 22.03 and 21.94 fF with 6.14 fF between them. The drawn data lines carry about five times the 4 fF that `cells/core.spice` estimates for them across the columns, because they run the height of the mux and write driver rows as well. Their budget of 45 fF with the sense amplifier input must be checked again once the sense amplifier is placed. bl1, bl2, blb1 and blb2 are about 0.7 to 0.8 fF heavier than the outer columns, from the data-line risers that pass between them.

## Schematic after the split

The split of `core` into `core_columns` and the sense amplifier, with the wire loads moved out of the column mux into `core` and into `benches/column_block.sp`, left the figures unchanged. `python3 -m pytest -q tests` passed 38 tests. `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C -j 2` printed the same figures to every digit as on commit 7be5581 (split_fast_mv=281.38, access_fast_ns=1.2817, energy_fast_pj=0.8872, bitline_over_vdd_mv=45.867, errors=0). `signoff sim signoff/howlatch.toml column_block --corner tt_1p20V_27C` printed the same figures on both as well.
