# Core, drawn at the four-column width

The record holds two passes, both run on 2026-12-26 in the worktree of branch explore/layout. The last section, Drawing for the lighter latches, is the current one and describes the core as `layout/core.py` draws it at commit e19eb7c. The sections before it describe the drawing of commit 31295e1 (picture and planted fault of commit 62fa356), whose sense amplifier is that of `cells/sense_amp.spice` on main at commit c7c9d1a: attempt 18 of the offset record with the early start, the release buffer, the PMOS-only clamps and gate equalizer on equalize_p, and the two compensation capacitors. The column mux is that of the same commit, with its 1.2u/0.6u address complements. Every figure below is from the extracted core unless a row says otherwise.

The drawing before the first pass, of commit c078547, held the sense amplifier of commit c83848f. Its record is in the history of this file.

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

## Drawing for the lighter latches

The sense amplifier of main at commit 114751a lightened three pairs on di and dib: the NMOS load latch xlatchnp and xlatchnn to 0.7u/1u, drawn as fingers of 0.35u/1u, two a side, the PMOS load latch xlatchpp and xlatchpn to 4u/0.5u, drawn as halves of 2u, and the second stage's reset pair xresetp and xresetn to 1u/0.5u. The script of commit 31295e1 draws these sizes at 12.60 um by 118.22 um, and its extraction gave +1.475 mV of offset without mismatch at tt_1p20V_27C (`signoff sim signoff/core.toml offset --corner tt_1p20V_27C --out build/off0 -j 1` on commit 114751a), against the limit of 1 mV. This section describes the drawing of commit e19eb7c, which is 12.60 um by 118.85 um.

### Changes

| Change | Where | Reason |
|---|---|---|
| The two tracks of di and dib stand 0.84 um apart instead of 0.63 um, through a new parameter twist_pitch of a channel | first_sd, latch_gate, latch_p_gate | di and dib coupled over the full length of their twisted tracks |
| The halves of xinp stand 0.3 um further out from those of xinn (INPUT_SPACE), and the row now spans x 0.30 to 12.30 um | input row | the drains of xinp and xinn face each other over 3.5 um |
| The twists hold di, dib and dib on the upper left track, in that order | first_sd, latch_gate, latch_p_gate | offset without mismatch |
| sn takes the track below sae, and sp the one below sn | latch_p_gate | sae ran beside sp here and in output_gate |

The floor plan of the first pass holds above the first stage. The input row stands where it did, from y -64.38 to -67.88 um, and every row below it stands 0.21 um lower for each channel of di and dib above it, so that the first stage now ends at y -81.51 um with the sp track of latch_p_gate. The PMOS latch's row is 2.0 um high, against 3.0 um before the resize, and the NMOS latch's stays 1.0 um high. The capacitors keep their places.

| Section | y in core (um) |
|---|---|
| core_columns | 0 to -43.0 |
| bias rows | -44.6 to -53.8 |
| level shift | -54.6 to -63.6 |
| first stage, from the input row to the last track of latch_p_gate | -64.4 to -81.5 |
| second stage, from second_n to the sae track of second_gate | -82.3 to -93.9 |
| early start, ready_p and ready_n | -94.7 to -101.9 |
| output, from output_gate to the last track | -102.7 to -118.3 |

### Attempts

Each row is one drawing, with its offset without mismatch from `signoff sim signoff/core.toml offset --corner tt_1p20V_27C --out build/var_NAME -j 1` on its own extraction, where NAME is given in the row. The twists name the net that holds the upper left track in first_sd, latch_gate and latch_p_gate. The offset search closes the flip to 0.05 mV, so smaller differences carry no weight.

