# Core, drawn at the four-column width

This is the record of the core as `layout/core.py` draws it at commit 31295e1 (picture and planted fault of commit 62fa356), run on 2026-12-26 in the worktree of branch explore/layout. The sense amplifier is that of `cells/sense_amp.spice` on main at commit c7c9d1a: attempt 18 of the offset record with the early start, the release buffer, the PMOS-only clamps and gate equalizer on equalize_p, and the two compensation capacitors. The column mux is that of the same commit, with its 1.2u/0.6u address complements. Every figure below is from the extracted core unless a row says otherwise.

The drawing before this one, of commit c078547, held the sense amplifier of commit c83848f. Its record is in the history of this file.

## Floor plan

The cell is 12.60 um wide and 119.62 um tall, between its prBoundary (189/4) from x = 0 to 12.60 um and from y = 0 down to -119.62 um. The wells and the pSD of the column rows reach 0.24 um past the boundary, as in the kit's standard cells, and merge with those of the next core. The figures are from `klayout -zz -r layout/core.py -rd output=... -rd plan=1`, which prints the height of every row and track.

| Section | y in core (um) | Content |
|---|---|---|
| core_columns | 0 to -43.0 | precharge, pass_p, pass_n, select_n, select_p, write_p, write_n, unchanged but for the col0_n riser |
| bias rows | -44.6 to -53.8 | equalizer driver, release buffer in halves, bias switch and diode, data-line equalizer on the axis, bias feed |
| level shift | -54.6 to -63.6 | PMOS clamps on the axis and the gate equalizer halves outside them, facing the input pair's gates across one channel |
| first stage | -64.4 to -81.9 | input pair (ABBA, tail halves at the ends), NMOS latch, PMOS latch with the di and dib precharge and the detector's PMOS inside |
| second stage | -82.7 to -94.7 | reset, hold and detector NMOS facing the PMOS latch's gates, set latch, saeb tail and early-start halves |
| early start | -95.5 to -102.7 | restoring inverters and the ready gate, the devices on sae at the left end |
| output | -103.5 to -119.0 | output latch, sp and sn buffers, dout driver on the axis |
| coupling capacitors, upper halves | -56.45 to -40.55 | xcouplep_upper left, xcouplen_upper right, MIM 4.5 um by 15.9 um at x 0.72 and 7.38 |
| coupling capacitors, lower halves | -77.61 to -61.71 | xcouplen_lower left, xcouplep_lower right |
| compensation capacitors | -39.11 to -37.86 | xcompp at x 2.10 and xcompn at x 9.24, MIM 1.25 um square, each above the upper half of its own gate |
| bias capacitor | -36.42 to -28.42 | MIM 8 um by 8 um at x 0.72, over the write driver |

The rows of the sense amplifier, top to bottom, with the channel below each:

| Row | Devices, left to right or outward from the axis | Channel below |
|---|---|---|
| bias_n | xequaloffn, two halves of xreleasen, xbiasswitch, xbiasdiode | vss, diode_source, reset, equalize_p, bias, inp/inn, vdd |
| bias_p | two halves of xequaloffp, xreleasep, xequalize on the axis, xbiasfeed | reset, pre_n, equalize_p |
| shift_p | xclamppp and xclamppn on the axis, xgateequalp1 and xgateequalp2 outside them | bias, gatep and gaten twisted, vss, sae |
| input | xinn inside, xinp outside (halves of 3.5u/0.6u), a dummy at each end, the halves of xtail beyond | di and dib twisted, tail |
| latch_n | xlatchnn inside, xlatchnp outside (fingers of 1u/1u), a dummy at each end | vss, di and dib twisted, vdd, di_n/dib_n |
| latch_p | xprep and xpren on the axis, xdetectp and xdetectbp, xlatchpp inside, xlatchpn outside (halves of 3u/0.5u), a dummy at each end, at 0.22 um of active space | di and dib twisted, vdd, sae, sp, sn |
| second_n | xholdp and xholdn, xresetp and xresetn, xdetectn and xdetectbn | vss, sp, sn, di_n/dib_n, top, vdd |
| second_p | xsetp and xsetn, halves of xtail2, halves of xearly | saeb, ready_n, sp, sn, di_n/dib_n, di_high/dib_high, sae |
| ready_p | xreadyreset, xreadyp3, xreadyp1, xrestorep, xrestorebp, xreadyp2, xreadyp4 | vdd, di_high, ready_top, ready_n, dib_high, ready_mid1/ready_mid2, ready_foot, vss |
| ready_n | xreadyfoot, xreadyn2, xreadyn1, xreadyn3, xreadyn4, xrestoren, xrestorebn | di_n, dib_n, di_high/dib_high, sae, sp, sn, sp_n/sn_n, q, qb |
| output_p, output_n | dout driver on the axis, then the NAND latch and the buffers of sp and sn | as before |

