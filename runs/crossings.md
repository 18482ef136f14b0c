# Block benches at the crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that no corner of the lock holds: slow and cold, fast and hot at the low supply, and typical transistors with the passives at each end. The corners are defined in signoff/crossings/howlatch_crossings.toml, and `make crossings` runs them. The runs below used `signoff sim signoff/crossings/howlatch_crossings.toml BENCH --corner ...` on the schematic of commit 1b8fbb1's parent tree, with the first cut's sense amplifier, on 2026-12-25. The bitcell, timer and amplifier runs were made before the data-line and bitline wire loads were taken from the drawn columns and before the pre_n and end-of-access changes in control; the control and column runs after them.

| Crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_1p08V_m40C | ss | 1.08 V | -40 C | wcs |
| ff_1p08V_105C | ff | 1.08 V | 105 C | bcs |
| tt_passives_wcs | tt | 1.20 V | 27 C | wcs |
| tt_passives_bcs | tt | 1.20 V | 27 C | bcs |

## Results

| Bench | Figure | ss_1p08V_m40C | ff_1p08V_105C | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|
| bitcell_block | read current (uA) | 34.4 | 53.1 | 63.1 | 63.1 |
| bitcell_block | read bump (mV), read flip, write | 148, no, ok | 171, no, ok | 167, no, ok | 167, no, ok |
| column_block | cell current (uA) | 31.3 | 49.1 | 58.7 | 59.0 |
| column_block | wlen to wordline (ps) | 178 | 103 | 105 | 103 |
| column_block | write (ps), bitline precharge (ps), data-line precharge (ps) | 399, 491, 1554 | 252, 297, 905 | 249, 350, 1123 | 233, 315, 965 |
| control_block | clk to wlen (ps) | 249 | 144 | 161 | 146 |
| control_block | end order, wlen reopen, col_en reopen | ok, 0, 0 | ok, 0, 0 | ok, 0, 0 | ok, 0, 0 |
| control_block | saeb to column release (ps) | 177 | 107 | 114 | 107 |
| sense_timer_block | sense_go to sae, fast and robust (ps) | 315, 503 | 201, 320 | 196, 315 | 194, 314 |
| sense_timer_block | skew from sae to saeb (ps), sae width (ps) | 666, 1603 | 496, 1154 | 462, 1086 | 462, 1087 |
| sense_amp_block | gain_first | 2.83 | 0.57 | 1.00 | 1.00 |
| sense_amp_block | decision_errors of 4 | 4 | 2 | 2 | 2 |

The control and column runs used the real sense timer in control_block. The sense timer and control stages stay in order at every crossing, and the robust section stays idle in the fast setting (its node moves by less than 0.4 mV).

## What missed

- The sense amplifier misses its gain and decision rows at every crossing, as it does at the corners of the lock. At ss_1p08V_m40C it resolves none of the four decisions within its cycle, the 10 mV ones included. This is the first cut's amplifier, whose first stage does not regenerate (runs/sense-amplifier-offset-attempts.md), and the case is listed in signoff/pending under crossings.
- The read bench, run once at ss_1p08V_m40C, stopped with "Transient op failed": ngspice found no operating point for the whole slice there. It is listed in signoff/pending under crossings. The offset fixture needed a 10 Gohm shunt on every node for the same reason at sf_1p08V_m40C (doc/failures.rst).
