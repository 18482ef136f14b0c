# Sense timer skew, design attempts

This record lists the designs of the sense timer's skew from sae to saeb that were simulated, with the runs that gave their figures. The figures of attempts 1 to 7 come from the extracted core, built by `make extracted` from the layout of commit c83848f, and those of attempt 8 from trial netlists, as its section says. The timer, control and decoder are schematic throughout.

Two kinds of run appear. Runs of `signoff sim signoff/howlatch.toml BENCH --corner ...` (or the crossings configuration) are named by bench, corner and commit. Trial designs were simulated by hand: the decks that `signoff sim` wrote for sense_amp_block and read on commit c83848f were rerun by ngspice with the timer's subcircuits in cells.spice replaced by the trial, and read's waveforms were passed through `python3 -m howlatch.post`. Where a figure says "first read", the sense_amp_block deck was stopped at 9 ns, after its first decision. Mismatch samples of the timer were drawn by loading the kit's `mos_*_mismatch` library into the same deck with seeds 2 to 9 (or 2 to 17), so every device of the bench draws, and the skew from sae to saeb is taken.

## The first stage's time at each corner

With the release's timer and skew stages 5 um long, saeb falls long after the first stage has regenerated, so the first stage's differential after sae, for the +1 and -1 mV cycles of sense_amp_block, gives the gain that any skew would reach. The table gives the time from sae at vdd/2 at which that gain reaches 30 and 50, and the release's skew and gain (sense_amp_block, extracted core, commit c83848f).

| Corner | gain 30 at | gain 50 at | Skew of the release | gain_first of the release |
|---|---|---|---|---|
| tt_1p20V_27C | 0.896 ns | 1.018 ns | 0.852 ns | 24.4 |
| ss_1p08V_105C | 1.377 ns | 1.561 ns | 1.452 ns | 35.2 |
| ff_1p32V_m40C | 0.598 ns | 0.677 ns | 0.536 ns | 19.6 |
| sf_1p08V_m40C | 0.925 ns | 1.053 ns | 0.901 ns | 26.6 |
| fs_1p32V_105C | 0.912 ns | 1.030 ns | 0.881 ns | 25.5 |
| ss_1p08V_m40C | 1.015 ns | 1.153 ns | 1.088 ns | 38.1 |
| ff_1p08V_105C | 1.109 ns | 1.248 ns | 0.987 ns | 18.5 |

The first stage is slowest hot at the low supply, ss_1p08V_105C and then ff_1p08V_105C, and fastest at ff_1p32V_m40C. The time to a gain of 30 is 0.88 of the time to 50 at every corner, within 1 %.

In the read at ss_1p08V_105C, clock to valid data in the fast setting followed the skew about one for one: skew stages of 2.0, 2.2 and 2.6 um gave 2.859, 2.979 and 3.218 ns (hand runs of the read deck). Only that corner binds the access, so the skew there cannot grow, while at every other corner it may.

## How the designs were compared

For each design the skew at each corner was divided by the first stage's time to a gain of 50 there. A tracking skew makes that ratio the same everywhere. Because the access binds only at ss_1p08V_105C, the figure that decides is the least ratio over the six other corners divided by the ratio at ss_1p08V_105C, called the tracking margin below. A gain of 30 at every corner needs a ratio of at least 0.88 everywhere, and 3.0 ns of access allows a ratio of about 0.94 at ss_1p08V_105C, so a margin of at least 0.93 is needed to meet the gain row within the access limit. Meeting it within 2.85 ns needs about 1.05 with today's first stage. The release's stages give 0.85 (ratios 0.79 at ff_1p32V_m40C and ff_1p08V_105C, 0.93 at ss_1p08V_105C).

## Attempt 1: a held replica and starved stages without load

A replica of the amplifier's bias, one feed of 0.15u by 4u with its gate switched by sense_go and one diode of 0.15u by 4u with a source switch, ran while sense_go was low and held its level on a 6 um by 6 um MIM capacitor (54 fF) through the read. Each stage was starved by a 0.6u by 0.6u NMOS (the input pair's length) with its gate on the replica.

- The ratio spread 17 % over the seven corners and the tracking margin was 0.89 (first read, seven corners).
- The held level fell by 29 to 44 mV during the read, mostly as each starved device entered triode at the end of its fall.

## Attempt 2: wider starved devices with a gate-capacitor load

