# Sense amplifier offset, design attempts

This record lists the designs of the sense amplifier that were simulated, with the runs that gave their figures. Attempts 1 to 11 come from the schematic, attempts 12 and 13 from the extracted core and attempts 14 to 18 from trial netlists of the extracted core, each as its section says, through `signoff sim signoff/howlatch.toml offset` (or `offset_second`) with the number of samples given, on the kit's mismatch models with the sample number as seed. A few samples are not a sigma, so the figures only rank the designs. Samples of different designs are different draws, because a change in the device count changes the draw order. In the release of commit c83848f the offset_second_stage row is met at every corner and offset_sigma is missed at two, on the extracted core.

## Attempt 1: the plan's sizes

Input pair 4u/0.75u, NMOS latch 1u/0.8u and PMOS latch 4u/0.5u on one tail of 1u/0.5u, skew 0.27 ns at tt.

- With the data lines at vdd minus 50 mV both first-stage nodes fell to about 0.4 V within 200 ps and stayed together. The input devices run in deep triode there and load the latch with about 1 mS.
- The offset search found no flip within 100 mV in either of two samples, because the decision did not follow the input.

## Attempt 2: a stiff tail and a weak, long input pair

Tail 2u/0.13u, input pair 1.5u/2u, NMOS latch 2u/0.5u, PMOS latch 8u/0.5u, skew of twelve timer stages (0.65 ns at tt, 1.04 ns at ss) and a longer pulse.

- The first stage regenerates, but about 1.3 ns after sae at tt.
- Of three samples, two gave -88.8 and 39.2 mV and one did not resolve near its flip within the pulse. offset_second gave 10.1 and 1.1 mV in two of three samples.

## Attempt 3: a source-follower level shift in front of the first stage

NMOS followers, biased only while sae is high, moved the input pair's gates to about 0.6 V, the operating point of the reference ("Double-tail latch-type voltage sense amplifier with latched load", section on simulation results).

- With followers 4u/1u, sinks 2u/1u, input pair 8u/0.75u, NMOS latch 1u/1u and PMOS latch 2u/0.5u, eight samples gave -13.2, 1.3, 3.0, 5.1 and 4.2 mV, and three did not close.
- A further sizing (followers 8u/2u, sinks 2u/2u, input pair 16u/0.75u, PMOS latch 4u/0.5u, sixteen skew stages) gave an offset sigma of 5.3 mV over eight samples at tt and 5.2 mV at ss, and offset_second_stage sigmas of 0.53 mV at tt and 0.52 mV at ss.
- The design was not kept. The followers' outputs float while sae is low and keep the previous decision, so sense_amp_block decided the same way for inputs of either sign. The follower bias current gave 0.69 to 0.79 pJ a decision against a 0.15 pJ share. In the slice the followers' gate charge pulled both data lines about 0.2 V down at sae, and the read of a 1 failed at every corner.

## Attempt 4: a tail current limited by its own size

A switch of 1u/0.13u on sae in series with a tail device of 0.5u/1u whose gate is on vdd (about 56 uA at tt and 58 uA at fs), input pair 4u/0.75u, NMOS latch 4u/0.5u, PMOS latch 2u/0.5u, first-stage precharge 4u/0.13u, a completion tail of 2u/0.13u switched on by saeb, and a second-stage reset pair of 1u/1u. The figures come from the schematic, with the benches of commit 728a539 (data lines driven through 500 ohm and 2 kohm), run in a worktree of this design.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C |
|---|---|---|---|---|
| gain_first | 2.20 | 1.29 | 2.04 | 3.09 |
| +1 and -1 mV reach dout in their cycle | yes | -1 mV no | yes | yes |
| offset_second sigma, 8 samples | 11.2 mV | 31.8 mV | not run | not run |
| offset sigma, 8 samples | 9.2 mV | 22.3 mV | not run | not run |

- With a shared tail the NMOS latch pair has more gate drive than the input pair only while di is above the data line, a band of about 50 mV plus the kick, so the common mode falls through the window in which the latch can regenerate before the differential grows.
- A long tail device with its gate on sae lifted the tail to 1.4 to 1.75 V at the sae edge and cut the input pair off. A small switch on sae in series with a long device on vdd removed that.
- The completion tail pulled both first-stage nodes to 0.1 to 0.4 V before the 2 mV differential had grown, so the second stage decided alone and offset_second got worse than the first cut's.

## Attempt 5: a tail current source biased by a circuit switched with sense_go

A mirror tail of 2u/0.5u (twice a 1u/0.5u diode fed by a 0.6u/0.5u PMOS), switched on by sense_go and off by a latch once saeb has fallen, in series with a 2u/0.13u switch on sae, input pair 4u/0.75u, NMOS latch 2u/1u, PMOS latch 4u/0.5u, reset pair 2u/0.5u. Same benches and worktree arrangement as attempt 4.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C |
|---|---|---|---|---|
| gain_first | 2.03 | 1.27 | 2.00 | 2.84 |
| +1 and -1 mV reach dout in their cycle | yes | no | yes | yes |
| offset_second sigma, 8 samples | 4.7 mV | 7.0 mV | not run | not run |
| offset sigma, 8 samples | 10.1 mV | 13.9 mV | not run | not run |
| sense amplifier energy per decision | 427 fJ | 500 fJ | 343 fJ | 373 fJ |

- The bias started from sense_go at every corner run, but sense_go leads sae by only 184 to 335 ps, so the bias was 74 to 90 % settled at sae.
- With the tail current fixed, the tail sits about a Vgs below the data lines, and the latch's share of that current falls off exponentially as di falls below the data line. Solving the first stage with both pairs in weak inversion gives exactly an integrator, whose positive feedback is cancelled by the falling share. Cutting the NMOS latch pair to 0.15 um changed the first-stage differential for 1 mV from 2.03 to 2.24 mV, so the latch added nothing.
- A DC operating point with an ideal tail of 5 to 40 uA puts the balanced first stage at an input-device drain-source voltage of 25 to 50 mV, so vdd minus |Vtp| lies below the input pair's saturation edge and the PMOS latch cannot take over while the input pair is saturated.

## Attempt 6: a level shift reset while sae is low and biased only while sae is high

NMOS followers of 4u/1u on the data lines, a 1u/1u bias on sae in series with a 2u/0.13u device on saeb, two 4u/0.13u NMOS switches in series (sae, then saeb) from each follower to its input gate, gates pulled to vss while sae is low and again after saeb, input pair 4u/1u on a 4u/0.13u tail switch, NMOS latch 1u/1u, PMOS latch 4u/0.5u, and eighteen skew stages (1.00 ns at tt, 1.60 ns at ss). Same benches and worktree arrangement as attempt 4.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C |
|---|---|---|---|---|
| gain_first | 22.1 | 15.5 | 19.0 | 13.9 |
| +10, -10, +1 and -1 mV reach dout in their cycle | yes | yes | yes | yes |
| offset_second sigma, 8 samples | 4.9 mV | 3.0 mV | not run | not run |
| offset sigma, 8 samples | 26.7 mV | 19.0 mV | not run | not run |
| sense amplifier energy per decision | 538 fJ | 662 fJ | 405 fJ | 448 fJ |
| data lines at the rise of sae | -198 mV | -246 mV | -140 mV | -159 mV |

