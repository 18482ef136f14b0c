# Read energy on the extracted core, attempts

The rows energy_fast and energy_robust hold the energy of a one-bit read at 1.0 pJ at tt_1p20V_27C. With the first cut's amplifier and estimated wire loads the read took 0.923 and 0.939 pJ on the schematic. The capacitive input of attempt 11 of `runs/sense-amplifier-offset-attempts.md` took 0.964 and 0.981 pJ on the schematic with estimated loads. Drawn and extracted, it took 1.107 and 1.091 pJ. The figures below come from `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C` on the extracted core unless a line says otherwise.

## Attempt 1: the bias feed run only in the precharge

The bias feed of the amplifier's input reset ran all the time, so the read energy grew with the clock period, to 1.023 pJ robust at a 50 ns clock on the schematic in the review (doc/design_review.rst, RA2). The feed and the diode now run only while pre_n is low. This keeps the 25 ns and 50 ns reads from growing by the feed's current, and saves about 10 fJ at 12.5 ns, but it does not move the 12.5 ns figure that the rows hold.

## Attempt 2: control and the timer sized to their loads

The hold pull-ups of the timer's two three-input gates, its saeb stack, its robust chain and control's sense_go pull-ups were narrowed, and the skew tap retimed so that no edge moved by more than 2 %. The read went from 1.107 to 1.070 pJ fast and from 1.091 to 1.041 pJ robust (timer 0.273 to 0.243 pJ, control 0.378 to 0.370 pJ). A probe with a source on each supply terminal put most of what is left on the large loads: wlen 109 fJ, pre_n 83 fJ, saeb 73 fJ and sae 61 fJ. Of pre_n's load, about 45 to 50 fJ is the amplifier's clamps, equalizers and bias feed, estimated from their gate area.

## Attempt 3: a stop of the first stage

A first stage that keeps conducting from saeb to the fall of sae spends about 155 fJ of its 375 fJ a decision at tt. A tail that the second stage's decision opens (attempt 12 of the offset record) came too late to save it and cost gain: with a 4u tail over 8u stops, the read took 1.137 and 1.123 pJ against 1.107 and 1.091 pJ, on an extracted netlist edited by hand.

## Attempt 4: a faster first stage

A 2u by 0.5u NMOS latch and a 4u input pair (attempt 13 of the offset record) made the 10 mV decisions finish and the current fall to about 80 uA by the end of the pulse, but the 1 mV decisions still conducted through the whole pulse, and the read took 1.109 and 1.095 pJ.

## Attempt 5: wlen gated at the predecoders

The row decoder of commit c83848f gates its sixteen wordline drivers with wlen, and the read at tt_1p20V_27C of that commit spends 115 fJ through control's wlen pull-up and 14 fJ in the selected driver. Pull-ups with a 0 V source each, in a copy of the read deck, gave these shares. The runs below are `signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C,ss_1p08V_105C` on the extracted core of commit c83848f with only the decoder and control changed, none of them kept.

| Variant | Energy fast, tt | Selected wordline at vdd/2 after clk, tt | Wordline below 0.35 V after sae, ss |
|---|---|---|---|
| commit c83848f | 1.082 pJ | 267 ps | 0.279 ns |
| lower predecoders as NAND3 with wlen and an inverter, drivers as NAND2 and an inverter, control's wlen pull-ups 4u | 1.087 pJ | 308 ps | 0.402 ns |
| the same with control's wlen pull-ups 1.2u | 1.026 pJ | 397 ps | 0.472 ns |
| the same with control's wlen pull-ups 2u and stronger gates on the line | 1.052 pJ | 342 ps | 0.456 ns |

Moving wlen onto the four predecoders takes its load from about 80 fF to about 30 fF, but the selected predecode line and the predecoder's own output then swing in every access, 45 fJ at tt, and the wordline needs two more gates on both edges. The 1.026 pJ variant lost 64 mV of the fast split at tt, which would have to be bought back with a later sae.

## Attempt 6: the drivers' stacks on shared wlen foot devices

The drivers keep their wlen PMOS, and their NMOS stacks end on a foot device switched by wlen, shared by the drivers of one line, so wlen drives sixteen 0.8u PMOS gates and the foot devices in place of sixteen NMOS stacks. Same runs as attempt 5.

| Variant | Energy fast, tt | Selected wordline at vdd/2 after clk, tt | Wordline below 0.35 V after sae, ss |
|---|---|---|---|
| one 3u foot device for all sixteen, control's wlen pull-ups 2u | 1.058 pJ | 321 ps | 0.432 ns |
| four 2u foot devices, one for each upper line, pull-ups 3u | 1.064 pJ | 288 ps | 0.407 ns |
| the same with the read stop device on sae at 3u and 1u driver PMOS | 1.073 pJ | not measured | 0.342 ns |

A shared foot has to be charged through the selected stack when the wordline stops, so the stop slowed by 60 to 150 ps, and a stronger stop took back what the lighter wlen saved.

The same probes showed that each of the three unselected columns' bitlines falls by about 0.5 V at tt while the wordline is on, and takes about 16 fJ from its precharge device afterwards, so each 100 ps of wordline time after sae costs about 15 fJ. The read energy therefore does not favour any decoder that delays the stop, and none of these was kept.

## Attempt 7: the sense timer's taps in the enable gate

