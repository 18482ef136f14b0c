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