- The followers' channel charge is drawn from the data lines when the followers turn on, and pulled them 0.2 to 0.3 V down at the rise of sae. The input gates then reached only about 0.35 V at tt, the input pair barely conducted, and the load latch's mismatch decided, which gave the wide offset.
- With the NMOS latch at 2u/0.5u the gain reached 60 at tt and 32 at fs, but 5 of 8 offset samples found no flip within 100 mV, because the latch, whose gates start at vdd, decided before the starved input pair acted.
- Keeping the kick on a 15 fF line under about 50 mV needs a follower of at most about 0.75 um2 at 0.1 V of overdrive, whose own pair sigma is then about 6.4 mV, nearly the whole 7 mV row. The followers' bias and the current held in the first stage for the longer skew cost three to four times the 150 fJ share.

## Attempt 7: a switched follower level shift, idle at vdd minus a threshold

NMOS followers of 4u/1u on the data lines, whose drains share one 4u/0.13u PMOS switch that is on from the rise of sense_go until a stop latch is set by the fall of saeb. While idle a 1u/0.13u NMOS on the complement of sense_go holds each follower output about a threshold below vdd, where the follower is off. Long sinks of 1u/2u, switched by sense_go, carry about 40 uA each and bring the input gates to about 0.5 V before sae. On the stop the switch opens and the input gates are pulled to vss. First stage: tail 2u/0.13u, input pair 5u/0.6u, NMOS latch 1u/1u, PMOS latch 4u/0.5u. Reset pair 2u/0.5u. Skew stages with 2.4 um long devices (0.89 ns at tt, 1.55 ns at ss). The amplifier and the core take sense_go as one more port. The figures come from the schematic, run in worktrees of this design with the slice's input network of this release (commits 7be5581 to 0094ae2). The design itself is not in the repository; its sizes are the ones given here.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| gain_first | 40.0 | 15.4 | 71.6 | 19.1 | 28.6 |
| decision_errors of 4 | 0 | 0 | 2 | 0 | 0 |
| offset sigma, 8 samples | 6.28 mV | 7.54 mV | not run | not run | not run |
| offset_second sigma, 8 samples | 0.92 mV | 0.94 mV | not run | not run | not run |
| undecided window, worst of 8 samples | 0.048 mV | 0.074 mV | not run | not run | not run |
| sense amplifier energy per decision | 677 fJ | 953 fJ | 532 fJ | 483 fJ | 866 fJ |

In the slice (read bench, schematic):

| Figure | tt_1p20V_27C | ss_1p08V_105C |
|---|---|---|
| energy, fast setting | 1.26 pJ, of which the amplifier 0.53 pJ | 1.01 pJ |
| clock to valid data, fast setting | 1.82 ns | 3.00 ns |
| highest bitline above vdd | 73.7 mV | 72.9 mV |
| errors | 0 | 0 |

- The input gates sit near 0.46 V, so the NMOS latch pair's gate drive is large as di falls, and the first stage regenerates with a time constant of about 150 ps from a common-mode floor of about 0.45 V. This is the first design here whose first stage regenerates before saeb.
- Holding the follower outputs at vss while idle pushed both data lines up 0.46 V at the turn-on, and a strong sink (2u/0.5u) pulled them down 0.24 V. Holding the outputs a threshold below vdd, where the followers are off, and weak long sinks keep the data-line kick at the turn-on near -110 mV.
- With a shifted level of 10 mV on one follower, the input-referred offset moves by 9.6 mV, so the followers' mismatch reaches the input undivided, as expected.
- In sense_amp_block the split at sae of a cycle that follows a decision of the other sign came out short by up to about 1 mV (0.03 mV for +1 mV after -10 mV at ss), so something kept from the previous decision reaches the floating data lines. Its cause was not found. The offset benches start every trial from the same previous read and cannot see it.
- The energy goes into the input-pair current that the PMOS latch feeds from sae to saeb (about 200 uA for 0.9 ns), the pulse after saeb, and recharging the input gates from vss each cycle. The longer skew that fs needs brings the fast access at ss to the 3.0 ns limit.
- Not kept in this release: it misses the energy rows by about 0.26 pJ, the bitline row by about 24 mV, the gain row at fs and sf, and the decisions at ss, and its fast access at ss has no margin. It is the starting point for the next design.

## Attempt 8: the follower level shift of attempt 7 without its drain switch

The followers' drains sit on vdd and only the sinks are switched, by sense_go until the stop latch is set. A 2u/0.13u PMOS shorts the input gates from the stop until the next sense_go, and the first-stage tail is split into a 4u device on sae over a 4u device that the stop opens at saeb. The rest is as in attempt 7. Same arrangement of runs.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| gain_first | 25.4 | 25.8 | 36.2 | 7.4 | 21.7 |
| decision_errors of 4 | 0 | 0 | 0 | 0 | 0 |
| offset sigma, 8 samples | 5.63 mV | 4.95 mV | not run | not run | not run |
| offset mean, 8 samples | -4.82 mV | -5.47 mV | not run | not run | not run |
| offset_second sigma, 8 samples | not run | 1.02 mV | not run | not run | not run |

In the slice (read bench): energy 1.19 pJ at tt in the fast setting, of which the amplifier 0.45 pJ; highest bitline 46.0 mV above vdd at tt and 36.9 mV at ss; fast access 3.0026 ns at ss; no errors. The checkerboard at tt had no errors.

- The history effect of attempt 7 came from the stop: pulling the input gates to vss through the follower sources, with the drains on the open switch, inverted both followers and dragged the floating data lines down to 0.74 V, and the next split was set before the lines had recovered their differential. Switching only the sinks removed it, and the data lines now move about 90 mV at the sense against 300 mV before.
- Without the drain switch the followers start from no current, so the input-gate differential forms only after sae, and the gain fell from 40 to 25 at tt and to 7 at sf.
- Opening the tail at saeb froze the first stage at about 25 mV near 0.45 V, after which the PMOS latch lifted both nodes and the second stage's reset pair drew 300 to 400 uA against its set devices, about 200 fJ a decision. The load latch needs its tail until the decision is complete.
- The offset mean of about -5 mV is not systematic. Without mismatch the offset bench reads 0 mV at tt and 0.06 mV at fs_1p32V_105C on this netlist, so the -5 mV is the mean of the eight fixed draws, which every corner shares.
- Not kept: it misses the energy rows and the gain row at four corners, and its fast access at ss is 2.6 ps over the 3.0 ns limit, which the first cut meets.

## Attempt 9: the sinks of attempt 8 biased a diode drop below vdd

The gates of the follower sinks (4u/2u, each over a 2u/0.13u switch on the follower enable) sit on a node one diode drop below vdd, made by a 1.4u/1u diode from vdd and a 0.15u/8u load that stays on while idle, and the NMOS latch pair is 1u/0.5u. The rest is as in attempt 8. With the sinks switched on the enable alone, the input gates sat a follower's gate-source voltage below the data lines and moved with vdd and the NMOS threshold, 0.37 V at saeb at sf_1p08V_m40C, where the input pair is nearly off, and 0.58 V at fs_1p32V_105C. With the diode bias they sit about a threshold above ground at every corner, 0.48 to 0.58 V at saeb. Same arrangement of runs.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| gain_first | 58.2 | 60.4 | 82.5 | 37.1 | 33.7 |
| decision_errors of 4 | 0 | 0 | 0 | 0 | 0 |
| offset sigma, 8 samples | 9.39 mV | 8.31 mV | not run | not run | not run |
| offset mean, 8 samples | 0.43 mV | -0.10 mV | not run | not run | not run |
| offset_second sigma, 8 samples | not run | 2.15 mV | not run | not run | not run |
| undecided window, widest of 8 samples | 0.077 mV | 1.05 mV | not run | not run | not run |
| sense amplifier energy per decision | 562 fJ | 802 fJ | 434 fJ | 357 fJ | 753 fJ |

