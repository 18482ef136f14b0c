# Core columns, DRC, LVS and extraction

This is the record of the checks on the drawn cell `core_columns`, run on 2026-12-25 in the worktree of branch explore/layout, on the layout that `make layout` wrote from `layout/core.py` as committed with this record.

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
| dl | 22.03 fF |
| dlb | 21.94 fF |
| bl0 | 3.61 fF |
| bl1 | 4.32 fF |
| bl2 | 4.29 fF |
| bl3 | 3.64 fF |
| blb0 | 3.56 fF |
| blb1 | 4.24 fF |
| blb2 | 4.21 fF |
| blb3 | 3.50 fF |

dl and dlb differ by 0.09 fF, and 6.14 fF of each is the coupling between them. The drawn data lines carry more than twice the 4 fF that `cells/core.spice` estimates for them across the columns, because they run the height of the mux and write driver rows as well. Their budget of 45 fF with the sense amplifier input must be checked again once the sense amplifier is placed. bl1, bl2, blb1 and blb2 are about 0.7 fF heavier than the outer columns, from the data-line risers that pass between them.

## Schematic after the split

The split of `core` into `core_columns` and the sense amplifier, with the wire loads moved out of the column mux into `core` and into `benches/column_block.sp`, left the figures unchanged. `python3 -m pytest -q tests` passed 38 tests. `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C -j 2` printed the same figures to every digit as on commit 7be5581 (split_fast_mv=281.38, access_fast_ns=1.2817, energy_fast_pj=0.8872, bitline_over_vdd_mv=45.867, errors=0). `signoff sim signoff/howlatch.toml column_block --corner tt_1p20V_27C` printed the same figures on both as well.
