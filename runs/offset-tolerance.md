# Offset search against a tighter tolerance

The offset benches run at a relative tolerance of 1e-3 to fit the CI budget. This record compares the offset of three offset_second samples at that tolerance with the same search at 1e-4 and 1e-5, on the capacitive input and the extracted core.

## Run

Samples 3, 4 and 8 of offset_second at tt_1p20V_27C were taken from `signoff sim signoff/howlatch.toml offset_second --corner tt_1p20V_27C --samples 8`, run on the working tree that became commit 8006b5a, whose circuits and extracted core are those of commit 320530a. Each sample's header and netlist were then searched again by `howlatch.offset.find_offset` in a script outside the repository, with the fixture's `.option reltol=1e-3` replaced, one ngspice run a sample and tolerance. Nothing else in the fixture was changed.

| Sample | Offset at 1e-3 (mV) | Offset at 1e-4 (mV) | Offset at 1e-5 (mV) | Trials at 1e-3, 1e-4, 1e-5 |
|---|---|---|---|---|
| 3 | 0.6932 | 0.7682 | 0.7884 | 10, 9, 9 |
| 4 | -1.0258 | -0.9309 | -0.9006 | 8, 10, 10 |
| 8 | 0.1944 | 0.2250 | 0.2625 | 11, 9, 9 |

The offsets at 1e-3 lie 0.03 to 0.10 mV from those at 1e-4, and those at 1e-4 still 0.02 to 0.04 mV from those at 1e-5. The first cut's amplifier moved by 0.15 to 0.6 mV between 1e-3 and 1e-4 in four samples. Against the offset_second sigma of 0.76 mV at this corner, an error of 0.1 mV in each sample adds less than 1 % in quadrature.

The offset bench with mismatch in every group was not compared, and no other corner was run.

## The offset bench on the drawn core at four-column width

The offset bench, with mismatch in every group, was run at ff_1p32V_m40C with eight samples on commit 14ebac5 twice: by `signoff sim signoff/howlatch.toml offset --corner ff_1p32V_m40C --samples 8` from the working tree, at the fixture's relative tolerance of 1e-3, and by the same command from a second checkout of the same commit in which only the line `.option reltol=1e-3` of `benches/offset.cir` read 1e-4. Both used the same extraction of the core, built by `make extracted` on that commit, and no model parameters, so both searches started at 0 with a 2 mV step and drew the same values on every device.

| Sample | Offset at 1e-3 (mV) | Offset at 1e-4 (mV) | Difference (mV) | Window at 1e-3, 1e-4 (mV) | Trials at 1e-3, 1e-4 | CPU at 1e-3, 1e-4 (s) |
|---|---|---|---|---|---|---|
| 1 | 4.8406 | 4.7281 | 0.113 | 0.245, 0.445 | 10, 13 | 36.0, 67.2 |
| 2 | -0.4817 | -0.4711 | 0.011 | 0.145, 0.320 | 9, 11 | 25.8, 56.3 |
| 3 | 0.7314 | 0.7154 | 0.016 | 0.170, 0.370 | 8, 13 | 34.8, 70.9 |
| 4 | 3.5403 | 3.6167 | 0.076 | 0.220, 0.420 | 10, 14 | 29.2, 80.5 |
| 5 | 3.2553 | 3.3419 | 0.087 | 0.167, 0.412 | 10, 15 | 31.8, 84.0 |
| 6 | -0.2390 | -0.4244 | 0.185 | 0.220, 0.345 | 9, 12 | 32.1, 69.5 |
| 7 | 0.8234 | 0.6153 | 0.208 | 0.200, 0.416 | 9, 14 | 25.5, 66.3 |
| 8 | 1.2090 | 1.2232 | 0.014 | 0.195, 0.445 | 9, 12 | 25.0, 58.0 |

The offsets at the two tolerances lie 0.01 to 0.21 mV apart, within the width of the undecided band at 1e-4 in every sample. The sigma of the eight was 1.93 mV at 1e-3 and 1.97 mV at 1e-4, and the mean 1.71 and 1.67 mV. The undecided band is about twice as wide at 1e-4, 0.32 to 0.45 mV against 0.15 to 0.25 mV, so the window row, at most 0.5 mV, has less margin at the tighter tolerance. The search at 1e-4 took about 2.3 times the CPU time a sample, which the CI budget does not allow for 250 samples. The other corners and offset_second were not compared on this design.