In the slice (read bench): energy 1.22 pJ at tt in the fast setting, of which the amplifier 0.47 pJ; fast access 2.998 ns at ss; highest bitline 46.0 mV above vdd at tt; no errors. The checkerboard at tt had no errors.

- This is the first design here that meets the gain and decision rows at all five corners.
- A 5 mV shift on one gate moved the input-referred offset by 1.46 mV for the input pair, 1.11 mV for a sink, 1.04 mV for a follower, 0.57 mV for the NMOS latch, 0.26 mV for the PMOS latch and 0.03 mV for the reset pair. The follower passes only about 0.68 of the data-line signal because of its body effect, so the input pair's mismatch reaches the input multiplied, not divided, and the followers and sinks add their own undivided.
- The undecided band at fs_1p32V_105C is 1 mV even without mismatch, against 0.125 mV in attempt 8, which also spoils offset_second there. It was not traced.
- A stop set by the second stage's decision came after the pulse had ended, because the second stage decides 330 ps after saeb. An NMOS precharge of di and dib kept the last decision, because the PMOS latch held the previous winner at vdd. Larger followers lifted the input gates at every corner together and put the input pair in triode at fs.
- Not kept: it misses the offset, offset_second, window and energy rows, and its fast access at ss has 2 ps of margin.

## Attempt 10: attempt 9 with a decision stop and a lighter level shift

The stop latch of attempt 9 is also set by two 0.5u/0.13u PMOS devices from di to dib and from dib to di, which pull a node high once the two first-stage outputs are a PMOS threshold apart, so a large split ends the first-stage and follower currents before saeb. The sink switches and the input-gate equalizer are 1u wide instead of 2u, the sinks are 3u/1.5u instead of 4u/2u, and the input pair is 4u/0.6u instead of 5u/0.6u. The rest is as in attempt 9. The figures come from this worktree's schematic, with `signoff sim signoff/howlatch.toml` and the bench named.

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| gain_first | 50.5 | 56.4 | 73.1 | 31.3 | 34.4 |
| decision_errors of 4 | 0 | 0 | 0 | 0 | 0 |
| offset sigma, 8 samples | 9.19 mV | 9.28 mV | not run | not run | not run |
| offset mean, 8 samples | 0.53 mV | 1.09 mV | not run | not run | not run |
| offset_second sigma, 8 samples | not run | 1.07 mV | not run | not run | not run |
| undecided window, widest of 8 samples | 0.047 mV | 0.063 mV | not run | not run | not run |
| systematic offset and window, no mismatch | 0.047 mV, 0.031 mV | 0.125 mV, 0.0625 mV | not run | not run | not run |
| sense amplifier energy per decision | 519 fJ | 741 fJ | 400 fJ | 329 fJ | 693 fJ |

In the slice (read bench): energy 1.142 pJ at tt in the fast setting and 1.168 pJ in the robust setting, of which the amplifier 0.389 pJ and 0.391 pJ; fast access 2.9977 ns at ss; highest bitline 36.8 mV above vdd at tt; no errors at tt or ss.

- In a read at tt the amplifier's 0.39 pJ goes to the first stage (0.12 pJ, of which the precharge of di and dib about 0.05 pJ), the followers (0.09 pJ), the stop latch and its tail stop gate (0.05 pJ), the sink bias (0.04 pJ, mostly the gate charge of the sinks drawn through the diode when their switches close), the second stage (0.035 pJ), the follower enable (0.03 pJ) and the output latch (0.025 pJ). Attempt 9 spent 0.47 pJ on the same items.
- The decision stop saved about 0.03 pJ in the read, where the split at sae is about 250 mV. In sense_amp_block even the 10 mV decisions complete only near saeb, so it changes little there.
- Without mismatch the undecided window at fs_1p32V_105C is 0.75 mV for attempt 9 and for attempt 9 with the decision stop, and 0.125 mV once the input pair is 3u wide. Its cause was not traced further.
- Not kept: it misses the energy rows by 0.14 and 0.17 pJ, the offset row and, narrowly, the offset_second row, and its fast access at ss has 2 ps of margin.

## Attempt 11: a capacitive level shift, reset while pre_n is low

Each data line reaches its input gate through a 12u by 12u MIM capacitor (about 216 fF). While pre_n is low the gates are clamped to a bias node by an NMOS switch on the complement of pre_n and a PMOS switch on pre_n (2u/0.13u each), and a 1u PMOS on pre_n equalizes the data lines. The bias is a 0.15u/4u diode fed by a 0.15u/4u PMOS from vdd (about 1.3 uA), 0.61 to 0.68 V over the corners, with an 8u by 8u MIM capacitor. The clamps open about 70 ps after pre_n rises, ahead of the wordline. First stage: tail 2u/0.13u, input pair 5u/0.6u, NMOS latch 1.4u/0.7u, PMOS latch 4u/0.5u. Reset pair 2u/0.5u. Skew stages with 2.4 um long devices. The amplifier takes pre_n as one more port, which the core already has.

The offset benches and sense_amp_block needed a change, because a split held on the lines during the reset never reaches the gates. The bench lines now sit at vdd while the clamps are on and move to the split a buffer after pre_n rises, and the sense timer starts from sense_go delayed by two kit delay cells, which also open the bench switches, so that the split settles through the column select before sae (0.985 of it at tt).

| Figure | tt_1p20V_27C | fs_1p32V_105C | ss_1p08V_105C | sf_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| gain_first | 51.5 | 52.9 | 102.6 | 71.8 | 34.8 |
| decision_errors of 4 | 0 | 0 | 0 | 0 | 0 |
| offset sigma, 8 samples | 3.61 mV | 4.10 mV | not run | not run | not run |
| offset mean, 8 samples | 0.24 mV | -0.12 mV | not run | not run | not run |
| systematic offset, no mismatch | 0.05 mV | 0.09 mV | not run | not run | not run |
| offset_second sigma, 8 samples | not run | 0.96 mV | not run | not run | not run |
| undecided window, widest of 8 samples | 0.048 mV | 0.049 mV | not run | not run | not run |
| sense amplifier energy per decision | 347 fJ | 443 fJ | 291 fJ | 283 fJ | 416 fJ |

In the slice (read bench): energy 0.964 pJ fast and 0.981 pJ robust at tt, of which the amplifier 0.218 pJ; fast access 2.920 ns at ss; highest bitline 35.7 mV above vdd at tt and 28.9 mV at ss; no errors.