The timer was rebuilt to move sae to the split targets (`runs/sense-timer-attempts.md`, attempts 7 to 11). Its two NAND2 tap selects are gone, the fast tap is one starved stage on sense_go and the robust tap one gated stage after it, and one complex gate makes sae_n. sense_go now drives only the fast stage's input and the foot of the saeb gate, against about 9.6 um of gates before. The figures are from read at tt_1p20V_27C on the trial netlist of the core described in `runs/sense-timer-attempts.md` under attempt 8.

| Design | Run | energy_fast_pj | energy_robust_pj | Timer, fast | Control, fast |
|---|---|---|---|---|---|
| commit c7c9d1a | /work/scratch/r/read_tt | 1.1197 | 1.0887 | 0.2461 | 0.3387 |
| attempt 9 of the timer, worktree netlist | build/a3_read_tt | 1.0809 | 1.0377 | 0.2169 | 0.3229 |
| commit b76830e | build/a5_read_tt | 1.0815 | 1.0358 | 0.2163 | 0.3236 |

A source of 0 V on each pull-up of control and the timer, in a copy of the deck of build/a3_read_tt (the metering script of the previous probes, rerun by hand), gave the first fast read these shares: the sae driver 67.0 fJ, the saeb gate's timed pull-up 40.1 fJ against 56.7 fJ in commit c7c9d1a, the enable gate's timed pull-up 28.2 fJ against 31.9 fJ for the NAND3 it replaced, end_n's inverter 21.8 fJ against 26.8 fJ, and control's sense_go pull-up 8.4 fJ against 23.4 fJ. The tap selects' 19.4 fJ are gone. The first skew stage's reset took 13.1 fJ against 8.2 fJ, because its keeper holds against the reset until its output falls.

## Attempt 8: the wordline drivers' wlen inputs and control's wlen pull-ups

In the same probe, control's wlen pull-up took 78.8 fJ of the first read. Of that, 66.0 fJ flowed before sae rose, 2.2 fJ in the 300 ps after it, while the read stop device fights the pull-up until done rises, and 9.0 fJ later, when done clears in the precharge and the pull-up stack's inner node recharges. The fight at the read stop is therefore about 2 fJ, and wlen's own load is what costs. It is sixteen drivers' wlen PMOS (0.5u) and NMOS (0.8u) gates.

The deck of build/a5_read_tt was rerun by hand with these changes:

| Variant | Run | energy_fast_pj | energy_robust_pj | Control, fast | split_fast_mv | wordline_off_ns |
|---|---|---|---|---|---|---|
| commit b76830e | build/a5_read_tt | 1.0815 | 1.0358 | 0.3236 | 118.00 | 0.2168 |
| driver wlen NMOS 0.5u, PMOS 0.35u | build/h2_tt_d1 | 1.0677 | 1.0248 | 0.3119 | 123.11 | 0.2358 |
| driver wlen NMOS 0.5u | build/h2_tt_d2 | 1.0752 | 1.0280 | 0.3162 | 113.38 | 0.2054 |
| NMOS 0.5u, PMOS 0.35u, control's wlen pull-ups 2.4u | build/h3_tt_t1 | 1.0643 | 1.0166 | 0.3048 | 105.06 | 0.2316 |
| NMOS 0.5u, PMOS 0.4u, control's wlen pull-ups 2.4u | build/h3_tt_t2 | 1.0669 | 1.0183 | 0.3066 | 102.73 | 0.2201 |

The last was kept, since it keeps the wordline stop within 4 ps of commit b76830e. The lighter wlen rises sooner, but the narrower stacks pull the driver's gate down later, and the selected wordline reaches vdd/2 about 20 ps later, so the fast tap was moved later to match.

## Attempt 9: the read stop latch narrowed

The deck of commit 4ffcde2 at tt (build/a6_read_tt) was rerun by hand with the read stop latch's set device at 0.6u against 2u, its driving inverter's NMOS at 0.4u against 0.8u and the wlen pull-down on done at 0.5u against 1u (build/h4_tt_d). The read took 1.0585 and 1.0171 pJ against 1.0631 and 1.0193 pJ, but the wordline stop moved from 0.2146 to 0.2283 ns after sae, and it was not kept.

## Attempt 10: sense_go's pull-ups narrowed

With control's sense_go pull-ups at 0.3u against 0.55u (build/a4_read_tt, worktree netlist), the read took 1.0740 and 1.0389 pJ, but sae came 62 ps later and the fast split was 159.3 mV at tt. It was not kept.

## Where it stands

Commit 0e822b9 holds the timer of `runs/sense-timer-attempts.md` (design with the taps in the enable gate) and the wordline drivers and wlen pull-ups of attempt 8. read at tt_1p20V_27C on the trial netlist of the core (build/f_read_tt), against commit c7c9d1a on the same netlist:

| Block | Fast, c7c9d1a | Fast, 0e822b9 | Robust, 0e822b9 | Budget of the plan |
|---|---|---|---|---|
| Control | 0.3387 | 0.3100 | 0.3112 | 0.15 |
| Row decoder and wordline | 0.0428 | 0.0420 | 0.0270 | 0.05 |
| Sense timer | 0.2461 | 0.2156 | 0.2255 | 0.20 |
| Core columns | 0.1858 | 0.1795 | 0.1424 | 0.10 |
| Sense amplifier and output latch | 0.3249 | 0.3330 | 0.3163 | 0.20 |
| Total | 1.1197 | 1.0654 | 1.0224 | 0.70 |

