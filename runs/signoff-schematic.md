# Sign-off run on the schematic

This is the record of the signoff run that the README's results name. `.ci/run` was run on 2026-12-25 in a clean clone of commit 3715edf, with `../shared` beside it, an empty HOME and CI=true, under /usr/bin/time. It passed the project's 72 tests, built the drawn core columns, and `signoff run signoff/howlatch.toml` ended in SIGNOFF OPEN, with every failure on the pending list, and the script exited 0. No layout is extracted yet, so every figure comes from the schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma, extracted core, untrimmed | at most 7 | 18.549 | mV | sf_1p08V_m40C, sigma of 50 samples | 9.7942 | 18.549 | missed on the schematic |
| Offset sigma, extracted core (stretch) | at most 4 | 18.549 | mV | sf_1p08V_m40C, sigma of 50 samples | 9.7942 | 18.549 | missed on the schematic (stretch) |
| Offset sigma, mismatch in the second-stage pairs only | at most 1 | 16.529 | mV | sf_1p08V_m40C, sigma of 50 samples | 7.2427 | 16.529 | missed on the schematic |
| Checkerboard and inverse, bit errors, fast setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors, robust setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write and read back, both settings, typical corner | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Clock to valid data, fast setting | at most 3 | 2.0912 | ns | ss_1p08V_105C | 2.0912 | 2.0912 | met on the schematic |
| Clock to valid data, robust setting | at most 6 | 2.2831 | ns | ss_1p08V_105C | 2.2831 | 2.2831 | met on the schematic |
| Bitline split at sense enable, fast setting | at least 50 | 151.96 | mV | sf_1p08V_m40C | 151.96 | 220.71 | met on the schematic |
| Bitline split at sense enable, robust setting | at least 100 | 238.66 | mV | ss_1p08V_105C | 238.66 | 329.65 | met on the schematic |
| Energy per one-bit read, fast setting | at most 1 | 0.92344 | pJ | tt_1p20V_27C | 0.92344 | 0.92344 | met on the schematic |
| Energy per one-bit read, robust setting | at most 1 | 0.93917 | pJ | tt_1p20V_27C | 0.93917 | 0.93917 | met on the schematic |
| Robust-setting read at 1.0 V, bit errors (stretch) | at most 0 | 0 | bits | tt_1p20V_27C vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Offset sigma predicted by the model | at most 7 |  | mV |  |  |  | not measured (stretch) |
| Mean offset, a design limit on systematic offset | at least -3, at most 3 | -1.8264 | mV | fs_1p32V_105C, mean of 50 samples | -1.8264 | -0.41625 | met on the schematic |
| Width of the band in which the decision does not resolve, every sample | at most 0.5 | 6 | mV | sf_1p08V_m40C sample 11 | 0.366 | 6 | missed on the schematic |
| First-stage gain at saeb for 1 mV on the data lines, through the slice's input network | at least 30 | 0.63608 |  | fs_1p32V_105C | 0.63608 | 1.8773 | missed on the schematic |
| Decisions of +10, -10, +1 and -1 mV that miss dout within their own cycle | at most 0 | 4 | decisions | sf_1p08V_m40C | 2 | 4 | missed on the schematic |
| Highest bitline above vdd in the read | at most 50 | 45.134 | mV | ff_1p32V_m40C | 29.686 | 45.134 | met on the schematic |
| Wordline enable rising again after sae in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Column select rising again after saeb in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write driver and column select off, then wordline, then precharge | at least 1 | 1 |  | tt_1p20V_27C | 1 | 1 | met on the schematic |
| Split that the robust setting adds over the fast one | at least 50 | 75.286 | mV | ss_1p08V_105C | 75.286 | 109.81 | met on the schematic |
| LU.b and the spaces beside wide lines, measured by the project's own script on core_columns | at most 0 | 0 | violations | tt_1p20V_27C | 0 | 0 | met |

## Offset by corner

The offset benches print one offset a sample. The mean and sigma below were computed from the 50 printed values at each corner, and the window, trials and CPU time from the figures that the benches print with each sample.

| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | Window, median (mV) | Window, widest (mV) | Trials, median | CPU a sample, median (s) | CPU a sample, most (s) |
|---|---|---|---|---|---|---|---|---|---|
| offset | tt_1p20V_27C | 50 | -1.21 | 10.85 | 0.75 | 1.17 | 14 | 9.4 | 15.7 |
| offset | ss_1p08V_105C | 50 | -1.06 | 9.79 | 0.75 | 1.29 | 13 | 9.5 | 13.8 |
| offset | ff_1p32V_m40C | 50 | -1.27 | 12.03 | 0.58 | 0.75 | 15 | 10.1 | 13.7 |
| offset | sf_1p08V_m40C | 50 | -0.42 | 18.55 | 1.50 | 6.00 | 12 | 8.7 | 14.8 |
| offset | fs_1p32V_105C | 50 | -1.83 | 15.81 | 0.84 | 1.12 | 14 | 9.1 | 13.9 |
| offset_second | tt_1p20V_27C | 50 | 0.66 | 8.26 | 0.75 | 1.21 | 13 | 8.1 | 13.3 |
| offset_second | ss_1p08V_105C | 50 | 0.46 | 7.24 | 0.75 | 1.19 | 13 | 9.1 | 13.1 |
| offset_second | ff_1p32V_m40C | 50 | 0.88 | 8.84 | 0.56 | 0.86 | 14 | 11.0 | 19.0 |
| offset_second | sf_1p08V_m40C | 50 | -1.78 | 16.53 | 2.00 | 8.00 | 14 | 9.1 | 13.7 |
| offset_second | fs_1p32V_105C | 50 | 1.08 | 11.60 | 0.87 | 1.36 | 14 | 9.5 | 17.7 |

The offsets are larger than those of the previous release's run (10.3 mV at tt, 15.5 mV at fs_1p32V_105C), because the benches now present the slice's input network: the split is held on the line capacitance, the column select is released at saeb, and the write driver, precharge and mux carry their own mismatch. The first cut's first stage, with a gain of 0.6 to 1.9 at saeb in this network, leaves the decision to the second stage, which at sf_1p08V_m40C does not resolve within the pulse over a band of up to 6 mV.

## Sense amplifier block

| Corner | gain_first | decision_errors of 4 | Missed decisions |
|---|---|---|---|
| tt_1p20V_27C | 1.00 | 2 | +1 and -1 mV |
| ss_1p08V_105C | 1.24 | 2 | +1 and -1 mV |
| ff_1p32V_m40C | 0.83 | 2 | +1 and -1 mV |
| sf_1p08V_m40C | 1.88 | 4 | all four |
| fs_1p32V_105C | 0.64 | 2 | +1 and -1 mV |

## Run time

| Item | Time |
|---|---|
| Whole `.ci/run` | 18.3 min of wall time, 128 min of CPU (7599 s user and 69 s system) |
| Specification checks | 1027 s of wall time |
| Planted faults, robust_tap_tied_to_fast and read_stop_latch_open | 59 s of wall time, both caught |

An earlier run of the same checks on commit 30dd7df, whose circuits and benches are those of this commit, gave the same table, offsets and windows, in 19.5 min of wall time and 121 min of CPU. The CPU time counts only the processes of the run.
