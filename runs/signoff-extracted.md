# Sign-off run on the extracted core

This is the record of the signoff run that the README's results and the datasheet name. `.ci/run` was run on 2026-12-27 in a clean clone of commit 477778c, with `../shared` beside it, an empty HOME and CI=true, under /usr/bin/time. It passed the project's 165 tests, drew the core and extracted it, made the model's block figures with `make model`, `signoff run signoff/core.toml` ended in SIGNOFF PASS, and `signoff run signoff/howlatch.toml` ended in SIGNOFF OPEN, with every failure on the pending list. The script exited 0 after 39.0 minutes of wall time on 8 cores and 252.3 CPU-minutes (15000.9 s of user and 135.5 s of system time).

Every bench of the slice simulated the extracted core, with the row decoder, array, control and sense timer as schematics. signoff's status column says "on the schematic" for a row whose bench holds any schematic block, so it reads that way for every row of the slice here, although the core in each is the extracted one. The noise bench, which `make model` runs, simulates the schematic of the sense amplifier.

The run before it, of commit ccce1cf with the same circuits, ended in SIGNOFF FAIL because the checkerboard at ff_1p32V_m40C printed no figure (`doc/failures.rst`, Checkerboard stopped at ff_1p32V_m40C). Commit 477778c bounds the checkerboard's time step at 50 ps and changes nothing else that a bench simulates.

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
| Offset sigma, extracted core, untrimmed | at most 7 | 4.2722 | mV | fs_1p32V_105C, sigma of 50 samples | 4.0839 | 4.2722 | met on the schematic |
| Offset sigma, extracted core (stretch) | at most 4 | 4.2722 | mV | fs_1p32V_105C, sigma of 50 samples | 4.0839 | 4.2722 | missed on the schematic (stretch) |
| Offset sigma, mismatch in the second-stage pairs only | at most 1 | 0.41003 | mV | fs_1p32V_105C, sigma of 50 samples | 0.23733 | 0.41003 | met on the schematic |
| Checkerboard and inverse, bit errors, fast setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors, robust setting | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write and read back, both settings, typical corner | at most 0 | 0 | bits | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Clock to valid data, fast setting | at most 3 | 2.7632 | ns | ss_1p08V_105C | 2.7632 | 2.7632 | met on the schematic |
| Clock to valid data, robust setting | at most 6 | 3.0867 | ns | ss_1p08V_105C | 3.0867 | 3.0867 | met on the schematic |
| Bitline split at sense enable, fast setting | at least 50 | 82.894 | mV | sf_1p08V_m40C | 82.894 | 162.52 | met on the schematic |
| Bitline split at sense enable, robust setting | at least 100 | 157.41 | mV | sf_1p08V_m40C | 157.41 | 268.88 | met on the schematic |
| Energy per one-bit read, fast setting | at most 1 | 0.97986 | pJ | tt_1p20V_27C | 0.97986 | 0.97986 | met on the schematic |
| Energy per one-bit read, robust setting | at most 1 | 0.97799 | pJ | tt_1p20V_27C | 0.97799 | 0.97799 | met on the schematic |
| Robust-setting read at 1.0 V, bit errors (stretch) | at most 0 | 0 | bits | tt_1p20V_27C vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Offset sigma predicted by the model | at most 7 | 4.291 | mV | fs_1p32V_105C, sigma of 50 samples | 4.0631 | 4.291 | met on the schematic (stretch) |
| Mean offset, a design limit on systematic offset | at least -3, at most 3 | 0.4191 | mV | sf_1p08V_m40C, mean of 50 samples | -0.13856 | 0.4191 | met on the schematic |
| Width of the band in which the decision does not resolve, every sample | at most 0.5 | 0.35 | mV | tt_1p20V_27C sample 3 | 0.0937 | 0.35 | met on the schematic |
| Share of the offset sigma from the input pair and its level shift, from the model | at most 3.5 | 3.6711 | mV | fs_1p32V_105C sample 1 | 3.4978 | 3.6711 | missed on the schematic |
| First-stage gain at saeb for 1 mV on the data lines, through the slice's input network | at least 30 | 53.117 |  | ff_1p32V_m40C | 53.117 | 178.89 | met on the schematic |
| Decisions of +10, -10, +1 and -1 mV that miss dout within their own cycle | at most 0 | 0 | decisions | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Highest bitline above vdd in the read | at most 50 | 27.954 | mV | ff_1p32V_m40C | 22.487 | 27.954 | met on the schematic |
| Wordline enable rising again after sae in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Column select rising again after saeb in a read, including a 2 us high phase | at most 0 | 0 | edges | tt_1p20V_27C | 0 | 0 | met on the schematic |
| Write driver and column select off, then wordline, then precharge | at least 1 | 1 |  | tt_1p20V_27C | 1 | 1 | met on the schematic |
| Split that the robust setting adds over the fast one | at least 50 | 74.512 | mV | sf_1p08V_m40C | 74.512 | 106.36 | met on the schematic |
| Half the spread of the input gates' difference as pre_n rises, over the checkerboard's accesses | at most 0.5 | 0.66781 | mV | ss_1p08V_105C | 0.12845 | 0.66781 | missed on the schematic |
| Input bias of the sense amplifier within 10 mV of its level, from the start of a 100 ns supply ramp | at most 1000 | 613.22 | ns | ss_1p08V_105C | 251.49 | 613.22 | met on the schematic |
| LU.b and the spaces beside wide lines, measured by the project's own script on the drawn core | at most 0 | 0 | violations | tt_1p20V_27C | 0 | 0 | met |

