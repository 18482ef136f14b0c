# Setup and hold of the slice

This record gives the setup and hold times of the slice's inputs at the slow and the fast corner, measured by the hold bench with the extracted core. The bench and its figures are described in the README under "Setup and hold". The row decoder, array, control and sense timer are schematic in this bench, as in every bench of the slice.

## Run

The bench was run with `make hold` on a clean working tree of commit f12e1d1 on 2026-12-26, after `make extracted` had drawn and extracted the core of that commit. `make hold` calls

```
signoff sim signoff/howlatch.toml hold --corner ss_1p08V_105C,ff_1p32V_m40C -j 2
```

Each corner ran its sixteen transients one after another on one ngspice thread. The decks, the ngspice log and `hold.csv`, which splits each run's errors into read and cell errors, are in `build/signoff/howlatch.sim.hold/spec/hold/CORNER/`.

| Corner | setup_ns | hold_ns | end_order_ok | CPU time |
|---|---|---|---|---|
| ss_1p08V_105C | 0.1 | 0.5 | 1 | 948 s |
| ff_1p32V_m40C | 0 | 0.2 | 1 | 1076 s |

The CPU time is the cpu_s that the bench printed, 54 to 72 s a run at ss_1p08V_105C and 61 to 82 s at ff_1p32V_m40C. The whole `make hold` took 18.0 minutes of wall time on two cores.

## Errors at each value

Each entry gives the read errors and the cell errors of one run, and the end order of that run.

| Setup (ns) | ss_1p08V_105C | ff_1p32V_m40C |
|---|---|---|
| -0.4 | 7 + 6, order 1 | 7 + 10, order 0 |
| -0.2 | 2 + 2, order 1 | 7 + 9, order 1 |
| -0.1 | 1 + 2, order 1 | 8 + 2, order 1 |
| 0 | 1 + 1, order 1 | 0, order 1 |
| 0.1 | 0, order 1 | 0, order 1 |
| 0.2 | 0, order 1 | 0, order 1 |
| 0.5 | 0, order 1 | 0, order 1 |
| 1.0 | 0, order 1 | 0, order 1 |

| Hold (ns) | ss_1p08V_105C | ff_1p32V_m40C |
|---|---|---|
| -0.4 | 5 + 10, order 0 | 5 + 10, order 0 |
| -0.2 | 6 + 9, order 0 | 5 + 10, order 0 |
| 0 | 6 + 8, order 0 | 6 + 9, order 0 |
| 0.1 | 6 + 8, order 1 | 6 + 8, order 1 |
| 0.2 | 6 + 8, order 1 | 0, order 1 |
| 0.3 | 6 + 8, order 1 | 0, order 1 |
| 0.5 | 0, order 1 | 0, order 1 |
| 1.0 | 0, order 1 | 0, order 1 |

A single corrupted cell usually costs several read errors, because each later read expects the complement of the value that dout holds.

## Result

Over the two corners the slice needs a setup time of 0.1 ns and a hold time of 0.5 ns, both referred to the PWL sources ahead of the kit buffers. Both are set by the slow corner. The 1.0 ns that the other benches use lies inside both windows. The end order held in every cycle of every clean run at both corners. It broke only in runs that also had errors, where the inputs moved at or before the falling edge, and at ff_1p32V_m40C with a setup of -0.4 ns.

The hold times and the setup time at ff_1p32V_m40C equal those of the earlier run on the schematic of commit 7be5581 with the first cut's amplifier. The setup time at ss_1p08V_105C is 0.2 ns longer. That run had no errors there with a setup of 0 or -0.1 ns, and gave -0.1 ns at ss_1p08V_105C and 0 ns over both corners, so the setup time over both corners is 0.1 ns longer now.

## Cause of the longer setup time

The run at ss_1p08V_105C with a setup of 0 ns was repeated by hand from its own deck in the run folder, with the run folder's start-up file, saving the column decode, the data lines, the bitlines and the cells of the four rows that the sequence uses. It gave the same read error as the bench, and the same wrong cell among the sixteen cells that it saved. The run with a setup of 0.1 ns was repeated in the same way for comparison. The figures below are read from these two transients.

The cell (5, 2), written to 0 in cycle 2, is turned to 1 in cycle 6, which writes 1 to the cell (5, 3) after a read of column 2. Of the column address only col0 changes between the two cycles, and with a setup of 0 ns it rises together with clk, as do we, din and the row address. Inside the column mux of the extracted core, col0_n is first lifted to 1.30 V by the rising col0 and then falls slowly. It falls through vdd/2 at 78.65 ns, 0.46 ns after col0 rises through it and 0.32 ns after col_en does, so for a while the decode of column 2 sees col_en, col1 and col0_n all high. select2 rises with select3, passes 1.0 V at 78.67 ns and stays above 0.9 V until 79.06 ns. During that time the write driver pulls dlb low through both columns, while wl5 has been above vdd/2 since 78.58 ns. blb2 follows dlb down, to 0.40 V at 78.9 ns, and the cell (5, 2) flips at 79.06 ns. The read of that cell in cycle 15 then returns the 1 that it holds.