- A 5 mV threshold shift moved the offset by 5.4 mV for an input device and by 3.0 mV for an NMOS latch device at tt. With the gates at about 0.55 V at the sense, 1u/0.5u latch devices gave 6.4 mV and a sigma of 10 to 11 mV, because the latch gates start at vdd and its current outweighs the input pair's. Raising the bias by about 0.1 V and growing the latch to 1.4u/0.7u brought it down.
- The input gates follow the data lines by 0.96 while the input pair is off, and by about 0.72 of the split at sae once it conducts, because the gate charge then divides with the line capacitance as it does without the capacitor.
- With NMOS clamps alone, 4 to 7 mV of the last read stayed on the gates at ss_1p08V_105C, where the clamp has almost no overdrive. The capacitors also slow the data-line precharge, so a line differential of 2 to 5 mV was still decaying at the release. PMOS clamps and the equalizer cut the residue to 0.2 to 0.6 mV in the read at ss, which is still a history term.
- The sae edge pulls the high data line down by about 73 mV at ss in the read, and the fall of sae lifts the lines by 13 to 48 mV after the column is released.
- The gates drift by about 0.2 mV a nanosecond in common, and by about 0.03 mV a nanosecond between them, at ss and fs hot in the 25 ns read, where they float for 14 ns. The decision falls about 1 ns after the release, so the drift does not reach it.
- The offset_second sigma of 0.96 mV at fs is larger than the second-stage sensitivities measured one device at a time (about 0.2 mV), and its cause was not traced.

## Attempt 12: a first-stage tail that the second stage's decision opens

The tail on sae stands over two NMOS in series, one on sp_n and one on sn_n, so the stack opens as soon as either second-stage output rises. This is the NOR of sp and sn folded into the tail, with no gate of its own. The rest is attempt 11 as drawn. The stop devices were not drawn. They were added by hand to the extracted core netlist (build/extracted/core_groups.spice of attempt 11), with 3 fF on each new node, and the schematic was changed to match so that the bench's netlist check passed. A 4u tail without the stop was also drawn in layout/core.py and extracted. The figures come from `signoff sim signoff/howlatch.toml sense_amp_block`, or a scratch copy of it that names the edited netlist, and give the gain, the decision errors and the energy a decision.

| Variant | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| attempt 11, drawn (tail 2u) | 31.5, 0, 375 fJ | 50.5, 0, 313 fJ | 23.7, 0, 450 fJ | 36.4, 2, 285 fJ | 33.4, 0, 485 fJ |
| tail 2u, stops 4u | 20.4, 2, 308 fJ | 31.5, 0, 268 fJ | 14.8, 2, 384 fJ | 20.6, 2, 236 fJ | 22.1, 0, 428 fJ |
| tail 2u, stops 8u | 25.3, 2, 344 fJ | not run | 18.8, 0, 433 fJ | 27.3, 2, 262 fJ | not run |
| tail 4u, stops 8u | 34.0, 0, 382 fJ | 55.7, 0, 315 fJ | 25.1, 0, 460 fJ | 41.7, 2, 291 fJ | 35.3, 0, 492 fJ |
| tail 4u, stops 16u | 38.5, 0, 424 fJ | not run | 28.8, 0, 513 fJ | 50.2, 2, 322 fJ | not run |
| tail 4u, no stop | 43.7, 0, 411 fJ | 73.7, 0, 343 fJ | 32.8, 0, 493 fJ | 60.2, 2, 322 fJ | 45.0, 0, 524 fJ |
| tail 4u, no stop, drawn | 42.6, 0, 412 fJ | 71.5, 0, 343 fJ | 32.1, 0, 494 fJ | 58.8, 2, 323 fJ | 43.7, 1, 526 fJ |
| tail 6u, no stop | 48.8, 0, 427 fJ | not run | 36.5, 0, 513 fJ | 71.7, 2, 339 fJ | not run |

In the read at tt, the 4u tail with 8u stops took 1.137 pJ fast and 1.123 pJ robust against 1.107 and 1.091 pJ for attempt 11, and its fast access grew from 1.87 to 1.93 ns.

- The stop came too late to save much. From a first-stage split of 260 to 380 mV at saeb the second stage takes about 300 ps to bring its winner to 1 V, so with the 4u tail and 8u stops at tt the stack opens 280 to 300 ps after saeb in the 10 mV cycles, about half-way through the 630 ps that remain of the pulse, and 400 to 510 ps after saeb in the 1 mV cycles. With the 2u tail the +1 mV cycle did not open it before sae fell. Between saeb and the fall of sae the 4u tail with 8u stops took 134 to 148 fJ against 152 to 160 fJ for attempt 11, and the recovery after the fall of sae took 11 to 27 fJ more.
- After the stop 160 to 190 uA still flow for about 150 ps while the high node rises to vdd and q and dout switch.
- Each device in the stack lifts the tail, to 0.072 V with 4u stops against 0.045 V, which slows the regeneration and cost a third of the gain at tt. The stiffness of the tail is the strongest lever on the gain found here: a 4u tail alone meets the gain row at every corner on the drawn core, for 37 fJ more a decision at tt.
- The drawn 4u tail missed the -1 mV decision at fs_1p32V_105C, where its first-stage split at saeb was only -2.1 mV, so the flip moved by about 1 mV. The same widths in the edited netlist decided it. The cause was not traced.
- At sf_1p08V_m40C both misses of every variant are the +1 mV cycle and the cycle after it. The data lines sit about 1 mV below the applied split in the last two cycles, so the +1 mV cycle sees about -0.02 mV at sae. The second stage then decides against a 38 mV first-stage split, because the first-stage nodes sit at 0.32 to 0.36 V, where the 2u/0.5u reset pair is nearly off at that corner. The -1 mV cycle is counted as a miss because dout already holds 0 and no edge follows.
- The pulse cannot end earlier. A 10 mV decision reaches dout 1.35 ns after sae rises at tt and a 1 mV decision 1.5 to 1.58 ns after, against a pulse of 1.55 ns.
- Not kept: no variant lowers the energy a decision without losing the gain row, and the stop made the read dearer.

## Attempt 13: a shorter NMOS latch and a narrower input pair, on the extracted core

Attempt 11 was drawn and extracted. On the extracted core its first stage settles to a common mode near 0.4 V about 0.5 ns after sae, where the 1.4u/0.7u NMOS latch is barely on, and then regenerates through the PMOS latch alone with a time constant of about 250 ps. The NMOS latch was shortened to 2u/0.5u, which keeps its 1 um2 and lowers its threshold, and the input pair was narrowed to 4u/0.6u. The sizes were first tried by editing the extracted netlist, then drawn.

| Figure (extracted core) | tt_1p20V_27C | ss_1p08V_105C | ff_1p32V_m40C | sf_1p08V_m40C | fs_1p32V_105C |
|---|---|---|---|---|---|
| gain_first | 44.1 | 66.0 | 37.0 | 37.3 | 58.4 |
| decision_errors of 4 | 2 | 2 | 2 | 2 | 0 |
| energy_fj a decision | 357 | 294 | 431 | 279 | 483 |
| offset sigma, 8 samples | 7.11 mV | not run | not run | not run | 8.81 mV |
| offset sigma of attempt 11 drawn, same 8 samples | 4.25 mV | not run | not run | not run | 4.68 mV |
| offset_second sigma, 8 samples | not run | not run | not run | not run | 1.50 mV |
| systematic offset, no mismatch | 1.51 mV | not run | not run | not run | not run |