Control, timer and decoder take 0.568 pJ of the fast read against 0.631 pJ, and the read is 1.065 and 1.022 pJ against the 0.95 pJ design target and the 1.0 pJ limit. read_slow at tt_1p20V_27C (build/f_slow_tt) gave 1.0776 and 1.0353 pJ, 1.1 % and 1.3 % above the 12.5 ns read.

In the probe of attempt 7, before the drivers were narrowed, most of what control took was charge on lines it drives into other blocks: wlen 66 fJ, pre_n 62 fJ into the core, col_en 38 to 44 fJ and its own access_n 35 fJ. The timer's largest shares are the sae and saeb loads in the sense amplifier, 67 and 40 fJ. Cutting these further means lighter loads in the core and the sense amplifier, or the wlen gating that attempts 5 and 6 found no better, and the earlier stop of the wordline that an earlier sae gives is already taken.

## Sense amplifier

The attempts below start from the amplifier of commit c7c9d1a, with the early start, on the trial netlist of the core: the old drawing's columns with the amplifier as schematic, its wires at budget. Its read at tt_1p20V_27C gave 1.1197 pJ fast and 1.0887 pJ robust, of which the amplifier 0.3249 and 0.3150 pJ (`signoff sim`, run folder /work/scratch/r/read_tt). A meter on every pull-up of the core in that read (/work/scratch/m_core.txt) put 133 fJ on the precharge of the low one of di and dib and 48 to 57 fJ on the PMOS latch.

The waveforms of the same deck rerun by hand with more nodes saved (build/probe_e0) show where the first stage's charge goes. sae drops di and dib together to about 0.67 V within 0.2 ns, the low side then falls to ground and the high side climbs back to vdd through the PMOS latch by about 0.9 ns after sae. The amplifier's current after that is under 20 uA, because the input gates sit at 0.26 to 0.42 V through the decision, so the high side's input device hardly conducts. The charge is therefore that of about 90 fF on each of di and dib, taken once from vdd to ground on the low side and once back up from the dip on the high side. A stop of the first stage after the decision would save little, since the low side is already at about 0.2 V when the detector's output falls, 0.4 ns after sae. The attempts cut the capacitance instead, most of which is the gates of the two latches and of the second stage's reset pair.

Unless a line names `signoff sim`, the figures come from the read deck of /work/scratch/r/read_tt and the sense_amp_block decks of /work/scratch/r/sab_ff and /work/scratch/r/sab_ffh, rerun by ngspice with the devices of the trial netlist edited (`build/trials/NAME_DECK` in the worktree), and the read's figures from `python3 -m howlatch.post read` on their waveforms. The same decks unedited gave a gain of 52.88 at ff_1p32V_m40C, the figure of their signoff run.

### Attempt 11: a lighter PMOS latch

| PMOS latch | Amplifier, fast | Read, fast | Read, robust | gain_first, ff_1p32V_m40C | gain_first, ff_1p08V_105C |
|---|---|---|---|---|---|
| 6u/0.5u (c7c9d1a) | 0.3249 pJ | 1.1197 pJ | 1.0887 pJ | 52.88 | 51.25 |
| 5u/0.5u | 0.3162 pJ | 1.1110 pJ | 1.0797 pJ | 49.34 | not run |
| 4u/0.5u | 0.3078 pJ | 1.1026 pJ | 1.0714 pJ | 42.77 | 45.23 |

Each micron of the PMOS latch costs about 8.5 fJ a read, but the gain falls below its target of 50 with it.

### Attempt 12: the NMOS latch and the reset pair lightened with the PMOS latch

The NMOS latch at L = 1 um puts more gate on di and dib than it adds to the regeneration, and the reset pair of the second stage hangs on the same nodes, so both were cut with the 4u PMOS latch.

| PMOS latch | NMOS latch | Reset pair | Amplifier, fast | Read, fast | Read, robust | gain_first, ff_1p32V_m40C |
|---|---|---|---|---|---|---|
| 4u/0.5u | 1.4u/1u | 1.4u/0.5u | 0.2939 pJ | 1.0883 pJ | 1.0569 pJ | 47.99 |
| 4u/0.5u | 1u/1u | 1.4u/0.5u | 0.2845 pJ | 1.0793 pJ | 1.0479 pJ | 51.54 |
| 4u/0.5u | 1.4u/1u | 1u/0.5u | 0.2902 pJ | 1.0846 pJ | 1.0530 pJ | 53.36 |
| 4u/0.5u | 1u/1u | 1u/0.5u | 0.2804 pJ | 1.0752 pJ | 1.0435 pJ | 58.06 |
| 3u/0.5u | 1u/1u | 1u/0.5u | 0.2727 pJ | 1.0675 pJ | 1.0360 pJ | 48.93 |
| 4u/0.5u | 0.7u/1u | 1u/0.5u | 0.2734 pJ | 1.0681 pJ | 1.0368 pJ | 61.51 |
| 3u/0.5u | 0.7u/1u | 1u/0.5u | 0.2659 pJ | 1.0606 pJ | 1.0287 pJ | 53.62 |

