# Access time against supply

This record gives the clock to valid data of the slice at four supplies, at the slow and the typical corner, for the datasheet's plot of access time against supply. The figures come from the read bench with the extracted core, and the row decoder, array, control and sense timer as schematics.

## Run

The bench was run once with `make access_supply` on a clean tree of commit d5e8f12, on 2026-12-26, after `make extracted` had drawn and extracted the core. The target calls

```
signoff sim signoff/howlatch.toml read --corner ss_1p08V_105C,tt_1p20V_27C --at vdd=1.0,1.08,1.2,1.32 -j 2 --out build/access_supply
```

Both corners are swept in one call, because each call empties its run folder. Each corner keeps its process, temperature and passives, and only vdd is changed. The decks, ngspice logs and waveforms are in `build/access_supply/spec/read/CORNER_vdd_V/`.

The eight reads took 294 CPU-seconds in all, about 37 s a read, and 2.6 minutes of wall time on two cores, measured by /usr/bin/time around `make access_supply`.

## Results

The figures are those that the read bench printed. Each is the worst of the two reads in its setting, which is the later access and the smaller split.

| Corner | vdd (V) | access_fast_ns | access_robust_ns | errors_fast | errors_robust | split_fast_mv | split_robust_mv | robust_extra_split_mv |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_105C | 1.0 | 3.545 | 3.795 | 0 | 0 | 102.5 | 149.1 | 46.6 |
| ss_1p08V_105C | 1.08 | 2.979 | 3.180 | 0 | 0 | 109.9 | 161.6 | 51.8 |
| ss_1p08V_105C | 1.2 | 2.395 | 2.560 | 0 | 0 | 118.1 | 178.1 | 60.0 |
| ss_1p08V_105C | 1.32 | 2.008 | 2.142 | 0 | 0 | 125.1 | 190.3 | 65.2 |
| tt_1p20V_27C | 1.0 | 2.659 | 2.858 | 0 | 0 | 110.5 | 159.5 | 49.0 |
| tt_1p20V_27C | 1.08 | 2.240 | 2.404 | 0 | 0 | 117.5 | 171.4 | 53.9 |
| tt_1p20V_27C | 1.2 | 1.802 | 1.935 | 0 | 0 | 127.9 | 188.1 | 60.2 |
| tt_1p20V_27C | 1.32 | 1.517 | 1.615 | 0 | 0 | 133.2 | 202.6 | 69.3 |

Every read at every supply returned the right data in both settings, 1.0 V included. The points at ss_1p08V_105C with 1.08 V and at tt_1p20V_27C with 1.2 V are the corners of the lock, and they repeat the figures of the signoff run on the extracted core to the last printed digit.

The specification holds the supply between 1.08 and 1.32 V and the access time at ss_1p08V_105C, where the fast setting takes 2.979 ns against 3.0 ns and the robust one 3.180 ns against 6.0 ns. A read at another supply is a point of characterisation, not a limit. At 1.0 V, below the specified range, the fast setting at ss_1p08V_105C takes 3.545 ns and the robust one 3.795 ns. The access time falls by about a third from the low to the high end of the range at both corners.

## Verdict of signoff sim

`signoff sim` judges each row of the read bench at every point of a sweep, and so ended with exit status 1, and make with it. At 1.0 V it holds the fast access of 3.545 ns and the 46.6 mV that the robust setting adds to the split at ss_1p08V_105C against limits that the specification sets inside its supply range only. The energy rows are missed at 1.2 and 1.32 V and the bitline row at most points, as at the corners of the lock, where both stand in the list of open items. The stretch row of a robust read at 1.0 V was met at both corners.

Nothing else was run. The sweep was not run at the other corners or at supplies other than these four.
