# Block benches at the crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges that no corner of the lock holds: slow and cold, fast and hot at the low supply, and typical transistors with the passives at each end. The corners are defined in signoff/crossings/howlatch_crossings.toml, and `make crossings` runs them. The runs below used `signoff sim signoff/crossings/howlatch_crossings.toml BENCH --corner ...` on the schematic, with the first cut's sense amplifier, on 2026-12-25. The bitcell and timer runs were made on the tree of commit 7be5581, the column and amplifier runs on that of commit 9319df3, and the control and read runs on that of commit 981021c with the 10 Gohm shunt described below.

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
| control_block | clk to wlen (ps) | 249 | 144 | 161 | 145 |
| control_block | end order, wlen reopen, col_en reopen | ok, 0, 0 | ok, 0, 0 | ok, 0, 0 | ok, 0, 0 |
| control_block | saeb to column release (ps) | 215 | 128 | 135 | 129 |
| sense_timer_block | sense_go to sae, fast and robust (ps) | 315, 503 | 201, 320 | 196, 315 | 194, 314 |
| sense_timer_block | skew from sae to saeb (ps), sae width (ps) | 666, 1603 | 496, 1154 | 462, 1086 | 462, 1087 |
| sense_amp_block | gain_first | 2.83 | 0.57 | 1.00 | 1.00 |
| sense_amp_block | decision_errors of 4 | 4 | 2 | 2 | 2 |

The control and column runs used the real sense timer in control_block. The sense timer and control stages stay in order at every crossing, and the robust section stays idle in the fast setting (its node moves by less than 0.4 mV).

## What missed

- The sense amplifier misses its gain and decision rows at every crossing, as it does at the corners of the lock. At ss_1p08V_m40C it resolves none of the four decisions within its cycle, the 10 mV ones included. This is the first cut's amplifier, whose first stage does not regenerate (runs/sense-amplifier-offset-attempts.md), and the case is listed in signoff/pending under crossings.
- The read bench and control_block, run at ss_1p08V_m40C, first stopped with "Transient op failed". The nodes between the timer's long devices and their switches are held there only by leakage, and ngspice found no operating point. A 10 Gohm shunt on every node, as the offset fixture already had, was added to the read, checkerboard and control benches. With it the read at ss_1p08V_m40C gave no errors, a fast split of 171 mV, a fast access of 1.99 ns and a highest bitline 31 mV above vdd, and control_block kept its order with no reopened wordline or column select.

## The drawn core at four-column width

The crossings were run again on commit 14ebac5, with the extraction of its drawn core built by `make extracted`, by `signoff sim signoff/crossings/howlatch_crossings.toml BENCH --corner CROSSING` for each block bench at each crossing, one run folder a bench and crossing, and by the read and checkerboard at ss_1p08V_m40C. This is what `make crossings` runs, with the runs in parallel. sense_timer_block found no operating point at ss_1p08V_m40C and printed no figure. Its deck now shunts every node by 1e10 ohm, as the checkerboard's does, and the run at that crossing was repeated with that change and gave the figures below. Every other figure is from commit 14ebac5 as run.

| Bench and figure | ss_1p08V_m40C | ff_1p08V_105C | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|
| sense_amp_block gain_first | 284.2 | 50.9 | 91.8 | 83.0 |
| sense_amp_block decision_errors | 0 | 0 | 0 | 0 |
| sense_amp_block decision_ps | 2377 | 1785 | 1620 | 1630 |
| sense_timer_block sae_fast_ps | 522 | 403 | 369 | 368 |
| sense_timer_block skew_ps | 1337 | 1169 | 1023 | 1017 |
| sense_timer_block saeb_rise_before_sae_fall_ps | 111 | 74 | 72 | 74 |
| column_block split_mv_per_ns | 424 | 807 | 819 | 943 |
| column_block write_ps | 395 | 249 | 246 | 226 |
| column_block dataline_precharge_ps | 1978 | 1146 | 1417 | 1216 |
| bitcell_block read_bump_mv | 148 | 171 | 167 | 167 |
| bitcell_block read_flip, write_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| control_block end_order_ok | 1 | 1 | 1 | 1 |
| control_block wlen_reopen, col_en_reopen | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

The read at ss_1p08V_m40C had no errors in either setting, with clock to valid data 2.564 ns fast and 2.838 ns robust, splits of 79.7 and 162.3 mV at sae, robust_extra_split 82.6 mV and the highest bitline 24.0 mV above vdd. The checkerboard there had no errors and a gate_residue of 0.400 mV. Every own row that these benches feed holds at the crossings: the gain is at least 50.9 against 30, every decision reaches dout in its cycle, the gate residue is under 0.5 mV, the bitline under 50 mV and robust_extra_split over 50 mV. The findings of the review at ss_1p08V_m40C (1.70 mV of gate residue, two decisions missed, 61.3 mV of bitline, 49.65 mV of robust split) and at ff_1p08V_105C (gain 18.5, one decision missed) are gone.