Both cuts raise the gain as well as saving energy, so the gain that the PMOS latch gave up comes back. With the 4u, 1u and 1u sizes the gain at ff_1p08V_105C was 62.50, and the meter of the read put 98 to 99 fJ on the low side's precharge and 21 fJ on each PMOS latch half. The 3u PMOS latch with the 0.7u NMOS latch passed every corner but one: at sf_1p08V_m40C the +1 and -1 mV decisions did not reach dout (`signoff sim`, build/H1_sab), as in attempt 16 of the offset record. At the same corner a 3.5u PMOS latch decided all four (by hand, high node 0.71 V below vdd at saeb against 0.74 V with 3u and 0.69 V with 4u), which leaves too little margin for 4 fJ.

### Attempt 13: the second stage, the output driver and the tail

Each on top of the 4u, 1u and 1u sizes of attempt 12.

| Variant | Amplifier, fast | Read, fast | Read, robust | Other figure |
|---|---|---|---|---|
| set latch 1.5u/0.25u, hold latch 0.7u/0.5u | 0.2753 pJ | 1.0702 pJ | 1.0385 pJ | decision 2494.7 ps at ss_1p08V_105C, 2498.3 ps without them (`signoff sim`, build/G1_sab) |
| as above, dout driver 1u and 0.5u | 0.2729 pJ | 1.0677 pJ | 1.0358 pJ | decision 2496.4 ps at ss_1p08V_105C |
| first-stage tail 4u, NMOS latch 0.7u/1u | 0.2703 pJ | 1.0602 pJ | 1.0284 pJ | gain 55.34 at ff_1p32V_m40C, against 61.51 with the 6u tail |

The second stage and the driver save 5 and 2.5 fJ, and the second stage's pairs would move the offset of the second stage, whose row needs the 50 samples of offset_second, so neither was kept. The 4u tail saves its gate on sae in the timer's share but costs a tenth of the gain, and it was not kept either.

### The design kept

The 4u PMOS latch, the 0.7u NMOS latch and the 1u reset pair of attempt 12 are in `cells/sense_amp.spice`, with attempt 19 of the offset record giving their gain, decisions and offset at every corner. The read on the trial netlist with them (`signoff sim`, build/K1_read), against c7c9d1a on the same netlist (/work/scratch/r/read_*):

| Figure | c7c9d1a | Attempt 8 kept |
|---|---|---|
| Read at tt_1p20V_27C, fast | 1.1197 pJ | 1.0680 pJ |
| Read at tt_1p20V_27C, robust | 1.0887 pJ | 1.0368 pJ |
| Amplifier at tt_1p20V_27C, fast | 0.3249 pJ | 0.2734 pJ |
| Amplifier at tt_1p20V_27C, robust | 0.3150 pJ | 0.2619 pJ |
| Amplifier, fast, at ss, ff, sf and fs | 0.265, 0.417, 0.259, 0.427 pJ | 0.227, 0.345, 0.223, 0.355 pJ |
| Clock to valid data, fast, ss_1p08V_105C | 2.2815 ns | 2.2399 ns |
| Highest bitline above vdd, worst corner | 18.38 mV (sf) | 18.38 mV (sf) |
| Read errors, five corners and 1.0 V | 0 | 0 |

The amplifier's read at tt fell by 52 fJ, and the read stays above 1.0 pJ by 0.068 and 0.037 pJ. Of the amplifier's remaining 0.27 pJ, about 100 fJ is the precharge of the low one of di and dib, 43 fJ the early start charging the second stage, 30 fJ the release buffer and 19 fJ equalize_p, as metered with the 1u NMOS latch of attempt 8 (build/trials/meter_B).

## The drawn core

The attempts below run on the real extraction of the drawn core (12.60 um by 119.62 um, `build/extracted/core_groups.spice` of the layout then being rebalanced), not on the trial netlist. For trial sizes of the drawn cells the extracted devices were edited with the schematic, with each edited device's drain and source area and perimeter scaled to its new width. Figures marked by hand come from the run folder's deck rerun by ngspice with only the named devices changed (`build/trials/NAME` in the worktree) and `python3 -m howlatch.post read` on its waveforms. The others come from `signoff sim signoff/howlatch.toml`.

### Commit 118f41a on the drawn core

read at tt_1p20V_27C (build/E0_read_tt) gave 1.0541 pJ fast and 1.0213 pJ robust: control 0.2990, sense timer 0.2239, row decoder 0.0421, core columns 0.1644 and sense amplifier 0.3408 pJ of the fast read. read at sf_1p08V_m40C (build/E0_read_sf) gave a fast split of 58.6 mV and a robust one of 120.1 mV, against the 75 and 150 mV targets. The same cells in the deck of ss_1p08V_105C, by hand (build/trials/E0ss), gave clock to valid data of 2.629 ns fast and 2.886 ns robust. sense_amp_block at tt_1p20V_27C on a copy of the commit with the same extraction (build/mainref/build/E0_sab_tt) gave a gain of 53.62 and missed both 1 mV decisions, as the drawing's offset does.

The read bench takes the worst of two reads in each setting. The second fast read is 23 fJ above the first, because the column address falls inside its cycle and the complement col0_n, about 22 fF with its wire, takes 31.7 fJ from the core's supply. A meter on every pull-up of control, the timer, the decoder and the core (the metering scripts of attempt 7, build/meter) put the largest shares of that read on the sae driver (77.1 fJ), control's wlen pull-up (66.2 fJ), its pre_n pull-up (55.7 fJ), the saeb gate (38.8 fJ), the column select pull-up (35.5 fJ), access_n (34.7 fJ), the enable gate's pull-up on sae_n (28.1 fJ), the precharge of di (101.6 fJ), the release buffer's reset (39.4 fJ) and the early start (45.6 fJ).