The two rows missed, offset_share_input and gate_residue, stand in the pending list. The goal model_agreement, the model's offset sigma over the extracted one less 1, taken on the worst corner of each, was 0.0044 against 0.25. The three planted faults, robust_tap_tied_to_fast, read_stop_latch_open and saeb_early_tap, were caught.

## Offset by corner

The offset benches print one offset a sample. The mean and sigma below were computed from the 50 printed values at each corner, and the window, trials and CPU time from the figures that the benches print with each sample.

| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | Window, median (mV) | Window, widest (mV) | Trials, median | CPU a sample, median (s) | CPU a sample, most (s) |
|---|---|---|---|---|---|---|---|---|---|
| offset | tt_1p20V_27C | 50 | 0.10 | 4.17 | 0.250 | 0.350 | 10 | 11.4 | 24.8 |
| offset | ss_1p08V_105C | 50 | 0.21 | 4.08 | 0.175 | 0.300 | 8 | 10.7 | 17.6 |
| offset | ff_1p32V_m40C | 50 | -0.14 | 4.22 | 0.195 | 0.250 | 8 | 11.6 | 18.1 |
| offset | sf_1p08V_m40C | 50 | 0.42 | 4.09 | 0.175 | 0.250 | 8 | 10.1 | 13.6 |
| offset | fs_1p32V_105C | 50 | -0.09 | 4.27 | 0.175 | 0.250 | 7 | 9.4 | 14.2 |
| offset_second | tt_1p20V_27C | 50 | -0.29 | 0.34 | 0.250 | 0.325 | 11 | 12.8 | 19.3 |
| offset_second | ss_1p08V_105C | 50 | -0.18 | 0.32 | 0.175 | 0.250 | 10 | 13.7 | 18.8 |
| offset_second | ff_1p32V_m40C | 50 | -0.57 | 0.34 | 0.195 | 0.245 | 9 | 10.7 | 17.2 |
| offset_second | sf_1p08V_m40C | 50 | 0.03 | 0.24 | 0.172 | 0.225 | 9 | 12.1 | 20.2 |
| offset_second | fs_1p32V_105C | 50 | -0.53 | 0.41 | 0.170 | 0.245 | 9 | 12.8 | 20.7 |

The offset benches took 45.8 and 52.2 CPU-minutes. The agreement table that the failed run of commit ccce1cf printed gives the same extracted and model sigmas at every corner to the three decimals printed, since neither the circuits nor the fixture changed between the two.

## Model against the extracted core

`python3 -m model.agreement` printed this table after the configurations, from the 50 samples of each bench at each corner. Every pair of samples drew the same threshold on the named input device. The last column is sigma_model_mv, the equation's sigma over all draws, which the model bench prints with every sample.

| Corner | Extracted sigma (mV) | Model sigma (mV) | Model / extracted | Correlation | Sigma of the model's equation (mV) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 4.167 | 4.190 | 1.006 | 0.999 | 3.840 |
| ss_1p08V_105C | 4.084 | 4.092 | 1.002 | 0.999 | 3.752 |
| ff_1p32V_m40C | 4.221 | 4.241 | 1.005 | 0.999 | 3.903 |
| sf_1p08V_m40C | 4.091 | 4.063 | 0.993 | 0.998 | 3.675 |
| fs_1p32V_105C | 4.272 | 4.291 | 1.004 | 0.999 | 4.050 |

The 50 fixed samples lie 6 to 11 % above the equation's sigma at every corner, in the model's score as in the transistors.

## Read failure

`python3 -m model.failure` on the run gave the split at which one read of every bit of a 64 kb buffer, 1024 sense amplifiers of 64 bits, fails with a probability of 1e-6 and 1e-9. It takes the mean and sigma of the extracted core from the offset rows and the noise estimate from the model bench.

| Corner | Mean offset (mV) | Offset sigma (mV) | Noise, estimate (uV) | Read of 1 at 30 mV | Read of 0 at 30 mV | Split for 1e-6 (mV) | Split for 1e-9 (mV) |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.098 | 4.167 | 439 | 4.77e-13 | 3.39e-13 | 25.62 | 29.90 |
| ss_1p08V_105C | 0.215 | 4.084 | 484 | 2.20e-13 | 1.01e-13 | 25.17 | 29.38 |
| ff_1p32V_m40C | -0.139 | 4.221 | 376 | 5.69e-13 | 9.12e-13 | 25.92 | 30.24 |
| sf_1p08V_m40C | 0.419 | 4.091 | 362 | 2.96e-13 | 6.48e-14 | 25.23 | 29.44 |
| fs_1p32V_105C | -0.094 | 4.272 | 515 | 1.34e-12 | 1.83e-12 | 26.31 | 30.70 |

## CPU time

| Part | CPU time | Taken from |
|---|---|---|
| sensitivity bench, five corners | 24.8 min, 275 to 317 s a corner | cpu_s printed by the bench |
| model bench, 250 samples | 1.02 s a sample at the median | cpu_s printed by the bench |
| offset and offset_second, 500 samples | 98.0 min | cpu_s printed by the benches |
| whole `.ci/run` | 252.3 min | /usr/bin/time |

The run with nothing beside the clone was not made for this commit.
