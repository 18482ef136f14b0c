# Core, drawn at the four-column width

This is the record of the core as `layout/core.py` draws it at commit c078547 (picture of commit fe7524e), run on 2026-12-26 in the worktree of branch explore/layout. The sense amplifier is that of `cells/sense_amp.spice` at the same commit: the sizes of commit c83848f on main, with each coupling capacitor split into two halves. Every figure below is from the extracted core unless a row says otherwise.

The drawing before this one was 27.20 um wide. Its record is in the history of this file at commit c83848f.

## Floor plan

The cell is 12.60 um wide and 107.53 um tall, between its prBoundary (189/4) from x = 0 to 12.60 um and from y = 0 down to -107.53 um. The wells and the pSD of the column rows reach 0.24 um past the boundary, as in the kit's standard cells, and merge with those of the next core. The figures are from `klayout -zz -r layout/core.py -rd output=... -rd plan=1`, which prints the height of every row and track.

| Section | y in core (um) | Content |
|---|---|---|
| core_columns | 0 to -43.0 | precharge, pass_p, pass_n, select_n, select_p, write_p, write_n, with an ntap strip in each of the two wells and a ptap strip below pass_n |
| bias rows | -44.6 to -53.7 | reset inverter, bias feed, switch and diode, data-line equalizer on the axis |
| level shift | -54.5 to -65.4 | shift_p and shift_n, the gate equalizer halves and the clamps, facing each other across the gate tracks |
| first stage | -66.2 to -84.3 | input pair (ABBA, tail halves at the ends), NMOS latch, PMOS latch with the di and dib precharge inside |
| second stage | -85.1 to -92.5 | reset and hold devices facing the PMOS latch's gates, set latch and saeb tail |
| output | -93.3 to -106.9 | output latch, sp and sn buffers, dout driver on the axis |
| coupling capacitors, upper halves | -55.06 to -39.16 | xcouplep_upper left, xcouplen_upper right, MIM 4.5 um by 15.9 um at x 0.72 and 7.38 |
| coupling capacitors, lower halves | -76.22 to -60.32 | xcouplen_lower left, xcouplep_lower right |
| bias capacitor | -37.72 to -29.72 | MIM 8 um by 8 um at x 0.72, over the write driver |

The four halves stand in common centroid about the point (6.3, -57.7). Their top plates reach Metal4 through Metal5 islands in the 5.3 um gap between the upper and lower halves, and drop to the gate tracks of the level shift below. dl reaches its upper half from the columns at x = 4.725 um and crosses to its lower half in the gap on Metal5, and dlb does the same from x = 7.875 um, on Metal4 where it passes under dl.

## Checks

| Command | Result |
|---|---|
| `signoff run signoff/core.toml -j 2` | SIGNOFF PASS in 49.2 s of wall time and 67.7 s of CPU: DRC and LVS of core and core_pair, pex, offset without mismatch 0.368 mV at tt_1p20V_27C, planted fault caught by LVS |
| `signoff run layout/drawn.toml --only drc,lvs -j 2` | DRC and LVS passed for core_columns, sense_amp and core |
| `python3 layout/rules.py build/gds/core.gds core` | 0 violations |
| `python3 -m pytest -q tests` | 162 passed |

core_pair is two cores abutted at x = 0 and 12.6 um, written by the same run of `layout/core.py` to `build/gds/core_pair.gds`, against `cells/core_pair.spice`. The planted fault `tests/faults/latch_gate_crossed.patch` drops the latch gate channel from the di and dib risers, and LVS of core and of core_pair then finds di and dib split in two.

## Extracted capacitance

Each figure is the sum of every capacitor on the net in `build/extracted/core_groups.spice` of commit c078547, without the devices' own capacitance. The old core's figures are those of the same sums on the extraction of commit c83848f, built again here.