The NMOS half of the level shift is gone with the NMOS clamps and equalizer, so the PMOS row's pins reach the input pair's gate channel directly. The detector's first inverters load di and dib in mirrored places: the PMOS inside the PMOS latch and the NMOS at the outer ends of the second stage's NMOS row, both with their gates in the channel of the latch's own gates. Each compensation capacitor's top plate joins the TopMetal1 of its gate's upper half, and its bottom plate drops on Metal4 from the margin of the plate to the reset track of the bias rows.

## Checks

| Command | Result |
|---|---|
| `signoff run signoff/core.toml -j 2` on commit 62fa356 | SIGNOFF PASS in 39.5 s of wall time and 62.8 s of user CPU: DRC and LVS of core and core_pair, pex, offset without mismatch 0.274 mV at tt_1p20V_27C, planted fault caught by LVS |
| `signoff run layout/drawn.toml --only drc,lvs -j 2` | DRC and LVS passed for core_columns, sense_amp and core |
| `python3 layout/rules.py build/gds/core.gds core` | 0 violations |
| `git apply --check tests/faults/latch_gate_crossed.patch` | applies without fuzz |
| `python3 -m pytest -q tests` | 161 passed, 1 failed: `test_noise.py::test_both_halves_of_the_coupling_capacitor_are_measured_together`, which fails the same way on main at commit c7c9d1a, since xcompp also ties a capacitor to gatep |

## Extracted capacitance

Each figure is the sum of every capacitor on the net in `build/extracted/core_groups.spice` of commit 31295e1, without the devices' own capacitance. The old core's figures are those of the record of commit c078547.

| Net | Wire | Partner | Wire | Apart | Between the two | Drawing of c078547 | Budget |
|---|---|---|---|---|---|---|---|
| di | 15.01 fF | dib | 14.88 fF | 0.9 % | 6.34 fF | 10.96 / 10.95 fF | 6 fF each, within 2 % |
| gatep | 14.17 fF | gaten | 13.87 fF | 2.1 % | 5.37 fF | 17.17 / 16.96 fF | 8 fF each, within 2 % |
| dl | 35.40 fF | dlb | 35.44 fF | 0.1 % | 6.26 fF | 36.27 / 35.50 fF | matched |
| sp | 9.15 fF | sn | 8.54 fF | | 0.97 fF | 7.40 / 6.77 fF | |
| di_n | 6.47 fF | dib_n | 6.89 fF | | 0.89 fF | | |

The budgets of di, dib and the gates are missed, and gatep and gaten stand 0.30 fF apart, 2.1 % against 2 %.

### di and dib by neighbour

| Neighbour | To di | Neighbour | To dib |
|---|---|---|---|
| dib | 6.337 fF | di | 6.337 fF |
| vdd_sense | 3.440 fF | vdd_sense | 3.450 fF |
| vss | 2.226 fF | vss | 2.341 fF |
| tail | 1.108 fF | tail | 1.022 fF |
| dlb | 0.479 fF | dl | 0.464 fF |
| sae | 0.435 fF | sae | 0.446 fF |
| di_n | 0.325 fF | dib_n | 0.293 fF |
| gatep | 0.224 fF | gaten | 0.183 fF |
| dl | 0.179 fF | dlb | 0.153 fF |
| dib_n | 0.089 fF | di_n | 0.033 fF |
| sp | 0.083 fF | sn | 0.071 fF |
| gaten | 0.060 fF | gatep | 0.044 fF |
| sn | 0.028 fF | sp | 0.042 fF |
| total | 15.014 fF | total | 14.879 fF |

The coupling between di and dib alone exceeds the 6 fF budget. The two nets' drain strips stand side by side at one device space in the three ABBA rows, over the devices' full width (3.5 um in the input row, 1 um in the NMOS latch, 3 um in the PMOS latch), and the nets run as adjacent twisted tracks in three channels. The same sum was 4.79 fF at the smaller devices of the drawing of c078547. The supplies add 5.7 fF and the tail 1.1 fF. The detector adds its gates and 0.4 fF of wire to its own nets.

### gatep and gaten by neighbour

| Neighbour | To gatep | Neighbour | To gaten |
|---|---|---|---|
| gaten | 5.367 fF | gatep | 5.367 fF |
| vss | 3.330 fF | vss | 3.235 fF |
| dl, its own data line | 2.134 fF | dlb, its own data line | 2.152 fF |
| bias | 1.106 fF | bias | 1.037 fF |
| vdd_sense | 0.827 fF | vdd_sense | 0.767 fF |
| dlb | 0.470 fF | dl | 0.412 fF |
| di | 0.224 fF | dib | 0.183 fF |
| reset | 0.196 fF | reset | 0.195 fF |
| tail | 0.187 fF | tail | 0.176 fF |
| sae | 0.101 fF | sae | 0.113 fF |
| equalize_p | 0.101 fF | equalize_p | 0.075 fF |
| pre_n | 0.045 fF | pre_n | 0.048 fF |
| dib | 0.044 fF | di | 0.060 fF |
| total | 14.165 fF | total | 13.868 fF |

