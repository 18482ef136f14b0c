# Sign-off run on the extracted core

This is the record of the signoff run that the README's results and the datasheet name. `.ci/run` was run on 2026-12-26 in a clean clone of commit 320530a, with `../shared` beside it, an empty HOME and CI=true, under /usr/bin/time. It passed the project's 160 tests, drew the core and extracted it, made the model's block figures with `make model`, `signoff run signoff/core.toml` ended in SIGNOFF PASS, and `signoff run signoff/howlatch.toml` ended in SIGNOFF OPEN, with every failure on the pending list. The script exited 0 after 21.5 minutes of wall time on 8 cores and 146.8 CPU-minutes.

Every bench of the slice simulated the extracted core, with the row decoder, array, control and sense timer as schematics. signoff's status column says "on the schematic" for a row whose bench holds any schematic block, so it reads that way for every row of the slice here, although the core in each is the extracted one. The noise bench, which `make model` runs, simulates the schematic of the sense amplifier.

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
| Offset sigma, extracted core, untrimmed | at most 7 | 7.6356 | mV | ff_1p32V_m40C, sigma of 50 samples | 5.8079 | 7.6356 | missed on the schematic |
| Offset sigma, extracted core (stretch) | at most 4 | 7.6356 | mV | ff_1p32V_m40C, sigma of 50 samples | 5.8079 | 7.6356 | missed on the schematic (stretch) |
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
| Offset sigma predicted by the model | at most 7 | 7.5554 | mV | ff_1p32V_m40C, sigma of 50 samples | 5.8999 | 7.5554 | missed on the schematic (stretch) |
| Mean offset, a design limit on systematic offset | at least -3, at most 3 | -1.4964 | mV | fs_1p32V_105C, mean of 50 samples | -1.4964 | -0.28523 | met on the schematic |
| Width of the band in which the decision does not resolve, every sample | at most 0.5 | 0.275 | mV | sf_1p08V_m40C sample 44 | 0.0259 | 0.275 | met on the schematic |
| Share of the offset sigma from the input pair and its level shift, from the model | at most 3.5 | 4.3592 | mV | fs_1p32V_105C sample 1 | 4.2429 | 4.3592 | missed on the schematic |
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

The goal model_agreement, the model's offset sigma over the extracted one less 1, taken on the worst corner of each, was 0.0105 against 0.25. Of the planted faults, robust_tap_tied_to_fast and read_stop_latch_open were caught. saeb_early_tap was not judged, because signoff counts a fault only on a row that passes without it, and first_stage_gain is missed at four corners. It stands in the pending list.

## Offset by corner

The offset benches print one offset a sample. The mean and sigma below were computed from the 50 printed values at each corner, and the window, trials and CPU time from the figures that the benches print with each sample.

| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | Window, median (mV) | Window, widest (mV) | Trials, median | CPU a sample, median (s) | CPU a sample, most (s) |
|---|---|---|---|---|---|---|---|---|---|
| offset | tt_1p20V_27C | 50 | -0.58 | 6.46 | 0.094 | 0.150 | 6 | 7.2 | 13.8 |
| offset | ss_1p08V_105C | 50 | -0.37 | 5.92 | 0.094 | 0.150 | 7 | 6.9 | 11.0 |
| offset | ff_1p32V_m40C | 50 | -1.24 | 7.64 | 0.074 | 0.150 | 6 | 6.3 | 9.6 |
| offset | sf_1p08V_m40C | 50 | -0.29 | 5.81 | 0.176 | 0.275 | 8 | 7.2 | 13.7 |
| offset | fs_1p32V_105C | 50 | -1.50 | 7.16 | 0.094 | 0.120 | 6 | 5.7 | 8.7 |
| offset_second | tt_1p20V_27C | 50 | 0.10 | 0.76 | 0.094 | 0.150 | 8 | 7.7 | 10.0 |
| offset_second | ss_1p08V_105C | 50 | 0.37 | 0.65 | 0.095 | 0.150 | 8 | 7.9 | 11.5 |
| offset_second | ff_1p32V_m40C | 50 | -0.67 | 0.91 | 0.078 | 0.100 | 8 | 7.9 | 11.1 |
| offset_second | sf_1p08V_m40C | 50 | 0.58 | 0.78 | 0.175 | 0.209 | 10 | 8.7 | 16.4 |
| offset_second | fs_1p32V_105C | 50 | -0.99 | 0.92 | 0.083 | 0.123 | 8 | 6.8 | 9.1 |

