# Sign-off run on the extracted core

This is the record of the signoff run that the README's results name. `.ci/run` was run on 2026-12-26 in a clean clone of commit 7cfe08a, with `../shared` beside it, an empty HOME and CI=true, under /usr/bin/time. It passed the project's 81 tests, drew the core and extracted it, `signoff run signoff/core.toml` ended in SIGNOFF PASS, and `signoff run signoff/howlatch.toml` ended in SIGNOFF OPEN, with every failure on the pending list. The script exited 0 after 21.4 minutes of wall time on 8 cores and 155.8 CPU-minutes.

Every bench of the slice simulated the extracted core, with the row decoder, array, control and sense timer as schematics. signoff's status column says "on the schematic" for a row whose bench holds any schematic block, so it reads that way for every row of the slice here, although the core in each is the extracted one.

## Drawn core

| Check of signoff/core.toml | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| Extraction | capacitance only |
| Offset without mismatch at tt_1p20V_27C | within 1 mV |
| Planted fault latch_gate_crossed | caught by LVS |

## Rows of the slice

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma, extracted core, untrimmed | at most 7 | 7.642 | mV | ff_1p32V_m40C, sigma of 50 samples | 5.8067 | 7.642 | missed on the schematic |
| Offset sigma, extracted core (stretch) | at most 4 | 7.642 | mV | ff_1p32V_m40C, sigma of 50 samples | 5.8067 | 7.642 | missed on the schematic (stretch) |
| Offset sigma, mismatch in the second-stage pairs only | at most 1 | 0.91544 | mV | fs_1p32V_105C, sigma of 50 samples | 0.65103 | 0.91544 | met on the schematic |
| Checkerboard and inverse, bit errors, fast setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors, robust setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write and read back, both settings, typical corner | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Clock to valid data, fast setting | at most 3 | 2.9791 | ns | ss_1p08V_105C | 2.9791 | 2.9791 | met on the schematic |
| Clock to valid data, robust setting | at most 6 | 3.1804 | ns | ss_1p08V_105C | 3.1804 | 3.1804 | met on the schematic |
| Bitline split at sense enable, fast setting | at least 50 | 100.76 | mV | sf_1p08V_m40C | 100.76 | 135.39 | met on the schematic |
| Bitline split at sense enable, robust setting | at least 100 | 156.94 | mV | sf_1p08V_m40C | 156.94 | 206.79 | met on the schematic |
| Energy per one-bit read, fast setting | at most 1 | 1.0816 | pJ | tt_1p20V_27C | 1.0816 | 1.0816 | missed on the schematic |
| Energy per one-bit read, robust setting | at most 1 | 1.0535 | pJ | tt_1p20V_27C | 1.0535 | 1.0535 | missed on the schematic |
| Robust-setting read at 1.0 V, bit errors (stretch) | at most 0 | 0 | bits | tt_1p20V_27C vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Offset sigma predicted by the model | at most 7 |  | mV |  |  |  | not measured (stretch) |
| Mean offset, a design limit on systematic offset | at least -3, at most 3 | -1.4969 | mV | fs_1p32V_105C, mean of 50 samples | -1.4969 | -0.28306 | met on the schematic |
| Width of the band in which the decision does not resolve, every sample | at most 0.5 | 0.3 | mV | sf_1p08V_m40C sample 44 | 0.045 | 0.3 | met on the schematic |
| First-stage gain at saeb for 1 mV on the data lines, through the slice's input network | at least 30 | 19.556 |  | ff_1p32V_m40C | 19.556 | 35.239 | missed on the schematic |
| Decisions of +10, -10, +1 and -1 mV that miss dout within their own cycle | at most 0 | 2 | decisions | sf_1p08V_m40C | 0 | 2 | missed on the schematic |
| Highest bitline above vdd in the read | at most 50 | 60.19 | mV | sf_1p08V_m40C | 41.205 | 60.19 | missed on the schematic |
| Wordline enable rising again after sae in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Column select rising again after saeb in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write driver and column select off, then wordline, then precharge | at least 1 | 1 |  | tt_1p20V_27C | 1 | 1 | met on the schematic |
| Split that the robust setting adds over the fast one | at least 50 | 51.757 | mV | ss_1p08V_105C | 51.757 | 71.401 | met on the schematic |
| Half the spread of the input gates' difference as pre_n rises, over the checkerboard's accesses | at most 0.5 | 0.37459 | mV | ss_1p08V_105C | 0.17258 | 0.37459 | met on the schematic |
| Input bias of the sense amplifier within 10 mV of its level, from the start of a 100 ns supply ramp | at most 1000 | 615.58 | ns | ss_1p08V_105C | 254.41 | 615.58 | met on the schematic |
| LU.b and the spaces beside wide lines, measured by the project's own script on the drawn core | at most 0 | 0 | violations | tt_1p20V_27C | 0 | 0 | met |

## Offset by corner

The offset benches print one offset a sample. The mean and sigma below were computed from the 50 printed values at each corner, and the window, trials and CPU time from the figures that the benches print with each sample.

| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | Window, median (mV) | Window, widest (mV) | Trials, median | CPU a sample, median (s) | CPU a sample, most (s) |
|---|---|---|---|---|---|---|---|---|---|
| offset | tt_1p20V_27C | 50 | -0.58 | 6.45 | 0.095 | 0.137 | 9 | 12.2 | 18.6 |
| offset | ss_1p08V_105C | 50 | -0.37 | 5.92 | 0.095 | 0.150 | 10 | 12.3 | 19.9 |
| offset | ff_1p32V_m40C | 50 | -1.24 | 7.64 | 0.090 | 0.145 | 9 | 11.0 | 15.4 |
| offset | sf_1p08V_m40C | 50 | -0.28 | 5.81 | 0.175 | 0.300 | 11 | 12.7 | 17.0 |
| offset | fs_1p32V_105C | 50 | -1.50 | 7.16 | 0.087 | 0.132 | 10 | 9.8 | 16.8 |
| offset_second | tt_1p20V_27C | 50 | 0.10 | 0.76 | 0.094 | 0.150 | 8 | 10.6 | 15.5 |
| offset_second | ss_1p08V_105C | 50 | 0.37 | 0.65 | 0.095 | 0.150 | 8 | 10.5 | 14.6 |
| offset_second | ff_1p32V_m40C | 50 | -0.67 | 0.91 | 0.078 | 0.100 | 8 | 11.6 | 16.2 |
| offset_second | sf_1p08V_m40C | 50 | 0.58 | 0.78 | 0.175 | 0.209 | 10 | 13.0 | 18.5 |
| offset_second | fs_1p32V_105C | 50 | -0.99 | 0.92 | 0.083 | 0.123 | 8 | 9.2 | 13.2 |

The offset benches took 48.6 and 44.9 CPU-minutes. In an earlier whole run of the same design (commit 7cc4359), before the offset search stepped out of the undecided band instead of bisecting a far bracket edge, they took 69.4 and 63.6 CPU-minutes at about 15 trials a sample, and the whole run took 194 CPU-minutes, over the budget of 180. Its offset sigma at ff_1p32V_m40C was 7.641 mV against 7.642 mV here, and it missed the same rows.
