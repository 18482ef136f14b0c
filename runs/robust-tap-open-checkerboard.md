# Checkerboard with the robust tap open

This record shows that the checkerboard catches a robust sense path that never fires. The figures come from the schematic.

## Run

A copy of the project with the buffered output latch, whose slice is that of commit c1bbfcf, was patched with `tests/faults/robust_tap_open.patch`, which ties the robust input of the tap select to vdd, so sae never fires in the robust setting. The checkerboard was then run on the copy with `signoff sim signoff/howlatch.toml checkerboard --corner tt_1p20V_27C`. The patch is not part of CI. The fault that CI runs is robust_tap_tied_to_fast, which is caught by the robust_extra_split row.

## Result

| Figure | Patched copy |
|---|---|
| errors_fast | 16 |
| errors_robust | 32 |
| errors | 48 |

Every robust read is counted as an error, because dout keeps its last value when sae never fires. The fast errors follow from the same fault. A fast read that comes after a failed robust read finds dout already holding the expected value, and a read without a dout change counts as an error. The rows checkerboard_fast, checkerboard_robust and function_typical were all missed on the copy. The unpatched slice at the same corner is judged in the release's signoff run.