| Drawing | Run NAME | Offset without mismatch | di / dib | di to dib |
|---|---|---|---|---|
| 9. Script of 31295e1, twists di, di, di | build/off0 | +1.475 mV | 13.92 / 13.77 fF | 5.87 fF |
| 10. twists di, di, dib | t_di_di_dib | +0.542 mV | 13.72 / 13.69 fF | 5.67 fF |
| 11. twists di, dib, di | t_di_dib_di | +1.875 mV | 13.85 / 13.60 fF | 5.74 fF |
| 12. twists di, dib, dib | t_di_dib_dib | +0.963 mV | 13.63 / 13.50 fF | 5.54 fF |
| 13. twists dib, di, di | t_dib_di_di | +0.988 mV | 13.88 / 13.69 fF | 5.83 fF |
| 14. twists dib, di, dib | t_dib_di_dib | +0.060 mV | 13.68 / 13.61 fF | 5.63 fF |
| 15. twists dib, dib, di | t_dib_dib_di | +1.394 mV | 13.79 / 13.49 fF | 5.69 fF |
| 16. twists dib, dib, dib | t_dib_dib_dib | +0.448 mV | 13.57 / 13.40 fF | 5.48 fF |
| 17. as 14, di and dib tracks 0.84 um apart | p840 | -0.188 mV | 13.31 / 13.22 fF | 5.06 fF |
| 18. as 14, di and dib tracks 1.05 um apart | p1050 | -0.325 mV | 13.29 / 13.19 fF | 4.84 fF |
| 19. as 17, xinp 0.3 um further out | in300 | -0.538 mV | 12.92 / 13.02 fF | 4.83 fF |
| 20. as 19, twists di, di, di | s_di_di_di | +0.975 mV | 13.22 / 13.25 fF | 5.12 fF |
| 21. as 19, twists di, di, dib | s_di_di_dib | -0.063 mV | 12.97 / 13.13 fF | 4.88 fF |
| 22. as 19, twists di, dib, di | s_di_dib_di | +1.438 mV | 13.11 / 13.02 fF | 4.96 fF |
| 23. as 19, twists di, dib, dib | s_di_dib_dib | +0.422 mV | 12.84 / 12.89 fF | 4.70 fF |
| 24. as 19, twists dib, di, di | s_dib_di_di | +0.491 mV | 13.17 / 13.13 fF | 5.07 fF |
| 25. as 19, twists dib, dib, di | s_dib_dib_di | +0.975 mV | 13.05 / 12.89 fF | 4.89 fF |
| 26. as 19, twists dib, dib, dib | s_dib_dib_dib | -0.063 mV | 12.78 / 12.76 fF | 4.64 fF |
| 27. as 26, sae above vdd in latch_p_gate | sae_up | +0.363 mV | 12.78 / 12.76 fF | 4.64 fF |
| 28. as 26, sn beside sae in latch_p_gate | sae_sn | -0.500 mV | 12.78 / 12.76 fF | 4.64 fF |
| 29. as 28, twists di, di, di | u_di_di_di | +0.502 mV | 13.22 / 13.24 fF | 5.12 fF |
| 30. as 28, twists di, di, dib | u_di_di_dib | -0.500 mV | 12.97 / 13.13 fF | 4.88 fF |
| 31. as 28, twists di, dib, di | u_di_dib_di | +1.013 mV | 13.11 / 13.02 fF | 4.96 fF |
| 32. as 28, twists di, dib, dib (kept, commit e19eb7c) | u_di_dib_dib | -0.025 mV | 12.85 / 12.89 fF | 4.70 fF |
| 33. as 28, twists dib, di, di | u_dib_di_di | +0.025 mV | 13.17 / 13.13 fF | 5.07 fF |
| 34. as 28, twists dib, dib, di | u_dib_dib_di | +0.515 mV | 13.05 / 12.89 fF | 4.89 fF |
| 35. as 28, twists dib, di, dib | u_dib_di_dib | -0.975 mV | 12.92 / 13.02 fF | 4.83 fF |

Drawing 18 took 0.22 fF more off the coupling between di and dib than drawing 17, but only 0.02 fF off di's whole figure, since its risers grew and the tracks came nearer their other neighbours, and it added 0.63 um of height. Drawing 27 put sae between the di and dib tracks and vdd in latch_p_gate. It took sae to sp from 0.84 fF to 0.40 fF and to sn to 0.003 fF, but doubled sae to di and dib, to 0.89 and 0.84 fF, and was not kept. Drawing 28 leaves sae beside sn in latch_p_gate and beside sp in output_gate, and balanced the two. Drawing 32 was kept over drawing 26 for its offset once sn lay beside sae, at 0.07 and 0.13 fF more on di and dib.

### Checks