A 1u by 0.6u starved NMOS and an NMOS and a PMOS gate capacitor of 0.6u by 1u on each stage's node. A MIM load was tried as well, and spread the ratio by 38 %, since the cap corner moves the MIM apart from the transistors.

- The tracking margin was 0.92 (first read).
- Over the four reads of sense_amp_block, 8 ns apart, the skew grew from 0.684 to 0.731 ns at ff_1p32V_m40C and from 1.630 to 1.818 ns at ss_1p08V_105C. The held level lost charge at every read and the 0.7 uA feed of ss_1p08V_105C could not restore it within 4 ns.

## Attempt 3: finding the loss

- A PMOS that returns each stage's tail to vdd between reads, so that the starved gates take back their kicks, left the drift at 1.730 to 1.961 ns (ss_1p08V_105C, four reads).
- A sampling switch between a running replica and the hold capacitor left it at 1.840 to 2.119 ns.
- The replica alone, with nothing on its output, fell from 617 to 574 mV over four reads at ss_1p08V_105C with the 54 fF capacitor. Switching the feed's 0.6 um2 gate put its channel charge on the level at each read, the diode drew it off, and the feed could not return it.
- A replica that kept running through the skew and stopped only at skew_tap drifted as well, 1.826 to 2.065 ns with the capacitor and 1.895 to 2.261 ns without it, because the running diode took off part of each kick before the reset gave it back.

## Attempt 4: the feed behind a small switch, with dummies

The feed's gate was tied to vss and a 0.15u to 0.3u PMOS in series opens it, the diode's source switch was cut to 0.15u, each stage returns its tail to vdd, and NMOS dummies with their gates on the level and their channels on each stage's input and output cancelled the kicks, on a 3u by 3u capacitor (13.5 fF).

- The replica alone fell by 2 to 5 mV over four reads at ss_1p08V_105C, ff_1p32V_m40C, tt and ss_1p08V_m40C, and the skew at ss_1p08V_105C drifted from 1.761 to 1.797 ns.
- The tracking margin was 0.90. The ratio at ss_1p08V_105C stayed about 10 % above the other corners.
- A restoring inverter skewed to a low threshold gave 0.90, one skewed high 0.89, three restoring inverters 0.90, and starved devices 0.4 um long 0.88. None was kept.
- The stages' input added 27 ps to sense_go to sae at ss_1p08V_105C. A buffer in front of the first stage removed it. The release drives the first stage from fire directly with smaller switches, which costs 6 ps there.

## Attempt 5: the kicks left in

The dummies were removed. The starved gates then pull the held level down during the read by a few per cent of the supply in the first stage and about twice that in the second, more at 1.32 V, and give it back when the stages reset.

- The tracking margin rose to 0.96, with the least ratio at ff_1p08V_105C and fs_1p32V_105C. With the dummies and the same sizes it was 0.90.
- The skew moved from 1.713 to 1.718 ns over four reads at ss_1p08V_105C, and from 0.789 to 0.790 ns at ff_1p32V_m40C.
- A 3u by 3u capacitor and a 0.75u by 0.6u starved device gave a margin of 0.98. Centred for the release's access, with skew_scale 0.8, sense_amp_block gave 58.5 at ff_1p32V_m40C, 35.3 at ss_1p08V_105C, 31.9 at fs_1p32V_105C, 30.8 at ff_1p08V_105C, 39.0 at tt, 49.5 at sf_1p08V_m40C and 95.4 at ss_1p08V_m40C, with 2.973 ns of access at ss_1p08V_105C, but the skew at ss_1p08V_105C spread by 5.2 % in sigma over eight mismatch samples, against 1.6 % for the release's stages. The second stage ran with its gate 0.14 V below the held level at ss_1p08V_105C and 0.20 V below it at ff_1p32V_m40C.

## Attempt 6: more capacitor, larger devices and two replicas

| Capacitor | Starved NMOS | Replica pairs | Tracking margin | Skew sigma, 8 samples, ss_1p08V_105C |
|---|---|---|---|---|
| 5u by 5u | 1u by 0.6u | 1 | 0.95 | 3.8 % (3.0 % with only the replica drawing, 1.8 % with only the stages) |
| 5u by 5u | 1.5u by 0.6u | 1 | 0.97 | 3.6 % |
| 5u by 5u | 1.5u by 0.6u | 2 | 0.96 | 1.1 % |
| 5u by 5u | 1u by 0.6u | 2 | 0.96 | 1.2 % |