With a setup of 0.1 ns, col0_n falls through vdd/2 at 78.56 ns, again 0.47 ns after col0, and is at 0.65 V when col_en reaches 1.0 V. select2 peaks at 0.24 V, blb2 stays above 0.91 V in that cycle, and the cell keeps its 0.

The setup time at the slow corner is therefore set by the delay of col0_n, made by the column address inverter inside the column mux, against the rise of col_en. The schematic run was not repeated, so how much of the delay of col0_n the drawn wiring adds was not measured. No circuit was changed.

Nothing else was run. The bench was not run at tt_1p20V_27C or at the other corners, and the failing runs at a setup of -0.1 ns and below, and the hold runs, were not looked into on their waveforms.

## The drawn core at four-column width

The hold bench was run again on commit 14ebac5, whose control raises the column select two gates after the access starts and whose column mux has its address inverters doubled, with the extraction of that commit's drawn core, by `signoff sim signoff/howlatch.toml hold --corner ss_1p08V_105C,ff_1p32V_m40C -j 2` (the command of `make hold`) into a run folder of its own. The machine ran other benches at the same time, so the CPU times are longer than a quiet run's.

| Corner | setup_ns | hold_ns | end_order_ok | CPU time |
|---|---|---|---|---|
| ss_1p08V_105C | -0.2 | 0.3 | 1 | 2011 s |
| ff_1p32V_m40C | 0 | 0.2 | 1 | 2478 s |

Read errors plus wrong cells at each value:

| Value (ns) | setup, ss_1p08V_105C | setup, ff_1p32V_m40C | hold, ss_1p08V_105C | hold, ff_1p32V_m40C |
|---|---|---|---|---|
| -0.4 | 6 + 0 | 6 + 8 | 5 + 8 | 5 + 8 |
| -0.2 | 0 + 0 | 7 + 4 | 5 + 8 | 5 + 9 |
| -0.1 | 0 + 0 | 4 + 0 | | |
| 0 | 0 + 0 | 0 + 0 | 5 + 9 | 6 + 10 |
| 0.1 | 0 + 0 | 0 + 0 | 6 + 8 | 2 + 3 |
| 0.2 | 0 + 0 | 0 + 0 | 6 + 8 | 0 + 0 |
| 0.3 | | | 0 + 0 | 0 + 0 |
| 0.5 | 0 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |
| 1.0 | 0 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |

A setup of 0 ns now runs without error at both corners, where the release of commit f12e1d1 wrote the previous column at ss_1p08V_105C. The hold time fell from 0.5 to 0.3 ns at ss_1p08V_105C and stayed at 0.2 ns at ff_1p32V_m40C. The hold runs were not looked into on their waveforms.

## The lighter decoder, control and timer

The hold bench was run on the circuits of commit f0faa8c, whose row decoder is sized to its loads and whose control and sense timer were lightened for the read energy (`runs/read-energy-attempts.md`, attempts 21 and 23), with the extraction of the unchanged drawn core, by `make hold` on the working tree of commit 266bea6, which differs from f0faa8c in the fixed wlen load of two other benches and in documents. The machine ran no other bench at the same time.

| Corner | setup_ns | hold_ns | end_order_ok | CPU time |
|---|---|---|---|---|
| ss_1p08V_105C | -0.2 | 0.2 | 1 | 1200 s |
| ff_1p32V_m40C | 0 | 0.1 | 1 | 1585 s |

Read errors plus wrong cells at each value:

| Value (ns) | setup, ss_1p08V_105C | setup, ff_1p32V_m40C | hold, ss_1p08V_105C | hold, ff_1p32V_m40C |
|---|---|---|---|---|
| -0.4 | 6 + 0 | 6 + 8 | 5 + 8 | 5 + 8 |
| -0.2 | 0 + 0 | 7 + 4 | 5 + 8 | 5 + 8 |
| -0.1 | 0 + 0 | 4 + 0 | | |
| 0 | 0 + 0 | 0 + 0 | 5 + 8 | 5 + 8 |
| 0.1 | 0 + 0 | 0 + 0 | 6 + 8 | 0 + 0 |
| 0.2 | 0 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |
| 0.3 | | | 0 + 0 | 0 + 0 |
| 0.5 | 0 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |
| 1.0 | 0 + 0 | 0 + 0 | 0 + 0 | 0 + 0 |

The setup times are those of commit 14ebac5. The hold time fell from 0.3 to 0.2 ns at ss_1p08V_105C and from 0.2 to 0.1 ns at ff_1p32V_m40C. The hold runs were not looked into on their waveforms, so which path sets the shorter hold was not found.