| Net | Wire | Partner | Wire | Apart | Between the two | Old core | Budget |
|---|---|---|---|---|---|---|---|
| di | 10.96 fF | dib | 10.95 fF | 0.1 % | 4.79 fF | 11.88 / 12.24 fF | 6 fF each, within 2 % |
| gatep | 17.17 fF | gaten | 16.96 fF | 1.2 % | 6.99 fF | 16.66 / 16.88 fF | 8 fF each, within 2 % |
| dl | 36.27 fF | dlb | 35.50 fF | 2.2 % | 6.51 fF | 29.62 / 29.32 fF | matched |
| sp | 7.40 fF | sn | 6.77 fF | | | 6.99 / 7.05 fF | |
| bias | 21.2 fF | | | | | 20.6 fF | |
| tail | 5.04 fF | | | | | 8.10 fF | |
| pre_n | 13.69 fF | | | | | 21.96 fF | |

The di, dib and gate budgets are missed. The four capacitor halves alone, cut out of the layout with their islands and Metal4 pads and extracted by `signoff extract` with a schematic of four capacitors, gave 3.25, 3.20, 3.26 and 3.17 fF on their top plates, so each gate carries 6.4 fF before any device or track. The gate equalizers' 4 um strips face a gaten strip across each gate, and the twisted gate tracks run side by side in two channels, which together leave 7.0 fF between gatep and gaten. di and dib touch three channels, each crossed by both rows beside it, and the riser between them. A layout in which each of the two pairs stood two track pitches apart took di to 10.68 fF and the gates by 0.06 fF, and was not kept because it moved the offset of the larger-latch variant to -1.36 mV.

dl and dlb carry 7 fF more than in the old core. Their bottom plates face each other over 17 um at the axis, and pre_n comes down the axis between them, on Metal4 through the columns and on Metal3 through the sense amplifier (1.04 fF to dl against 0.59 fF before, and 1.16 fF when it ran on Metal4 throughout). A vss strip on Metal5 between the plates took dl and dlb apart from 7.4 to 4.8 fF but added 7 fF to vss, and was not kept.

## Attempts

Each row is one drawing, its offset from `signoff run signoff/core.toml --only spec` (or the same check through the offset bench on the extracted netlist) and its wire from `make extracted`.

| Drawing | Offset without mismatch | di / dib | gatep / gaten | dl / dlb |
|---|---|---|---|---|
| 1. Rows of the old sense amplifier stacked in 12.6 um, commit 110b09d | -2.90 mV | 10.97 / 10.61 fF | 17.26 / 16.89 fF | 38.41 / 37.75 fF |
| 2. Rows facing each other across shared channels, resets facing the PMOS latch, dummies tied beside their gates | -1.43 mV | 10.08 / 10.65 fF | 16.08 / 16.22 fF | |
| 3. Gate tracks twisted about the axis, first_sd and latch_p_gate twisted | -2.30 mV | 10.84 / 11.54 fF | 16.99 / 16.83 fF | |
| 4. Lower islands' drops carried on to the input gates | +2.69 mV | 11.55 / 11.59 fF | 17.38 / 17.15 fF | |
| 5. sae risers moved to the edges, sae track crossing | +1.30 mV | 10.81 / 10.87 fF | 17.35 / 17.12 fF | |
| 6. latch_gate twisted, long gate contacts moved clear | +1.73 mV | 10.99 / 11.00 fF | | |
| 7. first_sd crossing taken by dib instead of di, commit 6411a77 | +0.28 mV | 10.94 / 10.92 fF | 17.35 / 17.15 fF | 37.43 / 36.71 fF |
| 8. Stub jogs for the larger latch, input row 0.63 um above its tracks, commit e46f2c5 | +0.26 mV | 10.98 / 10.97 fF | 17.35 / 17.14 fF | 37.42 / 36.69 fF |
| 9. Halves out to 0.72 um from the edges, commit f7a4a83 | +0.29 mV | 10.96 / 10.95 fF | 17.16 / 16.96 fF | 36.54 / 35.76 fF |
| 10. pre_n on Metal3 through the sense amplifier, crossing the core only in the columns, commit 0e868dd (c078547 draws the same shapes) | +0.37 mV | 10.96 / 10.95 fF | 17.17 / 16.96 fF | 36.27 / 35.50 fF |