Two feeds and two diodes of the amplifier's geometry in parallel set the same level at twice the current, and average the replica's own mismatch. Restoring inverters of 0.15u in the last row saved 3 fJ and took the margin to 0.93, and were not kept.

## Attempt 7: the replica-starved skew, not kept

Commit 3d25675, and the commit after it, which changes only comments and the records. Two feeds and two diodes of the amplifier's 0.15u by 4u, the feeds behind a 0.15u switch, run while fire is low and hold their level on 37.5 fF during the read. Each of the two skew stages is starved by a 1u by 0.6u NMOS on that level, returns its tail to vdd between reads, and carries 0.4u gate capacitors whose length is 0.6 um times skew_scale. skew_scale is 1.04, set so that ff_1p08V_105C reaches a gain of 30 at about today's access. From 1.0 (commit 6e4d4e6) to 1.04 (commit 3d25675) the skew at ss_1p08V_105C grew by 27 ps and the access by 27 ps. That is about 0.68 ns for each unit of skew_scale, so about half of the skew at ss_1p08V_105C scales with it.

sense_amp_block, extracted core, commit 3d25675 (`signoff sim signoff/howlatch.toml sense_amp_block` and the crossings configuration). The skew is that of the first decision, from the bench's sae and saeb.

| Corner | gain_first | Release's gain | decision_errors | Skew | energy_fj |
|---|---|---|---|---|---|
| tt_1p20V_27C | 35.0 | 24.4 | 0 | 0.928 ns | 381.0 |
| ss_1p08V_105C | 36.2 | 35.2 | 0 | 1.441 ns | 307.3 |
| ff_1p32V_m40C | 45.2 | 19.6 | 0 | 0.661 ns | 476.0 |
| sf_1p08V_m40C | 41.3 | 26.6 | 0 | 0.999 ns | 299.8 |
| fs_1p32V_105C | 32.4 | 25.5 | 1 | 0.924 ns | 481.5 |
| ss_1p08V_m40C | 77.5 | 38.1 | 2 | 1.261 ns | 291.3 |
| ff_1p08V_105C | 30.5 | 18.5 | 1 | 1.110 ns | 312.5 |

The gain row is met at the five corners and at both crossings. Over sixteen mismatch samples the skew spread by 2.2 % in sigma at ss_1p08V_105C (mean 1.428 ns) and at tt (mean 0.921 ns), against 1.3 % for the release's stages at ss_1p08V_105C, so the timer's own mismatch takes about 31 ps of the access margin for each sigma. The release's sense_amp_block took 371.7 fJ a decision at tt. The decisions that still miss are the -1 mV cycle at fs_1p32V_105C and ff_1p08V_105C and the +1 and -1 mV cycles at ss_1p08V_m40C, as in the release. In each the split at sae already has the wrong sign or sits at the amplifier's own offset (the +1 mV cycle reaches sae as -0.79 mV at ss_1p08V_m40C, and the -1 mV cycle at fs_1p32V_105C leaves the first stage at -0.8 mV at saeb), so a longer skew does not mend them. The two misses at sf_1p08V_m40C are gone.

read, extracted core, commit 3d25675, five corners:

| Figure | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| access_fast_ns | 1.890 | 2.983 | 1.266 | 2.173 | 1.779 |
| access_robust_ns | 2.017 | 3.193 | 1.349 | 2.343 | 1.902 |
| split_fast_mv | 130.3 | 111.4 | 136.9 | 102.5 | 139.7 |
| energy_fast_pj | 1.116 | 0.887 | 1.407 | 0.887 | 1.406 |
| energy_fast_timer_pj | 0.278 | 0.211 | 0.363 | 0.218 | 0.351 |
| errors | 0 | 0 | 0 | 0 | 0 |

Clock to valid data at ss_1p08V_105C is 2.983 ns fast, against 2.979 ns in the release and the 2.85 ns that the margin asks for. The fast split is least at sf_1p08V_m40C, 102.5 mV against 100.8 mV in the release. robust_extra_split is 51.9 mV at ss_1p08V_105C and the robust read at 1.0 V has no errors.

At tt the timer took 0.278 pJ of the fast read and 0.296 pJ of the robust one, against 0.243 and 0.259 pJ in the release and a 0.20 pJ budget, and the read 1.116 and 1.091 pJ against 1.082 and 1.054 pJ. A timer-only deck at tt (the timer driven from a kit buffer with 20 fF on sae and 12 fF on saeb, hand run) split the increase: the timer took 247 fJ against 222 fJ, of which the two skew stages took 40 fJ against 27 fJ and the replica 10.5 fJ, most of it the feeds' current while fire is low.