| Command | Result |
|---|---|
| `signoff run signoff/core.toml -j 2` on commit e19eb7c | SIGNOFF PASS in 47.4 s of wall time and 77.6 s of user CPU: DRC and LVS of core and core_pair, pex, offset without mismatch -0.025 mV at tt_1p20V_27C, planted fault caught |
| `python3 layout/rules.py build/gds/core.gds core` | 0 violations |
| `python3 layout/groups.py` in `make extracted` | 151 transistors grouped, 6 dummies left at the kit's default |
| `git apply --check tests/faults/latch_gate_crossed.patch` | applies, after its hunk was moved to the line where the di and dib risers now stand |
| `signoff run signoff/core.toml -j 2` on commit 108eaca, with the moved hunk | SIGNOFF PASS, offset without mismatch -0.025 mV, planted fault caught |
| `signoff run signoff/core.toml -j 2` on the merge with main, commit 3753948, folder build/signoff/core | SIGNOFF PASS, offset without mismatch +0.10 mV, planted fault caught |
| `python3 -m pytest -q tests` | 162 passed |
| `make picture` | `doc/core.png` redrawn |

`signoff run layout/drawn.toml` was not run on this drawing.

### Extracted capacitance

Each figure is the sum of every capacitor on the net in `build/extracted/core_groups.spice`, without the devices' own capacitance. The column Start is the script of commit 31295e1 with the lighter latches (drawing 9).

| Net | Wire | Partner | Wire | Apart | Between the two | Start | Drawing of 31295e1 | Budget |
|---|---|---|---|---|---|---|---|---|
| di | 12.85 fF | dib | 12.89 fF | 0.35 % | 4.70 fF | 13.92 / 13.77 fF, 5.87 fF between | 15.01 / 14.88 fF, 6.34 fF between | 6 fF each, within 2 % |
| gatep | 14.13 fF | gaten | 13.88 fF | 1.80 % | 5.34 fF | 14.16 / 13.87 fF, 2.09 % | 14.17 / 13.87 fF, 2.1 % | 8 fF each, within 2 % |
| dl | 35.40 fF | dlb | 35.47 fF | 0.2 % | 6.26 fF | | 35.40 / 35.44 fF | matched |
| sp | 8.69 fF | sn | 8.85 fF | 1.75 % | 0.97 fF | 9.08 / 8.47 fF | 9.15 / 8.54 fF | |
| di_n | 6.14 fF | dib_n | 6.56 fF | | 0.87 fF | 6.11 / 6.53 fF | 6.47 / 6.89 fF | |

The budgets of di, dib and the gates are still missed, di and dib by 6.8 and 6.9 fF. The gates now stand within 2 % of each other. Moving xinp outward took 0.03 fF off gatep and put 0.01 fF on gaten.

| Neighbour | To di | Neighbour | To dib |
|---|---|---|---|
| dib | 4.701 fF | di | 4.701 fF |
| vdd_sense | 3.194 fF | vdd_sense | 3.047 fF |
| vss | 2.276 fF | vss | 2.330 fF |
| tail | 0.933 fF | tail | 0.965 fF |
| sae | 0.455 fF | sae | 0.451 fF |
| dlb | 0.438 fF | dl | 0.448 fF |
| di_n | 0.272 fF | dib_n | 0.338 fF |
| dl | 0.188 fF | dlb | 0.209 fF |
| gatep | 0.182 fF | gaten | 0.184 fF |
| others | 0.21 fF | others | 0.22 fF |
| total | 12.846 fF | total | 12.891 fF |

| Pair | Figures | Aim | Met |
|---|---|---|---|
| pre_n to dl and to dlb | 0.932 and 0.849 fF | within 0.15 fF | yes, 0.083 fF |
| sae to di and to dib | 0.455 and 0.451 fF | within 0.1 fF | yes, 0.004 fF |
| vdd_sense to di and to dib | 3.194 and 3.047 fF | within 0.2 fF | yes, 0.147 fF |
| vss to di and to dib | 2.276 and 2.330 fF | within 0.2 fF | yes, 0.054 fF |
| sae to sp and to sn | 0.479 and 0.446 fF | | 0.84 and 0.10 fF before |
| reset to gatep and to gaten | 0.195 and 0.195 fF | alike | yes |
| equalize_p to gatep and to gaten | 0.100 and 0.075 fF | alike | 0.025 fF apart |

The switched nets moved little: pre_n 14.28 fF, reset 13.92 fF, bias 14.09 fF, tail 6.05 fF, sae 13.96 fF, equalize_p 4.15 fF, saeb 2.04 fF.

### Simulations on the extracted core