The offset follows the balance of di and dib far more than their totals. Equalizing one coupling at a time in the extracted netlist of drawing 2 and rerunning the offset gave the following, and the same test on drawing 6 took it from +1.73 mV to +0.26 mV with sae alone equalized and to 0.00 mV with sae and tail.

| Couplings equalized in the netlist of drawing 2 | Imbalance removed | Offset |
|---|---|---|
| none | | -1.43 mV |
| di and dib to vss | 1.06 fF | +7.59 mV |
| di and dib to vdd_sense | 0.21 fF | -3.18 mV |
| di and dib to sae | 0.16 fF | -5.87 mV |
| di and dib to tail | 0.03 fF | -1.15 mV |
| every coupling of di and dib | | +1.75 mV |
| every coupling of di, dib, gatep and gaten | | +0.64 mV |

About 9 mV a femtofarad to a supply and 28 mV a femtofarad to sae. The drawing therefore twists each matched pair about the axis, so that each net holds the upper track on its own side and the two nets' surroundings are mirror images, and keeps sae away from them. The remaining 0.06 fF more sae on di than on dib in drawings 9 and 10 was not traced, and the choice of which net takes the crossing in first_sd balances it against the tail.

## Variant with the NMOS latch at 1.0u/1.0u

`cells/sense_amp.spice` was copied with xlatchnp and xlatchnn at w=2u l=1u, drawn as two 1.0u/1.0u halves a side, and the unchanged `layout/core.py` of commit 0e868dd drew it. The latch row spans x = 0.51 to 12.09 um, and in first_sd the input pair's di stub on one side comes within 0.2 um of the latch's dib stub, so the script jogs each such stub over to its own net's stub from the latch, on both sides.

| Check on the variant | Result |
|---|---|
| `signoff run signoff/core.toml --only drc,lvs,pex,spec -j 2` | DRC and LVS passed for core and core_pair, offset without mismatch -0.73 mV |
| `python3 layout/rules.py` | 0 violations |
| wire, di / dib, gatep / gaten, dl / dlb | 11.59 / 11.53, 17.20 / 16.96, 36.28 / 35.51 fF |

## Simulations on the extracted core

| Run | Figures | Old core, same bench on this machine |
|---|---|---|
| `signoff sim signoff/howlatch.toml sense_amp_block --corner ff_1p32V_m40C,ss_1p08V_105C --out build/sab_layout -j 2`, commit 0e868dd, 57 s | gain_first 21.00 at ff_1p32V_m40C, 40.02 at ss_1p08V_105C, no decision errors | 19.6 at ff, 35.2 at ss (README) |
| `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C --out build/read_layout`, commit 0e868dd, 2 min 19 s | energy_fast_pj 1.0562, energy_robust_pj 1.0454, bitline_over_vdd_mv 56.23, split_fast_mv 110.2, access_fast_ns 1.800, no errors | 1.0816, 1.0535, 49.46, 127.9, 1.802 (the same command on a copy of commit c83848f) |

By block the fast read took 0.359 pJ in control, 0.244 pJ in the timer, 0.166 pJ in the columns and 0.265 pJ in the sense amplifier, against 0.374, 0.243, 0.183 and 0.260 pJ on the old core. The shorter pre_n, col_en and address lines save more than the heavier data lines cost.

The split is 18 mV smaller, since dl and dlb carry 7 fF more. The highest bitline rises above vdd as pre_n rises at the start of each access, when the floating data lines are kicked through the mux: on commit f7a4a83 bl1 reached 1.2564 V at 15.91 ns against 1.2495 V on the old core. The row of 50 mV, met at tt_1p20V_27C before, is missed there by 6.2 mV. Setting dl's and dlb's coupling to pre_n back to the old core's 0.59 fF in that extracted netlist gave 53.6 mV, and setting the gates' coupling to reset back to the old 1.66 fF gave 55.7 mV, so the heavier data lines carry most of the rest.

## Not run

The offset benches with mismatch, the checkerboard, read_slow, the hold bench, the crossings and `signoff run signoff/howlatch.toml` were not run on this drawing, nor any bench on the variant. The datasheet's figures and its layout section are those of the run of commit 320530a and the old core.