The offset benches took 28.5 and 32.0 CPU-minutes, against 48.6 and 44.9 in the run of commit 7cfe08a, because each sample now loads its deck once with the fixture's operating point as nodesets, and the offset bench starts at the model's offset for the sample. The offsets are those of that run within the search's resolution: the sigmas of offset differ by at most 0.01 mV, and those of offset_second agree to the five digits printed.

## Model against the extracted core

`python3 -m model.agreement` printed this table after the configurations, from the 50 samples of each bench at each corner. Every pair of samples drew the same threshold on the named input device.

| Corner | Extracted sigma (mV) | Model sigma (mV) | Model / extracted | Correlation | Sigma of the model's equation (mV) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 6.458 | 6.473 | 1.002 | 0.999 | 6.024 |
| ss_1p08V_105C | 5.916 | 5.929 | 1.002 | 0.999 | 5.541 |
| ff_1p32V_m40C | 7.636 | 7.555 | 0.989 | 0.998 | 6.946 |
| sf_1p08V_m40C | 5.808 | 5.900 | 1.016 | 0.999 | 5.440 |
| fs_1p32V_105C | 7.161 | 7.102 | 0.992 | 0.999 | 6.586 |

The last column is sigma_model_mv, the equation's sigma over all draws, which the model bench prints with every sample. The 50 fixed samples lie 7 to 9 % above it at every corner, in the model's score as in the transistors, so the offset_sigma row reads 7.64 mV at ff_1p32V_m40C where the equation gives 6.95 mV.

## Read failure

`python3 -m model.failure` on the run gave the split at which one read of every bit of a 64 kb buffer, 1024 sense amplifiers of 64 bits, fails with a probability of 1e-6 and 1e-9. It takes the mean and sigma of the extracted core from the offset rows and the noise estimate from the model bench.

| Corner | Mean offset (mV) | Offset sigma (mV) | Noise, estimate (uV) | Read of 1 at 30 mV | Read of 0 at 30 mV | Split for 1e-6 (mV) | Split for 1e-9 (mV) |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | -0.580 | 6.458 | 395 | 1.14e-06 | 2.72e-06 | 39.71 | 46.33 |
| ss_1p08V_105C | -0.371 | 5.916 | 457 | 1.54e-07 | 2.97e-07 | 36.34 | 42.41 |
| ff_1p32V_m40C | -1.241 | 7.636 | 325 | 2.18e-05 | 8.39e-05 | 47.26 | 55.12 |
| sf_1p08V_m40C | -0.285 | 5.808 | 322 | 9.62e-08 | 1.62e-07 | 35.60 | 41.54 |
| fs_1p32V_105C | -1.496 | 7.161 | 478 | 5.71e-06 | 3.57e-05 | 44.65 | 52.05 |

## CPU time

| Part | CPU time | Taken from |
|---|---|---|
| sensitivity bench, five corners | 12.5 min, 138 to 163 s a corner | cpu_s printed by the bench |
| model bench, 250 samples | 3.7 min, 0.84 s a sample at the median | cpu_s printed by the bench |
| offset and offset_second, 500 samples | 60.5 min | cpu_s printed by the benches |
| whole `.ci/run` | 146.8 min | /usr/bin/time |

`.ci/run` was also run on a clean clone of commit 3a03e97, which differs from 320530a in documents and one local name of the sensitivity bench, with nothing beside the clone. signoff found no lock to compare and said so, both configurations gave the same verdicts, the same pending items and model_agreement 0.0105, and the script exited 0 after 24.1 minutes of wall time and 164.0 CPU-minutes.

A last `.ci/run` on a clean clone of commit 912d54f, after the last change to code (the offset bench reads the named device's threshold once, and the model bench's imports were reordered), with `../shared` beside it, gave the same spec/table.md, the same verdicts and model_agreement 0.0105, and exited 0 after 24.3 minutes of wall time and 167.4 CPU-minutes. Its offset benches took 33.9 and 40.1 CPU-minutes for the same trials.
