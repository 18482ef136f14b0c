# Sign-off run on the schematic

This is the record of the signoff run that the README's results name. `.ci/run` was run on 2026-12-25 in a clean clone of commit 001cb34, with `../shared` beside it and an empty HOME. It passed the project's tests, and `signoff run signoff/howlatch.toml` ended in SIGNOFF OPEN, with every failure on the pending list. No layout is drawn, so every figure comes from the schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma, extracted core, untrimmed | at most 7 | 15.475 | mV | fs_1p32V_105C, sigma of 50 samples | 7.8445 | 15.475 | missed on the schematic |
| Offset sigma, extracted core (stretch) | at most 4 | 15.475 | mV | fs_1p32V_105C, sigma of 50 samples | 7.8445 | 15.475 | missed on the schematic (stretch) |
| Offset sigma, mismatch in the second-stage pairs only | at most 1 | 7.8038 | mV | fs_1p32V_105C, sigma of 50 samples | 4.4357 | 7.8038 | missed on the schematic |
| Checkerboard and inverse, bit errors, fast setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors, robust setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write and read back, both settings, typical corner | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Clock to valid data, fast setting | at most 3 | 2.4476 | ns | ss_1p08V_105C | 2.4476 | 2.4476 | met on the schematic |
| Clock to valid data, robust setting | at most 6 | 2.6371 | ns | ss_1p08V_105C | 2.6371 | 2.6371 | met on the schematic |
| Bitline split at sense enable, fast setting | at least 50 | 196.86 | mV | sf_1p08V_m40C | 196.86 | 281.36 | met on the schematic |
| Bitline split at sense enable, robust setting | at least 100 | 325.15 | mV | sf_1p08V_m40C | 325.15 | 455.44 | met on the schematic |
| Energy per one-bit read, fast setting | at most 1 | 1.2088 | pJ | tt_1p20V_27C | 1.2088 | 1.2088 | missed on the schematic |
| Energy per one-bit read, robust setting | at most 1 | 1.2279 | pJ | tt_1p20V_27C | 1.2279 | 1.2279 | missed on the schematic |
| Robust-setting read at 1.0 V, bit errors (stretch) | at most 0 | 0 | bits | tt_1p20V_27C vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Offset sigma predicted by the model | at most 7 |  | mV |  |  |  | not measured (stretch) |
| Mean offset, a design limit on systematic offset | at least -3, at most 3 | 2.298 | mV | fs_1p32V_105C, mean of 50 samples | 1.2369 | 2.298 | met on the schematic |
| Wordline enable rising again after sae in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write driver and column select off, then wordline, then precharge | at least 1 | 1 |  | tt_1p20V_27C | 1 | 1 | met on the schematic |
| Split that the robust setting adds over the fast one | at least 50 | 124.28 | mV | ss_1p08V_105C | 124.28 | 177.45 | met on the schematic |

## Offset by corner

The offset benches print one offset a sample. The mean and sigma below were computed from the 50 printed values at each corner, and the CPU time is the median of the per-sample figure that the benches print.

| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | CPU a sample (s) |
|---|---|---|---|---|---|
| offset | tt_1p20V_27C | 50 | 1.38 | 10.33 | 27.6 |
| offset | ss_1p08V_105C | 50 | 1.58 | 9.65 | 29.0 |
| offset | ff_1p32V_m40C | 50 | 1.24 | 11.43 | 33.5 |
| offset | sf_1p08V_m40C | 50 | 1.90 | 7.84 | 31.6 |
| offset | fs_1p32V_105C | 50 | 2.30 | 15.48 | 28.1 |
| offset_second | tt_1p20V_27C | 50 | -0.24 | 4.53 | 19.2 |
| offset_second | ss_1p08V_105C | 50 | -0.04 | 5.17 | 20.3 |
| offset_second | ff_1p32V_m40C | 50 | -0.26 | 4.44 | 20.3 |
| offset_second | sf_1p08V_m40C | 50 | 1.24 | 6.97 | 23.0 |
| offset_second | fs_1p32V_105C | 50 | -0.97 | 7.80 | 16.4 |

The search took 15 trials a sample at the median and 26 at most in the offset bench, and 14 and 26 in offset_second.

Without mismatch, a separate `signoff sim signoff/howlatch.toml offset --corner tt_1p20V_27C --samples 0` gave 0.07 mV, so the schematic carries no systematic offset of note. It was run before the 10 Gohm shunt was added to the offset bench.

## Run time

| Item | Time |
|---|---|
| Whole `.ci/run` | 35.1 min wall, 255 min CPU |
| Specification checks | 2070 s |
| Planted fault | 33 s |