The waveforms of the same read show what the amplifier spends. From 0.9 to 1.7 ns after clk its supply carries 100 to 170 uA. That is the PMOS latch restoring the high one of di and dib from its dip to 0.72 V, and then the second stage, whose output on the side that the first stage set low rises over about 0.3 ns while the other side's reset device, its gate on the high first-stage node, holds its output low against the set latch. The high side's input gate sits at 0.32 V through the decision, so little current flows through the input pair.

### Attempt 14: control and the timer sized to their loads

Control's three series pull-ups of col_en went from 3u to 2u, the sae driver from 4u and 2u to 3u and 1.5u, the saeb gate's stacks from 2.4u to 1.8u and its timed pull-up from 2u to 1.2u, and the enable gate's timed pull-up from 1u to 0.8u. By hand (build/trials/T1): 1.0389 and 1.0047 pJ, control 0.2895 and timer 0.2176 pJ of the fast read, fast split 84.6 mV.

### Attempt 15: the second stage and the output driver

The sizes of attempt 13 (set latch 1.5u/0.25u, hold latch 0.7u/0.5u, dout driver 1u and 0.5u), with the release buffer's pull-up at 0.22u/0.25u. By hand (build/trials/T2): 1.0486 and 1.0156 pJ, amplifier 0.3354 pJ of the fast read. The release buffer's reset still took 39.2 fJ in the later meter, so that node's charge is capacitive.

### Attempt 16: the column select decode and the precharge

On top of attempts 14 and 15, the mux's select stacks at 0.8u, the precharge pull-ups at 0.3u, control's wen pull-ups at 1u and its pre_n pull-downs at 0.7u, and the timer inverter's PMOS at 0.6u. By hand (build/trials/T3): 1.0186 and 0.9887 pJ, but the fast split fell to 72.9 mV at tt, because the select stacks open the mux later (doc/failures.rst). Without the select stacks (build/trials/T4a): 1.0239 and 0.9921 pJ, split 84.6 mV.

### Attempt 17: a lighter wlen

The drivers' wlen PMOS at 0.3u and control's wlen pull-ups at 2u, with the first-stage tail at 5u, on top of build/trials/T4a. By hand (build/trials/T4b): 1.0137 and 0.9812 pJ, but the fast split fell to 76.6 mV and the wordline stop moved from 0.2246 to 0.2489 ns after sae. Not kept.

### Attempt 18: the taps moved to the split targets

With commit 118f41a's taps the split at sf_1p08V_m40C was 58.6 and 120.1 mV on the drawn core. Moving the taps later costs no energy at tt: the amplifier spends less on a larger split (the high node dips less and the second stage's contest is shorter) about as fast as the bitlines spend more. On top of build/trials/T4a, by hand:

| fast_length, robust_length | Run | Corner | split_fast_mv | split_robust_mv | energy_fast_pj | energy_robust_pj |
|---|---|---|---|---|---|---|
| 0.85u, 0.13u | build/trials/T4a | tt_1p20V_27C | 84.64 | 158.53 | 1.0239 | 0.9921 |
| 1.1u, 0.35u | build/trials/T5tt | tt_1p20V_27C | 106.68 | 192.26 | 1.0201 | 0.9949 |
| 1.1u, 0.35u | build/trials/T5sf | sf_1p08V_m40C | 70.58 | 143.20 | | |
| 1.2u, 0.45u | build/trials/T6sf | sf_1p08V_m40C | 76.57 | 152.46 | | |

The same sizes at 1.2u and 0.45u in the worktree (`signoff sim`, build/E1_read_tt and build/E1_read_ss) gave 1.0088 and 0.9868 pJ at tt, with split 117.6 mV, and clock to valid data 2.737 and 3.064 ns at ss_1p08V_105C. sense_amp_block gave a gain of 50.57 at tt_1p20V_27C and 80.24 at ss_1p08V_105C (build/E1_sab_tt, build/E1_sab_ss) and missed both 1 mV decisions at each, as commit 118f41a does on this extraction.