The capacitance between each gate and its own data line, 2.13 fF on gatep and 2.15 fF on gaten, is the capacitors' own fringe and the islands and drops under their bottom plates, and lies in parallel with the 218 fF coupling capacitor. It is 15.1 % of gatep's figure and 15.5 % of gaten's, and without it the gates carry 12.03 and 11.72 fF. The two gates' own coupling, 5.4 fF, is the larger part of the rest. Each equalizer half joins a gatep and a gaten pin 4 um long, and the two nets run as adjacent twisted tracks. Laying gatep's shapes mirrored over gaten's (KLayout netlist probe of `build/gds/sense_amp.gds`) leaves only the input row's gates and the twist's crossing, so the 0.30 fF that gatep carries more comes from its place outside gaten in the ABBA row, next to the dummies tied to vss. The compensation capacitors' MIM is a device and does not appear here. The wire between each gate and reset is 0.20 fF, against about 0.8 fF assumed when they were sized.

### Matching that the sense amplifier needs

| Pair | Figures | Aim | Met |
|---|---|---|---|
| pre_n to dl and to dlb | 0.932 and 0.849 fF | within 0.15 fF | yes, 0.083 fF |
| sae to di and to dib | 0.435 and 0.446 fF | within 0.1 fF | yes, 0.011 fF |
| vdd_sense to di and to dib | 3.440 and 3.450 fF | within 0.2 fF | yes, 0.010 fF |
| vss to di and to dib | 2.226 and 2.341 fF | within 0.2 fF | yes, 0.115 fF |
| reset to gatep and to gaten | 0.196 and 0.195 fF | alike | yes |
| equalize_p to gatep and to gaten | 0.101 and 0.075 fF | alike | 0.026 fF apart |
| di against dib, whole | 15.014 and 14.879 fF | within 2 % | yes, 0.9 % |

### Switched nets

| Net | Wire | Largest neighbours | Drawing of c078547 |
|---|---|---|---|
| pre_n | 14.28 fF | vdd 3.32, vss 3.07, vdd_sense 1.48, reset 1.26, dl 0.93, dlb 0.85 fF | 13.69 fF |
| reset | 13.92 fF | vss 3.67, bias 2.91, dl 1.50, dlb 1.31, pre_n 1.26, vdd_sense 1.18, equalize_p 1.08 fF | about 11 fF |
| equalize_p | 4.15 fF | vdd_sense 1.35, reset 1.08, vss 0.58, pre_n 0.43 fF | new net |
| sae | 14.00 fF | vdd_sense 4.69, vss 4.02, di_high 1.72, sp 0.85 fF | |
| saeb | 2.04 fF | vdd_sense 0.86, ready_n 0.73 fF | |
| col_en | 7.04 fF | col1 1.61, col1_n 1.61, vdd 1.56, vss 0.91 fF | |
| col0 | 11.02 fF | vdd 3.21, col0_n 3.01, vss 1.44, col1 1.26 fF | |
| col1 | 10.99 fF | col0_n 3.08, vss 1.93, col_en 1.61, col1_n 1.56 fF | |
| col0_n | 12.76 fF | col1 3.08, col0 3.01, vss 1.52, dl 1.46 fF | 13.37 fF at commit 9b80c69 |
| col1_n | 8.29 fF | col_en 1.61, col1 1.56, vss 1.51, vdd 1.05 fF | |
| dl | 35.40 fF | dlb 6.26, vss 4.19, vdd 4.04, gatep 2.13, bl1 1.71, reset 1.50, col0_n 1.46 fF | 36.27 fF |
| dlb | 35.44 fF | vss 7.24, dl 6.26, gaten 2.15, vdd 2.08, blb2 1.62, bias 1.49, vdd_sense 1.38 fF | 35.50 fF |

reset now reaches the compensation capacitors above the upper halves, on Metal4 under the data lines' bottom plates, and carries 1.50 and 1.31 fF to dl and dlb. Its coupling to bias was 6.6 fF while the bias and reset risers stood 0.22 um apart, and is 2.9 fF with the bias risers 2.73 um from the axis. sae was 16.4 fF while its left riser ran down to the ready gate 0.4 um from the vdd riser at the edge. The bottom plates of dl and dlb still face each other over the length of the halves at the axis, and dl and dlb carry 6.3 fF between them. dlb's 7.24 fF to vss against dl's 4.19 fF was not traced.

## Attempts