In the read at tt the energy was 1.109 pJ fast and 1.095 pJ robust, of which the amplifier 0.255 pJ, and the highest bitline was 55.2 mV above vdd. The fast access at ss was 3.10 ns.

- The regeneration time constant at the 1 mV input fell from about 250 ps to about 180 ps, and the first-stage gain at saeb rose at every corner. The first stage still does not finish within the pulse at 1 mV, so the current through the PMOS latch and the input pair runs until sae falls and the read energy did not drop.
- The NMOS latch gates start at vdd, so the shorter latch conducts more while the first stage falls from vdd. Its mismatch and the drawn difference between di and dib (11.5 and 11.9 fF) then weigh more, and both the sigma and the systematic offset grew.
- The +1 mV cycle of sense_amp_block reaches the gates as about +0.2 mV at tt and about 0 mV at sf_1p08V_m40C, since the release of pre_n leaves about -1 mV between the gates. Any systematic offset of the amplifier above that flips the cycle, which is why attempt 11 drawn already misses at sf and this attempt misses at four corners.
- Swapping the di and dib tracks of the latch_n or latch_p row moved the systematic offset to 16 and 23 mV. A 1.7u/0.6u NMOS latch gave 1.01 mV of systematic offset and a gain of 29.2 at ff_1p32V_m40C. A 3u/0.6u input pair gave 1.63 mV. None of these was kept.

## Trial netlists for attempts 14 to 18

Attempts 14 to 18 were simulated on trial copies of the extracted core, not on a new drawing. Each copy starts from `build/extracted/core_groups.spice` of commit c83848f and is edited in three ways.

