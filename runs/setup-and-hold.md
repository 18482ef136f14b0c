# Setup and hold of the slice

This record gives the setup and hold times of the slice's inputs at the slow and the fast corner, measured by the hold bench on the schematic. The bench and its figures are described in the README under "Setup and hold".

## Run

The bench was run with `make hold` on the working tree that became commit 78063a5, which differs from it only in two comments and a pair of brackets in `howlatch/stimulus.py`. The sixteen decks that the commit writes at ss_1p08V_105C were compared with those of the run and are the same. `make hold` calls

```
signoff sim signoff/howlatch.toml hold --corner ss_1p08V_105C,ff_1p32V_m40C -j 2
```

Each corner ran its sixteen transients one after another on one ngspice thread. The decks, the ngspice log and `hold.csv`, which splits each run's errors into read and cell errors, are in `build/signoff/howlatch.sim.hold/spec/hold/CORNER/`.

| Corner | setup_ns | hold_ns | end_order_ok | CPU time |
|---|---|---|---|---|
| ss_1p08V_105C | -0.1 | 0.5 | 1 | 866 s |
| ff_1p32V_m40C | 0 | 0.2 | 1 | 999 s |

The CPU time is the cpu_s that the bench printed, 49 to 68 s a run. The whole `make hold` took 16.7 minutes of wall time on two cores.

## Errors at each value

Each entry gives the read errors and the cell errors of one run, and the end order of that run.

| Setup (ns) | ss_1p08V_105C | ff_1p32V_m40C |
|---|---|---|
| -0.4 | 6 + 5, order 1 | 6 + 8, order 0 |
| -0.2 | 6 + 0, order 1 | 5 + 11, order 1 |
| -0.1 | 0, order 1 | 6 + 1, order 1 |
| 0 | 0, order 1 | 0, order 1 |
| 0.1 | 0, order 1 | 0, order 1 |
| 0.2 | 0, order 1 | 0, order 1 |
| 0.5 | 0, order 1 | 0, order 1 |
| 1.0 | 0, order 1 | 0, order 1 |

| Hold (ns) | ss_1p08V_105C | ff_1p32V_m40C |
|---|---|---|
| -0.4 | 6 + 9, order 0 | 6 + 8, order 0 |
| -0.2 | 6 + 9, order 0 | 6 + 9, order 0 |
| 0 | 6 + 7, order 0 | 6 + 9, order 0 |
| 0.1 | 6 + 7, order 1 | 6 + 9, order 1 |
| 0.2 | 6 + 8, order 1 | 0, order 1 |
| 0.3 | 6 + 8, order 1 | 0, order 1 |
| 0.5 | 0, order 1 | 0, order 1 |
| 1.0 | 0, order 1 | 0, order 1 |

A single corrupted cell usually costs several read errors, because each later read expects the complement of the value that dout holds.

## Result

Over the two corners the slice needs a setup time of 0 ns and a hold time of 0.5 ns, both referred to the PWL sources ahead of the kit buffers. The hold time is set by the slow corner and the setup time by the fast one. The 1.0 ns that the other benches use lies inside both windows. The end order held in every cycle of every clean run at both corners. It broke only in runs that also had errors, where the inputs moved at or before the falling edge and the address decoder ended the access itself, and at ff_1p32V_m40C with a setup of -0.4 ns, which was not looked into.

Two failing runs were repeated through the bench's own code with the run folder's models and cells, to see which cells failed. They gave the same counts as the bench. The causes below are read from which cells failed, not from the control waveforms.

- At ss_1p08V_105C with a hold of 0.3 ns, the first write's cell (0, 2) ended at 0 instead of 1, because din fell for the following read while wen was still on. The cell (0, 1) took the 0 written to (10, 1), which fits row 0 being selected while column 1 and the write driver were still on. Eight cells ended wrong in all.
- At ff_1p32V_m40C with a setup of -0.1 ns, only the cell (0, 2) ended wrong. The inputs of the first write were still present 0.1 ns after the next rising edge, and the failure fits din falling before we, so that the cycle began as a write of 0 to that cell.

Nothing else was run. The bench was not run at tt_1p20V_27C or at the other corners.