At ss_1p08V_105C the early start hardly shortens the read: the detector on the low first-stage node passes half the supply only when that node is near 0.15 V, about 0.7 ns after sae, the second stage's output then rises slowly against the other side's reset device, and dout follows saeb by 0.3 ns (build/trials/P1, the deck of build/E1_read_ss with the amplifier's nodes saved).

### Attempt 19: the read stop latch, the release latch and the timer's gates

On the deck of build/E1_read_tt, by hand: the saeb gate's stacks at 1.5u and its sense_go device at 0.6u, the enable gate's stacks at 1.2u, the column release latch's set device at 0.6u and the read stop latch's at 1.6u gave 1.0075 and 0.9837 pJ (build/trials/T8a), wordline stop 0.2276 ns after sae. With fast_length at 1.35u as well, 1.0061 and 0.9848 pJ (build/trials/T8b).

### Attempt 20: the first-stage tail, the equalizer's release and the address pull-ups

On build/trials/T8b, by hand: the first-stage tail at 5u gave 1.0017 and 0.9808 pJ (build/trials/T9) and a gain of 48.94 at tt_1p20V_27C (build/trials/T9sab, the deck of build/E1_sab_tt). The tail at 4u, the equalizer's release pull-up xequaloffp at 2u and the select decode's address pull-ups at 0.22u gave 0.9922 and 0.9732 pJ at tt (build/trials/T10tt) and clock to valid data 2.815 ns fast at ss_1p08V_105C (build/trials/T10ss). The address pull-ups only hold an unselected select_n during the access, and col_en's pull-up still opens and releases the select.

### The design kept on the drawn core

The sizes of attempts 14 to 16 without the select stacks, attempt 19, and attempt 20's tail at 4u and address pull-ups at 0.22u, with the taps at fast_length 1.3u and robust_length 0.5u. The release buffer's pull-up and xequaloffp stay at 0.3u/0.13u and 3u. With 0.22u/0.25u and 2u the checkerboard at ss_1p08V_105C read without errors but left 0.787 mV between the input gates against the 0.5 mV gate_residue row (build/G_cb_ss). With them taken back it left 0.690 mV (build/H_cb_ss), so the row is still missed on this design, and the cause was not found (doc/failures.rst). The checkerboard at sf_1p08V_m40C, run before they were taken back (build/G_cb_sf), read without errors with 0.122 mV left. The drawn cells' new sizes are in `cells/` and in the edited extraction, and the layout has not been redrawn to them.

read on the edited extraction, `signoff sim`. The column at tt_1p20V_27C is the kept design (build/H_read_tt). The other four corners were run before the two devices above were taken back (build/G_read_a for sf and fs, build/G_read_b for ss and ff), and its tt run gave 0.9870 and 0.9656 pJ, split 117.06 and 208.94 mV.

| Figure | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| energy_fast_pj | 0.9885 | 0.7945 | 1.2139 | 0.7921 | 1.2420 |
| energy_robust_pj | 0.9667 | 0.7702 | 1.1986 | 0.7625 | 1.2196 |
| split_fast_mv | 118.31 | 105.05 | 126.99 | 76.16 | 155.44 |
| split_robust_mv | 210.24 | 189.25 | 229.76 | 151.01 | 262.38 |
| robust_extra_split_mv | 91.93 | 84.20 | 102.76 | 74.85 | 106.93 |
| access_fast_ns | 1.6975 | 2.7851 | 1.0964 | 1.9747 | 1.5891 |
| access_robust_ns | 1.9106 | 3.1065 | 1.2452 | 2.2064 | 1.7782 |
| wordline_off_ns | 0.2264 | 0.3521 | 0.1464 | 0.2794 | 0.1926 |
| bitline_over_vdd_mv | 24.62 | 22.17 | 28.08 | 25.78 | 24.05 |
| errors | 0 | 0 | 0 | 0 | 0 |

The reads at 1.0 V in the same runs had no errors. The energy row holds at the typical corner only. The read bench prints, for each block, the largest share over the reads of a setting, so its block figures do not add up to the total. Integrated over each read's own cycle from the runs' waveforms, the worst fast read at tt_1p20V_27C, the one whose cycle holds the column address change, took:

| Block | Commit 118f41a (build/E0_read_tt) | Kept (build/H_read_tt) | Budget of the plan |
|---|---|---|---|
| Control | 0.2969 | 0.2799 | 0.15 |
| Row decoder and wordline | 0.0271 | 0.0273 | 0.05 |
| Sense timer | 0.2239 | 0.1957 | 0.20 |
| Core columns | 0.1644 | 0.1691 | 0.10 |
| Sense amplifier and output latch | 0.3408 | 0.3155 | 0.20 |
| Total | 1.0534 | 0.9877 | 0.70 |

sense_amp_block, before the two devices were taken back (build/G_sab_tt, build/G_sab_ss): gain_first 44.95 at tt_1p20V_27C and 70.25 at ss_1p08V_105C, against 53.62 for commit 118f41a at tt on the same extraction, and both 1 mV decisions missed at each corner, as they are for commit 118f41a. The 10 mV decisions took 1351 and 2140 ps.

control_block at tt_1p20V_27C and ss_1p08V_105C (build/G_ctl): end_order_ok 1, wlen_reopen 0 and col_en_reopen 0 at both, and the column select released 157 ps after saeb fell at tt.

sense_timer_block at tt_1p20V_27C and ss_1p08V_105C (build/H_tim): saeb rose 72.7 and 74.9 ps before sae fell at tt in the fast and robust settings, and 97.8 and 217.3 ps before it at ss. The skew from sae to saeb was 888 ps at tt and 1491 ps at ss.

offset_second at fs_1p32V_105C with 8 samples (build/H_off2_fs) gave a sigma of 0.750 mV against the 1.0 mV row and the plan's 0.5 mV target. Every sample's offset lay between +0.09 and +2.42 mV, and the undecided window was 0.40 to 0.58 mV wide. The same bench was not run on commit 118f41a in this work. With the input pair and load latch matched, the samples therefore share an offset of about +1.2 mV. The lower first-stage gain of the 4u tail at fs, the hardest corner for the gain, is the likely cause, but it was not run apart, and the second stage's sizes, the tail and the timer changed together.

read_slow at tt_1p20V_27C (build/H_slow_tt) gave 1.0012 and 0.9789 pJ, 1.3 % above the 12.5 ns read in both settings, with no errors. The read at a 25 ns clock is therefore still 1.2 fJ above 1.0 pJ in the fast setting.

## Gate residue after the cuts

The checkerboard at ss_1p08V_105C on commit 14ebac5, which holds the cuts of attempts 14 to 20 with the second stage's latch at its earlier size and the skew stages at 2.4u, read without error but left 0.689 mV of the last access between the input gates as pre_n rose (`signoff sim signoff/howlatch.toml checkerboard --corner ss_1p08V_105C`, drawn core), against 0.5 mV for the row gate_residue. At ss_1p08V_m40C it left 0.400 mV. Six variants were rerun by hand from that run's deck, with the named devices of the extracted netlist and of control changed and nothing else.

| Variant | gate_residue_mv |
|---|---|
| commit 14ebac5 | 0.689 |
| the data-line precharge pull-ups at 0.4u | 0.549 |
| every precharge pull-up at 0.4u | 0.568 |
| control's pre_n pull-downs at 1u | 0.641 |
| every precharge pull-up at 0.4u and the pre_n pull-downs at 1u | 0.526 |
| the first-stage tail at 6u | 0.689 |
| the first-stage tail at 6u and the data-line precharge pull-ups at 0.4u | 0.549 |

The tail plays no part. The restore of the data lines does: a write leaves one data line near ground, and what is left of the data lines' difference when the gates float reaches them through the coupling capacitors. None of the variants reached 0.5 mV, and each would take back part of the 5 fJ by which the fast read stays under 1.0 pJ, so the design keeps the cuts and the row stands in `signoff/pending`. A wider data-line equalizer in the amplifier, which clears the difference without restoring both lines, was not run.

## Reads that change the row

The read bench of commit 7995830 reads eight times: four reads on row 15 that move only the column, and four that swap row 15 with row 0 (all four row bits) and column 1 with column 2, in both settings. Every input moves 1 ns before the rising edge, and each read's energy is taken from its own input change to the next. On that commit the worst read took 1.1165 pJ fast and 1.1120 pJ robust at tt_1p20V_27C, against 0.962 to 0.992 pJ for the reads that keep the row (`signoff sim signoff/howlatch.toml read --corner tt_1p20V_27C`). A meter on every vdd terminal of the same deck put the excess in the row decoder, which took 154 fJ in the read from row 15 to row 0 and 123 fJ in the read back, against 27 fJ with the row held.

| Part of the decoder, read 4 (row 15 to 0) | Energy |
|---|---|
| four address complements | 46 fJ |
| predecoders' NAND outputs | 25 fJ |
| the two predecode lines that rise | 52 fJ |
| wordline driver, every read | 27 fJ |

In control, wlen's pull-up took 66 fJ of every read, pre_n's 54 fJ, col_en's 33 fJ and access_n's 31 fJ, and in the timer the sae driver 70 fJ. The three attempts below were built side by side from commit 7995830, each in a worktree of its own, and run on the read deck with the cells changed, by hand or by `signoff sim`. Each run folder named below lies in the build folder of its worktree and was not kept in the repository.

### Attempt 21: the decoder sized to its loads

The topology stays: address complements, two 2-to-4 predecoders of a NAND2 and an inverter, and a NAND3 of wlen, lower and upper with an inverting driver for each wordline. About fifty variants were run at tt_1p20V_27C (build/var), each of them also at sf_1p08V_m40C where it moved the wordline.

| Variant | energy_fast_pj | energy_robust_pj | Decoder, worst read | split_fast_mv, tt | wordline_off_ns, tt |
|---|---|---|---|---|---|
| commit 7995830 | 1.1165 | 1.1120 | 151.9 fJ | 118.3 | 0.2265 |
| complements 0.3u and 0.15u | 1.1044 | 1.1116 | 149.3 fJ | 118.3 | 0.2265 |
| predecoder NAND 0.3u and 0.5u, line inverter 1u and 0.5u | 1.0906 | 1.0861 | 125.8 fJ | 118.4 | 0.2265 |
| driver line inputs 0.6u | 1.1029 | 1.0960 | 136.4 fJ | 105.1 | 0.2237 |
| lines 0 as a NOR2 of the true bits | 1.1148 | 1.1103 | 150.5 fJ | 118.3 | 0.2265 |
| wordline driver PMOS 1.2u | 1.1119 | 1.1052 | 145.9 fJ | 118.0 | 0.1958 |
| all of these but the NOR2, driver wlen inputs 0.3u and 0.4u | 1.0570 | 1.0517 | 96.1 fJ | 113.9 | 0.2036 |
| the same with wlen's pull-ups at 1.8u | 1.0534 | 1.0436 | 96.0 fJ | 95.5 | 0.2005 |
| driver at 0.5u and 0.5u, line inputs 0.4u, wlen inputs 0.2u, fast tap 1.25u (commit 052f1ca) | 1.0138 | 1.0068 | 66.4 fJ | 115.1 | 0.1947 |
| line inverter PMOS 1u, complement PMOS 0.4u, fast tap 1.3u (commit 1604517) | 1.0187 | 1.0131 | 71.7 fJ | 120.5 | 0.1936 |

Smaller complements alone made the read back from row 0 worse: the true bits rise first, and lines 1 and 2 glitch until the complement falls, about 22 fJ. The complements are therefore skewed to fall faster than they rise. The wordline driver at 2.5u and 1.2u was the bottleneck: at 0.5u and 0.5u its input is light, so the selected wordline both rises and stops sooner, and that slack paid for lighter wlen inputs and a narrower read stop device on wlen. With the address moving at the clock edge itself, commit 052f1ca gave only 49.1 mV of fast split at sf_1p08V_m40C, because the new predecode line came about 70 ps after wlen. The stronger line pull-up and complement pull-ups of commit 1604517 bring that to 65.3 mV for about 5 fJ (against 73.3 mV on commit 7995830).

### Attempt 22: wlen in the predecoders

The plan's decoder gates wlen in the predecoders, so that every access raises and lowers one line of each and a row change costs no more in lines. Built with wlen in both predecoders, in the lower ones only, and as a block select of wlen and each upper line, each arrangement adds two gates to the wordline's rise and to its stop. The fast split at tt fell by 17 to 79 mV and the wordline stopped 52 to 122 ps later, and none saved more than 18 fJ. A transmission gate from wlen to four block enables, with a hold device on each, saved most (commit aa86bfb, 1.0862 and 1.0827 pJ), but its access at ss_1p08V_105C grew from 2.766 to 2.807 ns, and it is pass-gate logic, not the static CMOS gates of the specification's decoder. It was not kept. Of its 30 fJ, about 17 fJ came from the complement and predecoder sizes that attempt 21 also takes.

### Attempt 23: control and the timer beyond wlen

Control's column select became a two-input NOR of the delayed access and the release latch, which drops the access_n pull-up and pull-down from its stack (about 10 fJ) and lets the select fall three gates after the end of a write, still well ahead of wlen. The read stop and column release latches went to the least width, the access pull-down pair from 3u to 2.6u, and in the timer the first skew stage's keeper got a foot device that opens during the reset, the two end stages became one of 2.3u, and the robust and end inverters were narrowed (commit e672307). The worst read took 1.0785 and 1.0771 pJ. A narrower sae driver and saeb pull-up saved another 5 fJ but stopped the wordline later at ss_1p08V_105C and cut saeb's lead over the fall of sae, and merging the two skew stages saved 7 fJ but moved saeb by 75 ps at ss_1p08V_105C. Neither was kept.

### The design kept

Attempts 21 (commit 1604517) and 23 (commit e672307) together, merged as commit f0faa8c, with the fixed wlen load of control_block and the offset fixture cut from 48 to 25 fF for the lighter driver inputs. `signoff sim signoff/howlatch.toml read` at the five corners (build/f_read):

| Figure | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| energy_fast_pj | 0.9799 | 0.7978 | 1.2088 | 0.7915 | 1.2366 |
| energy_robust_pj | 0.9780 | 0.7888 | 1.2069 | 0.7772 | 1.2387 |
| split_fast_mv | 124.81 | 106.99 | 135.44 | 82.89 | 162.52 |
| split_robust_mv | 214.04 | 186.21 | 231.00 | 157.41 | 268.88 |
| robust_extra_split_mv | 89.23 | 79.22 | 95.56 | 74.51 | 106.36 |
| access_fast_ns | 1.6880 | 2.7632 | 1.0866 | 1.9595 | 1.5849 |
| access_robust_ns | 1.8982 | 3.0867 | 1.2261 | 2.2002 | 1.7750 |
| wordline_off_ns | 0.1921 | 0.3157 | 0.1238 | 0.2433 | 0.1656 |
| bitline_over_vdd_mv | 25.05 | 22.49 | 27.95 | 25.25 | 23.66 |
| errors, and at 1.0 V | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

Each read at tt_1p20V_27C, integrated over its own window from the same waveforms:

| Read | Row, column, setting | Total (fJ) | Control | Decoder | Timer | Core columns | Sense amplifier |
|---|---|---|---|---|---|---|---|
| 0 | 15, 0, fast | 889.8 | 235.4 | 19.2 | 181.5 | 135.8 | 317.5 |
| 1 | 15, 1, fast | 892.6 | 236.8 | 13.4 | 185.1 | 135.1 | 321.7 |
| 2 | 15, 0, robust | 922.3 | 237.9 | 13.6 | 193.3 | 178.3 | 298.9 |
| 3 | 15, 1, robust | 900.8 | 238.2 | 13.6 | 196.4 | 149.6 | 302.6 |
| 4 | 0, 2, fast | 979.9 | 236.2 | 71.6 | 189.3 | 165.4 | 317.0 |
| 5 | 15, 1, fast | 956.0 | 236.0 | 59.2 | 185.1 | 155.8 | 319.4 |
| 6 | 0, 2, robust | 978.0 | 237.1 | 71.2 | 192.7 | 178.6 | 298.0 |
| 7 | 15, 1, robust | 965.0 | 236.8 | 59.2 | 195.8 | 170.1 | 302.7 |

The array takes 0.3 fJ a read. The worst read meets the 1.0 pJ limit by 20 fJ and misses the 0.95 pJ design target by 30 fJ. read_slow at tt_1p20V_27C (build/f_slow) gave 0.9925 and 0.9907 pJ, 1.3 % above the 12.5 ns read, with no errors.

On the same design: sense_amp_block at the five corners (build/f_sab) gave gain_first 85.26, 152.53, 53.12, 178.89 and 68.37 in the order of the table above, against 87.34, 156.2, 54.63, 183.3 and 69.86 on commit 7995830, with no decision missing its cycle. sae now rises 3 to 5 ps later, which shortens its window to saeb. control_block at tt_1p20V_27C and ss_1p08V_105C (build/f_ctl) gave end_order_ok 1 and no wlen or col_en edge after sae and saeb. The checkerboard at ss_1p08V_105C (build/f_cb) read without error and left 0.681 mV between the input gates, against 0.689 mV on commit 14ebac5.