Each row is one drawing, with its offset without mismatch from `signoff sim signoff/core.toml offset --corner tt_1p20V_27C` on its extraction, or from the spec row of `signoff run signoff/core.toml` where named. The twists name the net that holds the upper track on the left in first_sd, latch_gate and latch_p_gate.

| Drawing | Offset without mismatch | di / dib | gatep / gaten |
|---|---|---|---|
| 1. New rows, twists dib, di, dib, commit a931f16 | -3.21 mV (spec row) | 14.61 / 14.69 fF | 14.17 / 13.88 fF |
| 2. The eight combinations of the three twists | -3.21 to -1.31 mV, best di, dib, di | 14.50 to 14.80 fF | |
| 3. Best twists, PMOS latch with xlatchpp inside, commit 8922e1f | -0.11 mV | 14.93 / 14.69 fF | 14.18 / 13.89 fF |
| 4. Release pull-down and equalizer driver's pull-up in halves, commit 9a763a1 | +0.150 mV (spec row) | 14.93 / 14.69 fF | 14.19 / 13.89 fF |
| 5. Bias risers 2.73 um from the axis, commit a759ebc | +0.21 mV | 14.93 / 14.69 fF | 14.16 / 13.86 fF |
| 6. sae risers 1.35 um from the edges, commit 9b80c69 | +0.283 mV (spec row) | 14.94 / 14.70 fF | 14.17 / 13.87 fF |
| 7. col0_n riser off dl | +0.83 mV | | |
| 8. as 7, twists di, di, di (kept, commit 31295e1) | +0.274 mV (spec row) | 15.01 / 14.88 fF | 14.17 / 13.87 fF |
| 8a. as 7, twists dib, dib, di (not kept) | +0.10 mV | 14.88 / 14.60 fF | |

Equalizing single couplings in the extracted netlist of drawing 1 and rerunning the offset gave the following, and in drawing 2's best the same test with vdd_sense took -1.31 mV to -0.51 mV.

| Couplings equalized in the netlist of drawing 1 with first_sd's twist turned, twists di, di, dib | Offset |
|---|---|
| none | -2.49 mV |
| tail to di and dib (0.10 fF apart) | -2.08 mV |
| di_n and dib_n to di and dib | -1.89 mV |
| vdd_sense and vss to di and dib | -1.43 mV |

A gate twist with gaten on the upper left track put a gaten gate stub 0.34 um from a gatep pin of the equalizer and was drawn untwisted, with 3.74 fF of vss on gaten against 2.79 fF on gatep, and was not kept. A detector riser at the detector's pin and a detector turned with its source outward moved the offset by under 0.3 mV. Swapping the inner device of the input row, instead of the PMOS latch's, moved drawing 2's best by +0.47 mV and that of the NMOS latch by +2.14 mV.

## Simulations on the extracted core

Each ran from the worktree on commit 62fa356 with the extraction above.

| Run | Figures |
|---|---|
| `signoff sim signoff/howlatch.toml sense_amp_block --corner ss_1p08V_105C --out build/sab_ss -j 1` | gain_first 75.68, decision_errors 0, decision_ps 2626.5, energy_fj 503.1 |
| `signoff sim signoff/howlatch.toml sense_amp_block --corner ff_1p32V_m40C --out build/sab_ff -j 1`, 44 s | gain_first 33.42, decision_errors 0, decision_ps 979.5, energy_fj 735.7 |
| `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C --out build/read_tt -j 1`, 153 s | energy_fast_pj 1.1623, energy_robust_pj 1.1431, bitline_over_vdd_mv 25.89, access_fast_ns 1.678, split_fast_mv 113.8, no errors |
| `signoff sim signoff/howlatch.toml offset --corner ff_1p32V_m40C --samples 8 --out build/off_ff -j 2`, 140 s | sigma 4.27 mV, mean -3.25 mV, widest undecided window 0.1 mV |
| `signoff sim signoff/core.toml offset --corner ff_1p32V_m40C` on commit 9b80c69, no mismatch | 0.23 mV |

By block the fast read took 0.328 pJ in control, 0.254 pJ in the timer, 0.171 pJ in the columns and 0.383 pJ in the sense amplifier. The eight samples of the trial netlists in the offset record gave means of -2.85 to -3.08 mV, and the offset without mismatch at ff is 0.23 mV, so the mean of -3.25 mV comes from the draws and not from the drawing. The sense amplifier's share stands about 0.08 pJ above the 0.30 pJ of the trial netlists, which assumed 6 fF on di and dib and 8 fF on the gates.

## Not run

The offset rows with 50 samples, offset_second, the checkerboard, read_slow, the hold bench, the crossings, the model and `signoff run signoff/howlatch.toml` were not run on this drawing. sense_amp_block ran only at ss_1p08V_105C and ff_1p32V_m40C, and the read only at tt_1p20V_27C.
