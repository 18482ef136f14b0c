# Access time against supply

The read bench was run on commit 0000000.

| Corner | vdd (V) | access_fast_ns | access_robust_ns | errors_fast | errors_robust | split_fast_mv | split_robust_mv |
|---|---|---|---|---|---|---|---|
| ss_1p08V_105C | 1.0 | none | 3.795 | 2 | 0 | 40.1 | 149.1 |
| ss_1p08V_105C | 1.08 | 2.979 | 3.180 | 0 | 0 | 109.9 | 161.6 |
| tt_1p20V_27C | 1.0 | 2.659 | 2.858 | 0 | 0 | 110.5 | 159.5 |
| tt_1p20V_27C | 1.2 | 1.802 | 1.935 | 0 | 0 | 127.9 | 188.1 |

The fast read at 1.0 V at ss_1p08V_105C returned wrong data twice.