- Devices that change are replaced by fingers of the new size, with junction areas from the drawn diffusion length (0.34 um), and each new net gets 3 fF to vss.
- The wire capacitors on di and dib are scaled to 6 fF a net and those on gatep and gaten to 8 fF a net, the budget of the core that is being redrawn 12.6 um wide. A capacitor on two of these nets takes the smaller factor.
- Every pair of wire capacitors that mirror each other about the axis (dl and dlb, bl and blb, di and dib, gatep and gaten, sp and sn, sp_n and sn_n, q and qb, and the write driver's two sinks) is set to the mean of the two, as a mirrored drawing would give. Where a capacitor has no mirror, half of it is moved to the mirrored nets.

The schematic was changed the same way for every run through `signoff sim`, so that its netlist check passed. The other figures come from decks of signoff runs (sense_amp_block, read, checkerboard) rerun by hand with the edited core in their cells.spice and more nodes saved. Those are marked "by hand". A figure named "signoff" is the bench's own output. Energy a decision is sense_amp_block's energy_fj, and the read's amplifier share is energy_fast_sense_pj of the read bench at tt_1p20V_27C.

## Attempt 14: the wire budget, a stiffer tail and the larger NMOS latch

The design of this release was rerun with the trial parasitics, then with a wider tail and with the NMOS latch grown to fingers of 1.0u/1.0u, two a side (2u/1u a device, 2 um2 against 0.98 um2), at unchanged W/L. Gain at saeb, by hand, sense_amp_block decks of the signoff runs of the release:

| Variant | ff_1p32V_m40C | ss_1p08V_105C | Energy a decision at ff |
|---|---|---|---|
| release as drawn (signoff) | 19.56 | 35.24 | 451 fJ |
| wires at the budget, drawn asymmetry kept | 30.29 | 62.63 (2 decisions missed) | 443 fJ |
| wires at the budget, mirrored | 30.29 | 62.82 | 443 fJ |
| as above, tail 4u | 41.77 | 90.78 | 481 fJ |
| as above, NMOS latch 2u/1u | 24.95 | 54.62 | 492 fJ |
| NMOS latch 2u/1u, tail 6u | 27.58 | 61.54 | 511 fJ |
| NMOS latch 2u/1u, tail 8u | 28.87 | 65.14 | 522 fJ |
| NMOS latch 2u/1u, tail 4u, PMOS latch 2u/0.5u | 16.74 | 28.11 (3 missed) | 443 fJ |
| NMOS latch 2u/1u, tail 4u, PMOS latch 6u/0.5u | 27.16 | 55.01 | 529 fJ |
| NMOS latch 2u/1u, tail 4u, PMOS latch 8u/0.5u | 25.46 | 50.58 | 559 fJ |
| NMOS latch 2u/1u, tail 4u, 3 fF from di to gaten and dib to gatep | 23.30 | 44.96 | 475 fJ |

- The wire budget alone raises the gain at ff from 19.6 to 30.3. With the drawn asymmetry kept, the data lines carry -0.79 mV of systematic split at sae and the release leaves +0.71 mV between the gates against the lines at ff. With the mirrored pairs averaged both fall below 0.02 mV, so the systematic split of the release is a matter of the drawing, not of the switches.
- The larger NMOS latch costs a fifth of the gain. Each 1u/1u finger puts about 8.9 fF of gate on di or dib (AC measurement of one finger at 0.5 V, ff_1p32V_m40C), and at L = 1 um it regenerates slowly, so the PMOS latch does most of the regenerating. A tail beyond 4u adds little, because the tail already sits at 25 to 30 mV.
- The gate difference falls from 0.86 of the line split before sae to 0.57 at sae + 0.3 ns, because di and dib kick back through the input pair and the wire beside it. Cross capacitors from di to gaten and dib to gatep hold the gate difference at 0.71, but the gain fell. The cause was not traced, and they were not kept.

## Attempt 15: a release buffer, a wider input pair and a decision stop

The reset switches were driven from a buffer in the amplifier, so that pre_n no longer carries them, and the input pair was widened to 7u/0.6u (halves of 3.5u) for its offset share. The gate equalizer was cut to 2u PMOS and 2u NMOS and the clamps to 1u. Figures by hand, mirrored trial parasitics, NMOS latch 2u/1u, PMOS latch 6u/0.5u, tail 6u.

| Variant | Gain ff | Gain ss | Gates' share of the line split at sae, ff | Read at tt, amplifier share |
|---|---|---|---|---|
| four inverters: NMOS clamps, PMOS clamps, NMOS equalizer, PMOS equalizer in turn | 28.37 | 66.44 | 0.831 | not run |
| three inverters, equalizer last | 30.22 | 67.03 | 0.887 | 0.310 pJ |
| as above, with a stop of the input pair's current once di and dib are a PMOS threshold apart (6u) | 25.42 | not run | 0.887 | 0.346 pJ |
| three inverters, input pair 5u/0.6u | 30.46 | not run | 0.899 | not run |
| three inverters, input pair 4.2u/1u | 15.75 | not run | 0.896 | not run |

Offset, `signoff sim ... offset --samples 8`, three-inverter design (cA): 3.78 mV at ff_1p32V_m40C and 3.56 mV at fs_1p32V_105C, against 10.65 and 9.71 mV for the release on its own draws of the same sample numbers. The sensitivity bench at ff gave the shares input 3.30 mV, load 2.42 mV, second stage 0.60 mV and periphery 0.22 mV.

- With four inverters the last switch opens after the bench's split has started to move at ff, so a tenth of the split is lost before the gates float. Three inverters release in time at ff and ss.
- The stop did not lower the read energy. The read's first stage takes about 0.7 ns after sae to reach the rails even at a 150 mV split, and the current after that is the second stage and the output latch charging, not the input pair. Its series device also lifts the input pair's source by about 16 mV, which cost a sixth of the gain at tt. It was not kept.
- A longer input pair cuts the current but loses the gain of the first 0.2 ns, where the input pair sets the imbalance.

## Attempt 16: lighter nodes on di and dib, and small reset switches

The di and dib precharge was cut to 0.5u and the second stage's reset pair to 1.4u/0.5u, which take about 4 fF off each of di and dib. The clamps were 1u, and the gate equalizer 2u PMOS and 2u NMOS in mirrored halves. Figures by hand, except where signoff is named. Sizes as attempt 15 with the input pair 6u/0.6u (design q4).

| Figure | tt | ss | ff | sf | fs | ss_1p08V_m40C | ff_1p08V_105C |
|---|---|---|---|---|---|---|---|
| gain_first | 46.43 | 76.86 | 35.30 (signoff) | 57.42 | 44.53 | 101.47 | 31.08 |
| decision_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The checkerboard at ss_1p08V_105C (signoff) read without errors, but gate_residue was 18.85 mV against 0.5 mV. With the PMOS latch at 4u the gain at sf_1p08V_m40C stayed at 68, but the +1 and -1 mV decisions missed, because the first stage's common mode sat at 0.32 V, where the 1.4u reset pair is nearly off and the second stage decides on its own. The read at tt gave 1.096 pJ, of which the amplifier 0.286 pJ, and the offset at ff over 8 samples 5.58 mV (signoff).

- A write drives its data line to ground, which drives its gate about 0.3 V below ground. The NMOS clamp and the NMOS half of the equalizer, whose gates sit at ground through the access, then conduct, and move charge across the coupling capacitors (about 0.4 V of difference between the two capacitors after a write at ss_1p08V_105C with a 4u + 4u equalizer). That charge has to flow back through the data-line equalizer and the gate equalizer in series within the 3.8 ns of precharge, and 2u devices at 0.6 V have a time constant of about 1.2 ns there.

## Attempt 17: the equalizers sized to their settling

Short checkerboard runs by hand, the first 20 of the 96 cycles (16 writes and 4 reads), gate residue as the bench measures it. At ss_1p08V_m40C the bias node was started at 0.62 V, the level that it reaches late in the full run, because the residue grows as the bias falls.

| Gate equalizer | Clamps | Data-line equalizer | ss_1p08V_105C | ss_1p08V_m40C |
|---|---|---|---|---|
| 6u PMOS + 6u NMOS | 1u + 1u | 1u | 1.23 mV | not run |
| 8u + 8u | 1u + 1u | 1u | 0.585 mV | not run |
| 4u + 4u | 1u + 1u | 3u | 1.84 mV | not run |
| 8u + 8u | 1u + 1u | 3u | 0.171 mV | not run |
| 6u + 6u | 1u + 1u | 5u | 0.286 mV | not run |
| 8u + 8u | 0.5u + 0.5u | 4u | 0.139 mV | 2.21 mV |
| 12u PMOS + 8u NMOS | 0.5u + 0.5u | 4u | not run | 0.41 mV |
| 16u PMOS + 8u NMOS | 0.5u + 0.5u | 4u | not run | 0.15 mV |
| 8u PMOS only | 1u PMOS only | 4u | not run | 0.24 mV |
| 4u PMOS only | 1u PMOS only | 4u | not run | 0.48 mV |
| 8u PMOS only | 1u PMOS only | 1u | not run | 0.37 mV |

The full checkerboard at ss_1p08V_m40C (signoff) with 8u + 8u, 0.5u clamps and a 4u data-line equalizer gave 0.79 mV, 0.15 to 0.2 mV in the first write set and up to 0.84 mV in the second, after the bias had fallen from 0.68 to 0.63 V.

- At ss_1p08V_m40C the gates at 0.62 V leave an NMOS with its gate at 1.08 V below threshold and a PMOS with its gate at ground about 0.1 V above it, so only the PMOS halves equalize, and the NMOS halves only leak during writes.
- With PMOS switches alone nothing on the gates conducts below ground: the PMOS junctions sit in the well at vdd, and a PMOS whose gate is at vdd stays off. The difference across the coupling capacitors after a write at ss_1p08V_m40C fell from 0.41 V to 0.11 V. The rest builds up while the write pulls its line down and pre_n is still rising.

## Attempt 18: PMOS release switches with a compensating capacitor

The gates are switched by PMOS alone: clamps of 1u on pre_n and an 8u equalizer in mirrored halves on equalize_p, which a two-inverter buffer in the amplifier makes from pre_n. The buffer's first stage is reset, which opens the bias diode. Without NMOS halves the release puts positive charge on the floating gates, and the coupling capacitors pass it to the data lines and the selected bitlines. A 2.5 fF MIM capacitor from reset to each gate takes about as much back as reset falls. Highest bitline above vdd in the read, by hand (sf and tt) or signoff (ff):

| Variant | tt | sf | ff |
|---|---|---|---|
| buffer with a 1.5u output, 4u data-line equalizer | 45.6 mV | 54.7 mV | not run |
| as above, 1u data-line equalizer | not run | 40.8 mV | not run |
| all switches on pre_n, no buffer | 57.9 mV | 66.4 mV | not run |
| buffer with a 3u output, 1u data-line equalizer | 44.4 mV | 50.8 mV | not run |
| as above, 2.5 fF from reset to each gate (this design) | 22.6 mV | 24.7 mV | 23.2 mV |

This is the design in `cells/sense_amp.spice` on this branch. Its figures from `signoff sim signoff/howlatch.toml` (and `signoff/crossings/howlatch_crossings.toml` for the crossings) on the trial netlist, run folders build/F2_*:

| Figure | tt | ss | ff | sf | fs | ss_1p08V_m40C | ff_1p08V_105C |
|---|---|---|---|---|---|---|---|
| gain_first | 49.45 | 85.21 | 36.70 | 67.73 | 47.34 | 129.47 | 33.70 |
| decision_errors of 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision_ps | 1399 | 2305 | 888 | 1654 | 1374 | 2027 | 1567 |
| energy_fj a decision | 491 | 411 | 590 | 402 | 630 | 404 | 399 |
| skew sae to saeb for a gain of 50, by hand, second stage held off | 0.85 ns | 1.28 ns | 0.58 ns | 0.84 ns | 0.89 ns | 0.88 ns | 1.08 ns |
| skew of the present timer in the same runs | 0.83 ns | 1.42 ns | 0.52 ns | 0.88 ns | 0.86 ns | 1.06 ns | 0.96 ns |
| time constant of the regeneration, by hand | 195 ps | 289 ps | 130 ps | 195 ps | 195 ps | 195 ps | 231 ps |
| offset sigma, 8 samples | not run | not run | 5.21 mV | not run | 5.42 mV | not run | not run |
| offset mean, 8 samples | not run | not run | -2.85 mV | not run | -3.08 mV | not run | not run |
| offset_second sigma, 8 samples | not run | not run | not run | not run | 0.46 mV | not run | not run |
| undecided window, widest of 8 samples | not run | not run | 0.095 mV | not run | 0.095 mV | not run | not run |
| gate_residue, checkerboard | not run | 0.433 mV | not run | not run | not run | 0.232 mV | not run |
| highest bitline above vdd, read | 22.6 mV | 24.5 mV | 23.2 mV | 24.7 mV | 16.8 mV | not run | not run |
| clock to valid data, fast, read | 1.796 ns | 2.978 ns | 1.133 ns | 2.063 ns | 1.724 ns | not run | not run |

The sensitivity bench gave these shares, with the ratio of the gates' difference to the data lines' split taken from the input fingers' threshold weights:

| Figure | ff_1p32V_m40C | fs_1p32V_105C |
|---|---|---|
| input pair and level shift | 3.40 mV | 3.48 mV |
| load latch | 2.25 mV | 2.26 mV |
| second stage | 0.50 mV | 0.51 mV |
| periphery | 0.12 mV | 0.11 mV |
| root sum (the model's equation) | 4.10 mV | 4.18 mV |
| offset without mismatch | -0.083 mV | -0.058 mV |
| share of the split at the gates | 0.820 | 0.822 |

The read at tt_1p20V_27C gave 1.117 pJ fast and 1.087 pJ robust, of which control 0.357 pJ, timer 0.248 pJ, core columns 0.184 pJ and the amplifier 0.303 pJ. The release's read on the same trial parasitics gave 1.064 pJ, of which control 0.373 pJ and the amplifier 0.244 pJ.

- With the mirrored parasitics the release leaves less than 0.01 mV between the gates against the lines, and less than 0.03 mV of split on the lines, at each of the seven corners (sense_amp_block by hand, second stage held off). With the drawn asymmetry at the budget it leaves +0.91 mV at ff and +1.14 mV at sf, and the -1 mV decision at sf misses. Setting the pre_n capacitors of dl and dlb (0.59 and 1.38 fF in the extraction) to their mean alone brings it to -0.26 and -0.17 mV, so the redrawn core has to match them within about 0.15 fF. The sae capacitors of di and dib (0.19 and 0.08 fF) put -0.7 mV on di - dib at the sae edge, With both pairs set to their means, the remaining drawn differences between di and dib (2.29 and 2.75 fF to vdd_sense, 2.46 and 2.20 fF to vss before scaling) still flip the -1 mV decision at ff and sf, so those pairs need the same care.
- At 0.82 of the split at the gates about 47 fF sit beside each 216 fF capacitor, against about 68 fF in the release. The input pair's gate is the largest part, 2.1 um2 a device for the 3.5 mV share (a 2.5u/0.6u finger measured about 14 fF when on, by AC at ff_1p32V_m40C). With this pair 0.85 would take coupling capacitors of about 270 fF.
- The eight samples read higher than the model's sigma (5.2 to 5.4 mV against 4.1 to 4.2 mV), with sample 2 at -11.3 and -11.6 mV, and their mean is about -3 mV. Eight samples only rank designs. The offset without mismatch is under 0.1 mV.
- In the full checkerboard at ss_1p08V_105C (by hand) the bias falls from 0.62 to 0.54 V over the 1.2 us and is still falling at the end, and the residue grows with it, from 0.3 mV in the first write set to 0.49 mV in the second. The gate residue row is met, but with little margin.
- The amplifier's supply in the read at tt, by window (by hand): clk to sae 16 fJ (equalize_p rising), sae to saeb 102 fJ (the first stage regenerating through the PMOS latch), saeb to the fall of sae 65 fJ (second stage, output latch and driver), the next 1 ns 62 fJ (precharge of the low one of di and dib), and the rest of the cycle 48 fJ (reset rising, about 30 fJ, and the bias feed). reset still carries the 11 fF of wire of the drawn reset line, which ran to every NMOS switch.

 ## What attempts 4 to 9 show

With the data lines 50 mV below vdd, no sizing or biasing of the shared tail lets the first stage regenerate while its input pair is saturated. The exponent 2 dV (gm/I) I_latch / I_tail assumes a constant latch share that this connection cannot hold. The input common mode has to move down toward the 0.6 V of the reference, which is what a level shift does, and a level shift that turns on at the sense costs its channel charge on the data lines, its own mismatch at the input and its bias energy, against each other.

## What attempts 10 to 13 show

A capacitive level shift passes the split without a bias current during the sense and without a follower's mismatch, and on the schematic it met every row of the sense amplifier at tt and fs. On the extracted core the wires of di and dib (12 fF each) and of the gates (17 fF each) slow the first stage, whose common mode settles near 0.4 V, where the NMOS latch is barely on, so the gain at saeb fell by about a third and the read energy rose by 0.1 pJ. Neither a tail stop (attempt 12) nor a stronger NMOS latch (attempt 13) recovered both.

## What attempts 14 to 18 show

With the wires of the redrawn core the gain at saeb comes back without a new topology, and the larger NMOS latch that the offset needs costs about a fifth of it, which a 6u tail, a 6u PMOS latch and lighter loads on di and dib return. The systematic split that the release left came from the drawing: with mirrored parasitics it is below 0.03 mV on the lines and 0.01 mV between the gates, and the redrawn core has to match pre_n against dl and dlb, sae against di and dib, and the other neighbours of di and dib. The reset switches cannot be small. A write's charge across the coupling capacitors has to leave through both equalizers within the precharge, and at ss_1p08V_m40C only a PMOS conducts at the gates' level, so the switches are PMOS, the equalizer 8u, and a small capacitor from reset cancels their release charge on the bitlines. The amplifier's read energy went up, not down: the larger latch and input pair and the stiffer tail put more charge on di and dib and more current into the regeneration.

## The release before the redrawn core

The release of commit c83848f keeps the capacitive input of attempt 11, with the gate equalizer of the review (8u PMOS and 8u NMOS), the bias feed and diode switched with pre_n, and skew stages 2.2 um long, which keep clock to valid data at ss_1p08V_105C under 3.0 ns on the extracted core. The figures of the extracted core at every corner are in the signoff run that the README names. Attempt 18 was then drawn in the core at the four-column width, with the early start of the second stage and the lighter latches of attempt 19 (`runs/core-layout.md`).

## Sizes for the redrawn core

Attempt 18 against the release. The layout draws each device in the fingers given.

| Device | Release | Attempt 18 |
|---|---|---|
| xtail | 2u/0.13u | 6u/0.13u |
| xinp, xinn | 5u/0.6u, halves of 2.5u | 7u/0.6u, halves of 3.5u |
| xlatchnp, xlatchnn | 1.4u/0.7u, halves of 0.7u | 2u/1u, fingers of 1u/1u, two a side |
| xlatchpp, xlatchpn | 4u/0.5u, halves of 2u | 6u/0.5u, halves of 3u |
| xprep, xpren | 1u/0.13u | 0.5u/0.13u |
| xresetp, xresetn | 2u/0.5u | 1.4u/0.5u |
| xreleasen, xreleasep (pre_n to reset) | 1u and 2u | 2u and 0.3u |
| xequaloffn, xequaloffp (reset to equalize_p) | none | 0.5u and 3u |
| xclampp, xclampn (NMOS clamps on reset) | 2u | removed |
| xclamppp, xclamppn (PMOS clamps on pre_n) | 2u | 1u |
| xgateequalp1, xgateequalp2 (PMOS equalizer) | 8u on pre_n, drawn in halves | two mirrored halves of 4u on equalize_p |
| xgateequaln (NMOS equalizer on reset) | 8u | removed |
| xcompp, xcompn (MIM from reset to each gate) | none | 1.25u by 1.25u, about 2.5 fF |
| xequalize, xbiasfeed, xbiasdiode, xbiasswitch, xbiascap, xcouplep, xcouplen | | unchanged |
| second stage, output buffers, output latch and driver, except the reset pair | | unchanged |

equalize_p is a new net. reset keeps its name and now drives only the bias switch, the buffer's second stage and the two compensation capacitors, so its wire can be far shorter than the 11 fF that the drawn reset line carries. The wire budget assumed in the trials is 6 fF on di and on dib and 8 fF on each gate, with each mirrored pair equal. The compensation capacitors were sized with about 0.8 fF of wire from reset to each gate beside them.

## What is left

The skew from sae to saeb must grow to about 0.58 ns at ff_1p32V_m40C, 0.85 ns at tt_1p20V_27C, 0.89 ns at fs_1p32V_105C and 1.08 ns at ff_1p08V_105C for a gain of 50 with attempt 18, and may shrink at ss and at ss_1p08V_m40C. The amplifier's share of the read at tt is 0.30 pJ against a budget of 0.15 to 0.20 pJ, and its largest items are the precharge of di and dib and the regeneration current, both set by the latch and input pair that the offset needs. The bias falls by about 80 mV over the checkerboard at ss_1p08V_105C, which takes the gate residue to 0.43 mV, and its level under a long run of writes is not known. The 50-sample offset of attempt 18 was not run.

## Attempt 19: lighter latches for the read energy

The amplifier of commit c7c9d1a, with the early start, was lightened on di and dib to cut the read energy (attempts 11 to 13 of the read energy record). Three pairs changed, and no device was added or removed.

| Device | c7c9d1a | Attempt 19 |
|---|---|---|
| xlatchnp, xlatchnn | 2u/1u, fingers of 1u/1u, two a side | 0.7u/1u, fingers of 0.35u/1u, two a side |
| xlatchpp, xlatchpn | 6u/0.5u, halves of 3u | 4u/0.5u, halves of 2u |
| xresetp, xresetn | 1.4u/0.5u | 1u/0.5u |

Figures from `signoff sim signoff/howlatch.toml` (and `signoff/crossings/howlatch_crossings.toml` for the crossings) on the trial netlist with the same three changes, run folders build/K1_*. The c7c9d1a figures are those of /work/scratch/r/sab_*, on the same trial netlist before the change.

| Figure | tt | ss | ff | sf | fs | ss_1p08V_m40C | ff_1p08V_105C |
|---|---|---|---|---|---|---|---|
| gain_first | 106.55 | 227.10 | 61.51 | 205.82 | 93.35 | 391.76 | 66.51 |
| gain_first, c7c9d1a | not run | 138.95 | 52.88 | not run | not run | not run | 51.25 |
| decision_errors of 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision_ps | 1520 | 2471 | 947 | 1713 | 1467 | 2016 | 1661 |
| energy_fj a decision | 484 | 408 | 577 | 404 | 617 | 405 | 392 |
| energy_fj a decision, c7c9d1a | not run | 452 | 655 | not run | not run | not run | 449 |
| high_node_drop_end_mv | 346 | 227 | 554 | 225 | 463 | 216 | 382 |
| gate_residue, checkerboard | not run | not run | not run | not run | not run | 0.227 mV | not run |

The sensitivity bench and the model's equation, with gain_first of the same design at the same corner:

| Figure | ff_1p32V_m40C | fs_1p32V_105C |
|---|---|---|
| input pair and level shift | 3.38 mV | 3.46 mV |
| load latch | 1.49 mV | 1.60 mV |
| second stage at di and dib | 26.76 mV | 44.22 mV |
| periphery | 0.10 mV | 0.10 mV |
| offset sigma by the model | 3.72 mV | 3.84 mV |
| offset without mismatch | -0.031 mV | 0 mV |

Each NMOS latch finger weighs 0.73 mV at ff and each PMOS latch half 0.16 mV. The load share was 2.25 mV in attempt 18 (build/F2_sens_ff), where the fixture's gain at ff was 38.86 against 64.55 here, so the lighter nodes took more off the latch's weight than the smaller area added to it. The offset bench at ff_1p32V_m40C gave a sigma of 2.74 mV and a mean of -0.82 mV over 8 samples, with the widest undecided window 0.078 mV (build/K1_off_ff). Its draws differ from those of attempt 18, whose netlist had other devices, so the two sets of eight are not paired.

With the 4u, 1u and 1u sizes of attempt 12 of the read energy record (build/G1_*), the load share was 1.61 and 1.70 mV and the model's sigma 3.78 and 3.90 mV at ff and fs, and gain_first 58.06 at ff and 62.50 at ff_1p08V_105C.

- The high node at the fall of sae, in the 1 mV cycles at ff_1p32V_m40C, is 0.55 V below vdd, against 0.47 V for c7c9d1a. The first stage has not finished its decision within the pulse there, and the second stage decides from the 55 to 60 mV that it holds at saeb.
- offset_second at fs_1p32V_105C gave a sigma of 0.351 mV over 8 samples (build/K1_off2_fs), against 0.459 mV for attempt 18 on draws that are not paired with these.
- The 50-sample offset rows, and the offset and offset_second benches at the other corners, were not run on this design.

## Drawn core, and attempt 20: a longer input pair

With the lighter latches of attempt 19, the 4u tail of attempt 19 of the read energy record and the skew stages at 2.4 um, the drawn core of commit 14ebac5 gave the following in the sensitivity bench (`signoff sim signoff/howlatch.toml sensitivity --corner ff_1p32V_m40C,fs_1p32V_105C,tt_1p20V_27C`, drawn core, outside CI). The gates of the drawing carry about 14 fF of wire each, against the 8 fF of the trial netlists.

| Figure | ff_1p32V_m40C | fs_1p32V_105C | tt_1p20V_27C | fs_1p32V_105C, attempt 20 |
|---|---|---|---|---|
| input pair and level shift | 3.56 mV | 3.65 mV | 3.57 mV | 3.42 mV |
| load latch | 1.52 mV | 1.65 mV | 1.32 mV | 2.00 mV |
| second stage at di and dib | 20.08 mV | 28.64 mV | 30.98 mV | 27.15 mV |
| gain of the fixture | 51.6 | 67.0 | 83.4 | 56.0 |
| offset without mismatch | -0.52 mV | -0.52 mV | -0.30 mV | +0.29 mV |

The input share misses its 3.5 mV by 0.06 to 0.15 mV on the drawing, because the extra wire on the gates takes part of the split that the trial netlists put on them. Attempt 20 lengthened the input pair to 7u by 0.7u, with every other size of commit 14ebac5, drew it with `make layout extracted` in a separate checkout and ran the sensitivity bench at fs_1p32V_105C alone. The input share fell to 3.42 mV, but the load latch's rose to 2.00 mV and the gain fell by a sixth, so the model's whole sigma stayed at 4.0 mV. Attempt 20 was run after the release's sign-off run had started. Its DRC, LVS and offset without mismatch, its gain at the other corners, its read energy and its gate residue were not run, and it is not in the release.