read_slow, commit 3d25675, gave 1.147 pJ fast at tt (0.297 pJ in the timer) and 0.903 pJ at ss_1p08V_105C, 2.7 % and 1.8 % above the 12.5 ns read. The same 25 ns deck with the release's timer (hand run) gave 1.091 pJ at tt, 0.9 % above its 12.5 ns read, with 0.243 pJ in the timer. The feeds run while fire is low, so like the amplifier's own bias feed they draw current through the whole precharge and while the slice is idle, about 19 fJ more for each 12.5 ns of clock at tt. That is within the 5 % that the 25 ns read allows, but it is more than leakage.

sense_timer_block, commit 3d25675, five corners and the two crossings. The bench had stopped at its sense_amp instance, which lacked pre_n, and now drives pre_n from a kit buffer around each access. Its sense_amp is the schematic without wire loads, so its skew differs from the slice's by a few per cent.

| Corner | sense_go to sae, fast | skew | sae width | saeb rises before sae falls | Replica level | Lowest replica level during the read, below its level |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 183 ps | 936 ps | 1537 ps | 93 ps | 651 mV | 126 mV |
| ss_1p08V_105C | 291 ps | 1452 ps | 2379 ps | 103 ps | 604 mV | 100 mV |
| ff_1p32V_m40C | 124 ps | 666 ps | 1055 ps | 64 ps | 678 mV | 156 mV |
| sf_1p08V_m40C | 236 ps | 1004 ps | 1702 ps | 115 ps | 666 mV | 112 mV |
| fs_1p32V_105C | 160 ps | 932 ps | 1510 ps | 82 ps | 643 mV | 145 mV |
| ss_1p08V_m40C | 295 ps | 1270 ps | 2150 ps | 142 ps | 657 mV | 97 mV |
| ff_1p08V_105C | 189 ps | 1115 ps | 1761 ps | 95 ps | 534 mV | 127 mV |

The robust section's node moved by at most 0.8 mV in the fast setting, and the skew of the robust setting is within 8 ps of the fast one. The replica sits 7 to 13 mV below the amplifier's bias at the same corner (bias_startup, below).

control_block, commit 3d25675, five corners: end_order_ok 1, wlen_reopen 0 and col_en_reopen 0 at each.

bias_startup, commit 3d25675, five corners, with the slice idle from the start of the 100 ns supply ramp. replica_ready_ns is the time from the start of the ramp after which the replica stays within 10 mV of its final level. The supply is up at 110 ns.

| Corner | replica_ready_ns | replica_mv | bias_ready_ns | bias_mv |
|---|---|---|---|---|
| tt_1p20V_27C | 105.1 | 650.9 | 373.6 | 660.5 |
| ss_1p08V_105C | 122.9 | 604.3 | 615.6 | 616.9 |
| ff_1p32V_m40C | 101.0 | 677.8 | 254.4 | 685.1 |
| sf_1p08V_m40C | 102.8 | 666.0 | 286.7 | 672.8 |
| fs_1p32V_105C | 108.7 | 642.5 | 483.3 | 653.8 |

The new row replica_startup holds replica_ready_ns to 1000 ns, as bias_startup does for the amplifier's bias.

checkerboard, commit 3d25675: no errors in either setting at tt and ss_1p08V_105C, and gate_residue_mv 0.186 and 0.375.

## What the replica-starved skew gave, and what was left

The replica-starved skew meets the gain row at every corner of the lock and both crossings, with the least gain 30.5 at ff_1p08V_105C, with clock to valid data at 2.983 ns at ss_1p08V_105C, 4 ps over the release's. It does not give the 0.15 ns margin. To reach 2.85 ns the skew at ss_1p08V_105C must fall by about 0.13 ns to 1.31 ns, and because it tracks, every other corner's skew falls by the same 9 %, which, read off the curves of the first section and not run, would leave the gain near 24 at ss_1p08V_105C and about 20 to 30 at the other corners but ss_1p08V_m40C.

The first stage must get faster at ss_1p08V_105C, where the access binds. There it must reach a gain of 30 within 1.31 ns of sae instead of 1.38 ns, 5 % sooner, and 50 within 1.31 ns instead of 1.56 ns, 16 % sooner. Since the skew follows the first stage, the other corners need the same in proportion, the most at ff_1p08V_105C and fs_1p32V_105C: 8 to 9 % for a gain of 30 and 18 to 19 % for 50. skew_scale then re-centres the skew on the faster first stage.