Main's sense timer and control changed while this drawing was made: sae now fires from a starved fast tap and a gated robust stage in the enable gate. The drawing was merged with main at commit 716ccf8, which leaves `layout/core.py` as it is in commit e19eb7c, and every run was repeated on the merge, commit 3753948. The runs on e19eb7c alone, with the timer of commit 114751a, are kept below it, beside two runs on drawing 9 with the same timer, which compare the two drawings.

| Commit | Run | Figures |
|---|---|---|
| 3753948 | `signoff run signoff/core.toml -j 2`, folder build/signoff/core | SIGNOFF PASS, offset without mismatch +0.10 mV at tt_1p20V_27C, planted fault caught |
| 3753948 | `signoff sim signoff/howlatch.toml sense_amp_block --corner ff_1p32V_m40C --out build/sab_ff -j 1`, 40 s | gain_first 39.89, decision_errors 0, decision_ps 982.3, energy_fj 636.6 |
| 3753948 | `signoff sim signoff/crossings/howlatch_crossings.toml sense_amp_block --corner ff_1p08V_105C --out build/sab_ffh -j 1`, 35 s | gain_first 34.57, decision_errors 0, decision_ps 1657.9, energy_fj 428.5 |
| 3753948 | `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C --out build/read_tt -j 1`, 101 s | energy_fast_pj 1.0540, energy_robust_pj 1.0198, bitline_over_vdd_mv 28.16, access_fast_ns 1.607, split_fast_mv 85.7, no errors |
| 3753948 | `signoff sim signoff/howlatch.toml offset --corner ff_1p32V_m40C --samples 8 --out build/off_ff -j 1`, 169 s | sigma 2.09 mV, mean +0.07 mV, widest undecided window 0.20 mV |
| e19eb7c | the same sense_amp_block at ff_1p32V_m40C, folder build/pre_merge/sab_ff, 53 s | gain_first 40.27, decision_errors 0, decision_ps 977.4, energy_fj 652.9 |
| e19eb7c | the same sense_amp_block at ff_1p08V_105C, folder build/pre_merge/sab_ffh, 46 s | gain_first 41.00, decision_errors 0, decision_ps 1694.7, energy_fj 444.7 |
| e19eb7c | the same read, folder build/pre_merge/read_tt, 117 s | energy_fast_pj 1.1073, energy_robust_pj 1.0858, bitline_over_vdd_mv 25.89, access_fast_ns 1.637, split_fast_mv 113.7, no errors |
| e19eb7c | the same offset, folder build/pre_merge/off_ff, 186 s | sigma 3.13 mV, mean +1.26 mV, widest undecided window 0.141 mV |
| 114751a, drawing 9 | `signoff sim signoff/howlatch.toml sense_amp_block --corner ff_1p32V_m40C --out build/base_sab_ff -j 1` | gain_first 36.57, decision_errors 2, energy_fj 638.1 |
| 114751a, drawing 9 | `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C --out build/base_read_tt -j 1` | energy_fast_pj 1.1089, energy_robust_pj 1.0877, bitline_over_vdd_mv 25.89 |

On the merge, the fast read took 0.299 pJ in control, 0.042 pJ in the row decoder, 0.226 pJ in the timer, 0.165 pJ in the columns and 0.339 pJ in the sense amplifier, and stays 0.054 pJ over its limit of 1 pJ. The first stage's gain is 39.9 at ff_1p32V_m40C and 34.6 at ff_1p08V_105C, above the limit of 30 at both.

With the timer of commit 114751a, the fast read took 0.327 pJ in the sense amplifier on the kept drawing and 0.330 pJ on drawing 9. The 1.07 and 0.88 fF taken off di and dib saved 2.8 fJ of the sense amplifier's share and 1.6 fJ of the whole fast read. The first stage's gain at ff_1p32V_m40C rose from 36.57 to 40.27. Drawing 9, with +1.475 mV of offset without mismatch at tt_1p20V_27C, missed two decisions at ff_1p32V_m40C, and the kept drawing none. Which two missed was not read. The offset bench was run with `-j 1` to hold two cores with the read beside it, and eight samples give the sigma and mean only roughly.

### Not run

The offset rows with 50 samples, offset_second, the checkerboard, read_slow, the hold bench, the model, the other corners and crossings of sense_amp_block, `signoff run layout/drawn.toml` and `signoff run signoff/howlatch.toml` were not run on this drawing. The read ran only at tt_1p20V_27C.