The timer spends 35 fJ more a read at tt than the release, and the read energy rows move further from 1.0 pJ.

## Attempt 8: the second stage started by the first

Instead of a skew that follows the first stage, the first stage itself starts the second. A detector on di and dib (an inverter on each whose long, narrow NMOS puts its switching point at 0.51 to 0.63 V over the corners, a restoring inverter, and an AOI22 gate enabled by sae) pulls ready_n low once one of the two has fallen below that level while the other has not, and ready_n opens a 2u PMOS beside the saeb tail. saeb stays the latest start, for inputs that leave the first stage unresolved, and is made again by the stages starved from vdd of the release, 2.5 um long instead of 2.2 um. The sense amplifier was that of attempt 18 of the record of the amplifier's attempts.

First it was tried by hand on the trial netlist of attempt 18 (the old drawing's columns with the amplifier as schematic and wires at budget), the detector added to the deck that signoff sim had written. Clock to valid data in the fast setting at ss_1p08V_105C fell from 2.978 to 2.289 ns, and at tt to 1.42 ns, and the fast read at tt grew from 1.117 to 1.142 pJ. With the skew stages at 2.5 um, sense_amp_block gave a first-stage gain at saeb of 72.8 at tt_1p20V_27C, 136 at ss_1p08V_105C, 51.9 at ff_1p32V_m40C, 99.8 at sf_1p08V_m40C, 73.8 at fs_1p32V_105C, 209 at the crossing ss_1p08V_m40C and 50.4 at ff_1p08V_105C, with every decision in its cycle.

The design was then written into `cells/sense_amp.spice` and `cells/sense_timer.spice` (commit c7c9d1a) and simulated by `signoff sim` on the same trial netlist with the detector's devices added to it by hand. The trial netlist is not committed.

| Run, commit c7c9d1a, trial netlist | gain_first | decision_errors | decision_ps | energy_fj |
|---|---|---|---|---|
| sense_amp_block, ss_1p08V_105C | 138.9 | 0 | 2423 | 451.5 |
| sense_amp_block, ff_1p32V_m40C | 52.9 | 0 | 932 | 655.1 |
| sense_amp_block, crossing ff_1p08V_105C | 51.2 | 0 | 1658 | 448.8 |

| read, commit c7c9d1a, trial netlist | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| access_fast_ns | 1.414 | 2.282 | 0.926 | 1.679 | 1.302 |
| access_robust_ns | 1.532 | 2.475 | 0.998 | 1.841 | 1.389 |
| split_fast_mv | 144.2 | 122.9 | 158.7 | 111.9 | 160.3 |
| robust_extra_split_mv | 72.9 | 59.8 | 80.9 | 64.3 | 84.0 |
| energy_fast_pj | 1.120 | 0.899 | 1.395 | 0.888 | 1.427 |
| energy_robust_pj | 1.089 | 0.868 | 1.368 | 0.857 | 1.386 |
| bitline_over_vdd_mv | 15.9 | 15.5 | 16.7 | 18.4 | 12.1 |
| errors | 0 | 0 | 0 | 0 | 0 |

## Choice between the two

The replica-starved skew (attempt 7) and the early start (attempt 8) were not run on the same first stage: attempt 7 on the release's amplifier and the drawn core, attempt 8 on the amplifier of attempt 18 and the trial netlist. What decides between them does not depend on that. A skew that tracks the first stage can only be as short as the first stage's time to a gain of 30 at the slowest corner, and the access at ss_1p08V_105C then stays within a few picoseconds of 3.0 ns (attempt 7 gave 2.983 ns). The early start lets a read's split, tens of millivolts, start the second stage as soon as the first has resolved it, which took 0.7 ns off the access at ss_1p08V_105C. The timer's skew then only bounds the small inputs of sense_amp_block, for which the stages starved from vdd have room to be long at every corner. The early start draws no static current, where the replica drew about 19 fJ for each 12.5 ns of clock, and needs no start-up row. It costs about 25 fJ a read at tt, and it was kept.

## Not run

The offset, offset_second, model, noise, sensitivity and hold benches were not run on this timer, nor `signoff run` on the whole configuration, nor the read, checkerboard, bias_startup and control_block benches at the crossings. The planted faults were not run. `patch -p1 --dry-run` applies saeb_early_tap, robust_tap_tied_to_fast and robust_tap_open to commit 3d25675, the last two with a fuzz of 1, because their trailing context holds the comment of the old skew stages.

## Attempt 7: both taps in the enable gate

The timer of commit c7c9d1a fires sae four gates after sense_go in the fast setting, through two NAND2 tap selects, the NAND3 that makes sae_n and the driver, and the fast split was 111.9 mV at sf_1p08V_m40C against the 75 mV target. The design tried here makes sae_n in one complex gate of sense_go, end_n and the robust choice (robust_n or the robust tap), so the fast setting fires two gates after sense_go, with the robust chain behind a NAND2 on robust. saeb became a NAND2 of skew_tap and end_n, without sense_go.

read at sf_1p08V_m40C on the trial netlist of the core, worktree netlist not committed (run folder build/a1_read_sf): split_fast 0.017 mV and split_robust 61.2 mV. sae crossed vdd/2 377 ps after clk and the selected wordline 337 ps after it, so the fast setting fired as the wordline started. sense_go and wlen rise together and the wordline is two gates after wlen, so the fast path needs a delay of its own (doc/failures.rst).

## Attempt 8: a starved fast tap, and the skew started at sae

The fast tap became a stage that discharges through a long NMOS (fast_length 1u) with its restoring inverter, and the robust tap a second such stage (0.8u) behind a series NMOS on robust, held idle by a PMOS on robust. The skew chain started at sae.

read, trial netlist of the core, worktree netlists not committed (build/a2_read_sf, build/a2_read_tt): split_fast 68.5 mV and split_robust 184.9 mV at sf_1p08V_m40C, 105.9 and 251.1 mV at tt. The timer took 0.599 pJ of the fast read at tt. sae rose three times in the first high phase at tt, because the end of the pulse reset the skew chain and the chain then raised end_n again.

## Attempt 9: the first skew stage held until the fast tap falls

The first skew stage resets from the fast tap, not from its input, and a 0.15u by 0.5u NMOS on its own output keeps it set after sae falls. robust_length 0.45u.

| Run | Corner | split_fast_mv | split_robust_mv | robust_extra_split_mv | energy_fast_pj | energy_robust_pj | timer, fast |
|---|---|---|---|---|---|---|---|
| build/a3_read_sf | sf_1p08V_m40C | 72.81 | 170.14 | 97.34 | 0.8669 | 0.8173 | 0.1712 |
| build/a3_read_tt | tt_1p20V_27C | 111.73 | 223.90 | 112.17 | 1.0809 | 1.0377 | 0.2169 |

Both from read on the trial netlist of the core with the worktree netlist, not committed. The robust stage added 212 ps at sf_1p08V_m40C at 0.45u and about 265 ps at 0.8u, most of it in its switch, enable device and restoring inverter. The read deck of build/a3_read_sf, rerun by hand with only robust_length changed, gave split_robust 157.2 mV (extra 84.4 mV) at 0.2u and 154.4 mV (extra 81.6 mV) at 0.13u.

## Attempt 10: robust_length 0.13u, fast_length 1.05u

Commit b76830e. read, trial netlist of the core:

| Corner | split_fast_mv | split_robust_mv | robust_extra_split_mv | access_fast_ns | energy_fast_pj | energy_robust_pj |
|---|---|---|---|---|---|---|
| sf_1p08V_m40C (build/a5_read_sf) | 77.26 | 157.35 | 80.09 | 1.6028 | 0.8648 | 0.8175 |
| tt_1p20V_27C (build/a5_read_tt) | 118.00 | 203.75 | 85.75 | 1.3752 | 1.0815 | 1.0358 |

The same design with control's sense_go pull-ups narrowed from 0.55u to 0.3u (build/a4_read_tt, worktree netlist) fired sae 62 ps later at tt and gave a fast split of 159.3 mV, and was not kept.

## Attempt 11: the taps with the lighter wordline drivers

Commit 4ffcde2, which also narrows the wordline drivers' wlen inputs (`runs/read-energy-attempts.md`, attempt 8), with fast_length 1.2u because the wordline then rises about 20 ps later. saeb was a NAND2 of skew_tap and end_n.

read, trial netlist of the core, commit 4ffcde2, run folders build/a6_read_CORNER:

| Figure | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| split_fast_mv | 118.83 | 109.12 | 127.16 | 79.885 | 160.55 |
| split_robust_mv | 203.47 | 188.61 | 225.67 | 154.77 | 249.89 |
| robust_extra_split_mv | 84.646 | 79.492 | 98.509 | 74.881 | 89.346 |
| access_fast_ns | 1.3937 | 2.2811 | 0.89854 | 1.6277 | 1.3012 |
| access_robust_ns | 1.5495 | 2.531 | 0.98707 | 1.8282 | 1.4311 |
| energy_fast_pj | 1.0631 | 0.85585 | 1.3141 | 0.85218 | 1.3467 |
| energy_robust_pj | 1.0193 | 0.81261 | 1.2753 | 0.80236 | 1.2969 |
| wordline_off_ns | 0.21458 | 0.34208 | 0.14327 | 0.27231 | 0.19139 |
| errors | 0 | 0 | 0 | 0 | 0 |

The fast split is least at sf_1p08V_m40C, 79.9 mV against the 75 mV target, and the robust split there is 154.8 mV against 150 mV. The fast split is greatest at fs_1p32V_105C, 160.6 mV, as in commit c7c9d1a (160.3 mV): the starved stage does not follow the cell current between sf and fs any better than the gates it replaced. Clock to valid data at ss_1p08V_105C is 2.281 ns fast and 2.531 ns robust, 0.72 ns inside the 3.0 ns limit. The selected wordline falls below 0.35 V 0.342 ns after sae at ss_1p08V_105C, against 0.337 ns at commit c7c9d1a and the plan's 0.3 ns. Each read at 1.0 V in the same runs had no errors.

sense_timer_block on commit 4ffcde2 (build/a6_sense_timer_block) gave saeb_rise_before_sae_fall of 92.3 ps at tt_1p20V_27C but -142.7 ps fast and -328.4 ps robust at ss_1p08V_105C. The bench lowers sense_go 2.45 ns after raising it, before the pulse at ss_1p08V_105C has ended. The fast tap then falls and sae with it, but the skew stages reset only after the fast tap has fallen, so saeb rose last. In the read, where clk stays high for 6.25 ns, saeb rose 100 to 150 ps before sae fell at ss_1p08V_105C. The skew from sae to saeb was also 1.06 ns at tt and 1.79 ns at ss_1p08V_105C in that bench, against 0.94 and 1.45 ns for commit 3d25675 in the table above, because the skew now starts at sae and not two gates before it.

## Attempt 12: sense_go back in the saeb gate, and the old skew

saeb is a NAND3 of skew_tap, end_n and sense_go, with sense_go's 1.2u device at the foot of the stack, and skew_length is 2u. sense_timer_block (build/a8_stb, worktree netlist of commit fd395dc):

| Corner | sae_fast_ps | sae_robust_ps | skew_ps | skew_robust_ps | saeb_rise_before_sae_fall_ps | robust |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 360.7 | 481.4 | 901.5 | 893.6 | 90.6 | 92.3 |
| ss_1p08V_105C | 595.8 | 800.3 | 1511.8 | 1489.2 | 91.7 | 127.0 |

The 1.5 um of gate that sense_go gained slowed its edge, and the read of commit fd395dc gave a fast split of 101.7 mV at sf_1p08V_m40C and 145.4 mV at tt (build/a9_read_sf, build/a9_read_tt). fast_length 0.95u gave 85.6 and 118.8 mV (build/a10_read_sf, build/a10_read_tt, worktree netlist), and 0.85u gave 79.3 mV at sf_1p08V_m40C, which was kept.

## Design with the taps in the enable gate

Commit 0e822b9. sense_go starts the fast stage, 0.85u long, whose output fast_tap enters the gate that makes sae_n. In the fast setting sae rises as fast_tap rises. In the robust setting a second stage after fast_tap, gated by robust and at the least length, raises robust_tap, and the same gate waits for it. The skew chain starts at sae, with stages 2u long, and its first stage resets only when fast_tap falls. saeb is a NAND3 of skew_tap, end_n and sense_go.

read, trial netlist of the core, commit 0e822b9. The runs at sf_1p08V_m40C and ss_1p08V_105C are build/a11_read_sf and build/a11_read_ss, the others build/f_read_tt, build/f_read_ff and build/f_read_fs, and the crossing build/f_cross_read (`signoff/crossings/howlatch_crossings.toml`).

| Figure | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C | ss_1p08V_m40C |
|---|---|---|---|---|---|---|
| split_fast_mv | 110.20 | 98.431 | 117.83 | 79.307 | 140.28 | 86.948 |
| split_robust_mv | 195.63 | 180.01 | 216.49 | 153.92 | 230.96 | 171.85 |
| robust_extra_split_mv | 85.424 | 81.583 | 98.65 | 74.613 | 90.678 | 84.901 |
| access_fast_ns | 1.3836 | 2.2497 | 0.89413 | 1.6256 | 1.2869 | 2.1145 |
| access_robust_ns | 1.5359 | 2.4983 | 0.98341 | 1.8262 | 1.4233 | 2.3745 |
| energy_fast_pj | 1.0654 | 0.8555 | 1.3193 | 0.85018 | 1.3493 | 0.82908 |
| energy_robust_pj | 1.0224 | 0.81317 | 1.2807 | 0.80381 | 1.299 | 0.79412 |
| wordline_off_ns | 0.22175 | 0.34373 | 0.14679 | 0.27247 | 0.19427 | 0.34508 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 |

The fast split is least at sf_1p08V_m40C, 79.3 mV against the 75 mV target, and the robust split there is 153.9 mV against 150 mV. The robust setting adds at least 74.6 mV at every corner and 84.9 mV at ss_1p08V_m40C. Clock to valid data at ss_1p08V_105C is 2.250 ns fast and 2.498 ns robust, 0.75 ns inside the 3.0 ns limit. The fast split is greatest at fs_1p32V_105C, 140.3 mV: the starved stage follows the cell current between sf and fs no better than the gates it replaced (160.3 mV at commit c7c9d1a). The selected wordline falls below 0.35 V 0.344 ns after sae at ss_1p08V_105C, against 0.337 ns at commit c7c9d1a and the plan's 0.3 ns. The reads at 1.0 V in the same runs had no errors.

sense_timer_block, commit 0e822b9 (build/f_sense_timer_block):

| Corner | sae_fast_ps | sae_robust_ps | skew_ps | sae_width_ps | saeb_rise_before_sae_fall_ps | robust | stage_ps | robust_idle_swing_mv |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 306.3 | 427.8 | 901.8 | 1479.1 | 90.6 | 92.3 | 470.3 | 6.98 |
| ss_1p08V_105C | 503.0 | 708.9 | 1512.3 | 2402.5 | 99.4 | 71.3 | 777.7 | 3.43 |

robust_idle_swing_mv is now taken on robust_tap, the gated stage's output, which the bench probes in place of the old chain's first node.

control_block, commit 0e822b9 (build/f_control_block): end_order_ok 1, wlen_reopen 0 and col_en_reopen 0 at tt_1p20V_27C and ss_1p08V_105C. The column select was released 141 ps after saeb fell at tt and 233 ps after it at ss_1p08V_105C.

sense_amp_block at ss_1p08V_105C, commit 0e822b9 (build/f_sab_ss): gain_first 107.4, decision_errors 0, decision_ps 2380.9, energy_fj 435.5.

checkerboard, commit 0e822b9 (build/f_checker_tt, build/f_checker_ss): no errors in either setting at tt_1p20V_27C and ss_1p08V_105C, and gate_residue_mv 0.208 and 0.425.

Commit 0e822b9 and the commit after it, which changes comments and records only, are simulated alike.

## Not run with this design

The read at ff_1p08V_105C and tt_passives_wcs, the checkerboard outside tt_1p20V_27C and ss_1p08V_105C, the hold, offset, offset_second, model, noise, sensitivity and bias_startup benches, sense_timer_block and control_block at ff, sf and fs and at the crossings, sense_amp_block outside ss_1p08V_105C, read_slow outside tt_1p20V_27C, and `signoff run` on the whole configuration were not run. The planted faults were not run. Their patches were rewritten for the new gates and apply with `patch -p1 --dry-run` to commit 0e822b9's timer.

## The early start on the drawn core

On the extracted core of the drawing for the lighter latches, the read deck at ss_1p08V_105C was rerun by hand with the skew stages at 2.4 um and the detector's devices changed in the netlist. With the detector as drawn, clock to valid data was 2.631 ns fast and the read 0.856 pJ. With its first inverters' PMOS at 0.8u and the ready gate's NMOS at 1u it was 2.274 ns and 0.862 pJ, with the first inverters at 0.6u and 0.3u 2.335 ns and 0.862 pJ, and with the early-start tail doubled as well 2.242 ns. The drawn detector was kept, because the read energy at tt has no room for the faster one.
