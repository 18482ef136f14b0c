Design failures
===============

Each entry gives what failed, its cause and the fix. Those under Layout were
found on the drawn core. The others were found on the schematic, except
where an entry names the extracted core.

First stage of the sense amplifier did not regenerate
   With the plan's sizes (input pair 4u/0.75u, NMOS latch 1u/0.8u, PMOS
   latch 4u/0.5u on one tail) both first-stage nodes fell together to about
   0.4 V and stayed there, so the second stage decided on its own offset.
   The data lines sit near vdd, so the input devices have about 0.75 V of
   overdrive and enter deep triode as the nodes fall. They then load the
   nodes with about 1 mS, more than the gain of the cross-coupled pairs. A
   stiff tail, a weak long input pair and a weak latch make the decision
   follow the input, with a first-stage gain of about 2 at saeb. The offset
   rows stay open.

Early coupling decided the latch the wrong way
   With a weak input pair, the sae edge lifted the tail above the input
   gates for about 50 ps. The input device with the higher gate then pushed
   more charge back into its drain, and the latch amplified that wrong-sign
   start. The tail is now a stiff switch that pulls the node down at once.

Level shift held its last decision
   Source followers in front of the input pair brought the offset to about
   5 mV, but their outputs floated while sae was low and kept the previous
   cycle's level, their bias cost about 0.7 pJ a decision, and their gate
   charge pulled both data lines about 0.2 V down at sae. The followers were
   removed.

Sense enable came too late
   The first timer had eight stages before the fast tap, 1.05 ns at
   ss_1p08V_105C, where one stage takes 93 ps. The sections were cut to four
   stages, and the taps are placed from the measured bitline split.

Write enable never rose
   The two series PMOS of the wen gate had source and drain swapped, so
   their shared node was never tied to vdd. The pair was rewired.

A longer delay device gave a shorter delay
   In the end-of-access delays of control, a 16 um long NMOS placed below
   the switching device took the node's charge at once through its own
   channel capacitance, and the delay fell to 77 ps. The long device was
   moved between the output and the switch.

Row decoder too slow
   wlen to wordline took 310 ps at ss_1p08V_105C with symmetric NAND3 and
   NAND2 gates. The NMOS stacks were widened to 2u and 1.6u and the PMOS
   that act only at turn-off were shrunk, giving 241 ps.

Bitlines kicked above vdd
   The 1.2u precharge PMOS coupled the rising pre_n onto the bitlines, 42 mV
   above vdd at fs_1p32V_105C. The pull-ups were cut to 0.8u and the
   equalizer to 0.4u, which leaves about 30 mV and a data-line restore of
   0.9 ns at ss.

Output latch started from the wrong state
   The read bench set dout by an initial condition, but dout is driven by an
   inverter from the output latch, whose own state won at the operating
   point. The initial condition is now put on the latch nodes q and qb.

Slow transient runs
   With the transient step at 5 ps, ngspice limits its largest internal step
   to that value, and a 53 ns read took 3.6 minutes. The benches now give a
   step of 50 ps, and the step control still resolves every edge.

Offset search stopped at unresolved trials
   A slow amplifier does not resolve within its sense pulse when the input
   lies close to its flip, and the first search treated such a trial as a
   failure. The search now counts it as undecided and closes on the centre
   of the undecided band, whose width it prints.

Offset search read a stale output
   The search read its decision from dout at the end of the transient. The
   output latch keeps the last decision, and close to the flip the sense
   pulse ended before the slowly regenerating second stage had set it, so
   the search found where the latch took the new value in time rather than
   where the amplifier flipped. On one sample at tt this moved the result by
   about 0.4 mV toward the held value. The search now reads the sign of the
   second-stage differential at the rise of saeb and uses dout only as a
   check.

Output latch moved the flip with the previous read
   The NOR latch took its gates straight from the second-stage outputs. As
   the latch flipped, its gate-drain charge kicked back into those nodes
   while they were still close together, and the flip of one sample at tt
   lay at -5.12 mV with the latch holding 1 and at -5.91 mV holding 0. The
   outputs now drive the latch through skewed inverters into a NAND latch,
   which left 0.1 mV between the two histories. The offset benches start
   the latch holding 0, so every trial of a sample follows the same
   previous read.

Offset search ran away from the flip
   Without mismatch the first trial at 0 mV did not resolve, and its
   first-stage differential was exactly zero, so the search stepped upward
   and kept stepping while every trial read 1. It reported no flip within
   100 mV. The search now turns toward the side that has no decision yet,
   and the nominal sample at tt gave 0.07 mV.

No operating point at the cold corner
   At sf_1p08V_m40C the first operating point of the offset fixture failed
   in 12 of 50 samples, with ngspice naming bl0, and each failure first
   spent about 40 s in a transient operating point. The fixture had tried
   source stepping before gmin stepping to save about 3 s a sample, but
   ngspice's default gmin stepping still failed in 8 of those 12 samples,
   and a 1 Tohm shunt on every node left 5 of them unsolved. The fixture is
   back on the default, and the offset bench puts a 10 Gohm shunt on every
   node, with which all 50 samples converged. The shunt draws 0.1 nA at
   1 V, and the 38 samples that had converged before moved by at most
   0.3 mV.

A recovered warning voided a sample
   At ff_1p32V_m40C one offset sample stopped on "singular matrix" during
   gmin stepping, although ngspice went on to solve the operating point.
   The driver of the shared library took every line that named a singular
   matrix as fatal. It now leaves warnings out, since a step that really
   fails ends in an error line of its own.

Latch share of the tail fell away as di fell
   Two first stages with a current-limited tail, one set by the tail's own
   size and one by a mirror switched on with sense_go, kept a first-stage
   gain at saeb of 1.3 to 3.1 over the corners. The NMOS latch pair shares
   the tail with the input pair, so its gate drive is di minus the tail,
   while the input pair's is the data line minus the tail, and the data
   lines sit only 50 mV below vdd. Once di falls below the data line the
   latch loses its share of the current and the stage integrates without
   regenerating. No sizing of the tail fixes this, so the input common
   mode has to move down (runs/sense-amplifier-offset-attempts.md,
   attempts 4 and 5).

Long tail with its gate on sae lifted the first stage
   A 0.5u by 1u to 8u tail with its gate on sae coupled the sae edge into
   the tail, which rose to 1.4 to 1.75 V and took di and dib above vdd, so
   the input pair was cut off for most of the skew. A small switch on sae
   in series with a long device whose gate is on vdd cut the kick on the
   data lines from 65 mV to 26 mV.

Completion tail erased the first-stage decision
   A tail switched on by saeb pulled both first-stage nodes to 0.1 to
   0.4 V while their differential was still 2 to 3 mV, which put the input
   pair in deep triode and left the decision to the second stage. The
   second stage must be released by the first stage's own regeneration,
   not by collapsing both nodes.

Switched bias not settled at sae
   A tail mirror enabled by sense_go was 74 to 90 % settled when sae rose,
   because sense_go leads sae by only 184 to 335 ps over the corners. The
   diode of the mirror was cut to 1u by 0.5u to lower its node
   capacitance. An earlier enable would need a change to control.

Precharge lifted the bitlines above vdd
   With the column select released at saeb the read bench showed every
   bitline 73 mV above vdd at tt, lifted as pre_n rose at the start of the
   access. The channel charge of the 0.8u precharge pull-ups and the 0.4u
   equalizer went onto the floating bitlines. The pull-ups were cut to
   0.4u, the equalizer to 0.22u, and the pre_n pull-up in control to 1.5u,
   whose slower edge returns more of that charge to vdd. The highest
   bitline is now 46 mV above vdd at tt and 49 mV at fs_1p32V_105C.

Wordline stayed on long after sae
   At ss_1p08V_105C the selected wordline fell below 0.35 V 0.44 ns after
   sae, and the unselected bitlines of its row discharged fully. The stop
   passed through the read latch in control, wlen, the predecoder gate, the
   predecode line and the driver. wlen now gates the wordline drivers, the
   predecoders are static, and a device on sae pulls wlen down ahead of
   the latch, which gives 0.27 ns at ss.

Sense timer spent half the read energy
   The read bench, with a supply for each block, showed the timer taking
   0.50 pJ of 1.23 pJ at tt. Its skew and pulse end were twenty stages of
   two inverters, all switching twice a read. They are now two starved
   stages each, whose delay is set by a long NMOS between the node and the
   switch, and the timer takes 0.25 pJ.

Level shift starved the input pair
   A reset source-follower level shift of 4 um2 a follower gave an offset
   sigma of 19 to 27 mV over eight samples. The followers draw their
   channel charge from the data lines as they turn on at sae, which pulled
   the lines 0.2 to 0.3 V down, so the input gates reached only about
   0.35 V and the load latch's mismatch decided. Smaller followers cut the
   kick but add their own mismatch at the input, and no size met both, so
   the design was not kept (runs/sense-amplifier-offset-attempts.md,
   attempt 6).

No operating point at the slow cold crossing
   At ss_1p08V_m40C the read bench and control_block stopped with
   "Transient op failed". The node between each starved stage's long device
   and its switch in the timer is held there only by leakage. The read,
   checkerboard and control benches now put a 10 Gohm shunt on every node,
   as the offset fixture does, and converge.

Read latches were never made to hold
   control_block drove sae from a stand-in that stayed high until clk fell,
   so the read stop and column release latches never had to hold wlen and
   col_en low, and a latch with its feedback open passed every row. The
   bench now runs the real sense timer, whose pulse ends about a nanosecond
   into the high phase, and the planted fault read_stop_latch_open is
   caught by the row wordline_reopen.

Precharge started too soon after the wordline at ff
   With the precharge's lighter pre_n load, pre_n fell only 232 ps after
   wlen at ff_1p32V_m40C, against the 350 ps that control_block requires.
   The long device of the second end-of-access delay was lengthened from
   4.5 um to 7 um.

Follower level shift kept the last decision
   A switched follower level shift (attempt 7) read a +1 mV split as
   0.03 mV after a -10 mV decision at ss_1p08V_105C. Its stop pulled the
   input gates to vss through the follower sources while their drains sat
   on an open switch, so both followers inverted and dragged the floating
   data lines down to 0.74 V, and the next split was set before the lines
   had recovered their differential. Switching only the sinks removed the
   effect (attempt 8), but the followers then start from no current and
   the gain fell to 7 at sf_1p08V_m40C. Neither design was kept.

Tail opened at saeb cost energy instead of saving it
   Opening the first-stage tail when saeb fell froze the first stage at
   about 25 mV near 0.45 V, after which the PMOS latch lifted both nodes
   and the second stage's reset pair drew 300 to 400 uA against its set
   devices, about 200 fJ a decision. The load latch needs its tail until
   the decision is complete.

Follower level set the gain at the corners
   With the follower sinks switched on and sized alone, the input gates sat
   a follower's gate-source voltage below the data lines, 0.37 V at saeb at
   sf_1p08V_m40C, where the input pair is nearly off, and 0.58 V at
   fs_1p32V_105C, where it leaves saturation, so no follower size gave a
   gain of 30 at both. Biasing the sinks from a diode one drop below vdd
   holds the gates about a threshold above ground at every corner
   (attempt 9), but the follower then passes only 0.68 of the split, so
   the input pair's mismatch is multiplied at the input.

Decision stop in the tail took the first-stage gain
   Two NMOS on sp_n and sn_n in series under the 2u tail on sae, which
   open the first stage once the second stage has decided, lowered the
   gain at saeb from 31.5 to 20.4 at tt on the extracted core and lost two
   decisions. Each series device lifted the tail, to 0.072 V against
   0.045 V, and the first stage regenerated more slowly. A 4u tail over 8u
   stops gave the gain back, but the stop opens only about 300 ps after
   saeb, so the energy a decision stayed at 382 fJ and the stop was not
   kept (runs/sense-amplifier-offset-attempts.md, attempt 12).

Weaker follower sinks lifted the input gates
   Halving the sink current, with longer sinks or with longer followers as
   well, left the input gates at 0.63 to 0.73 V at saeb at tt_1p20V_27C,
   because the gates fall from their idle level a threshold below the data
   lines only as fast as the sinks pull them. The input pair then drew
   more current, the first stage's common mode fell to about 0.27 V, and
   the gain fell to 21 at tt and to 3 at fs_1p32V_105C. The follower
   current was kept, and the switches below the sinks were narrowed
   instead.

Current-limited tail starved the load latch
   A 1u by 0.5u device in place of the tail stop switch cut the first
   stage's energy from 232 to 114 fJ a decision in sense_amp_block, but
   the common mode of di stayed near 0.54 V at saeb and the gain fell to
   10. The latch pair shares the tail, so a limited tail slows the
   regeneration as much as it saves current. The strong split tail was
   kept.

Bypass capacitor on the sink bias raised the follower current
   A gate capacitor on the sink bias node stopped the node from drooping
   when the sinks switch on, so the sinks drew their full current for the
   whole read, the follower energy rose from 156 to 262 fJ and the gain
   fell to 41 at tt. The droop had been part of the bias point. No
   capacitor was added.

Follower drain switch moved the split
   A PMOS switch on the follower drains, opened by the stop so that the
   input gates stay low between reads, changed a 10 mV split at sae to
   14 mV in sense_amp_block and left the gates at 0.73 V. The channel
   charge of the followers moved with their drains onto the floating data
   lines, unequally for the two sides. The switch was not kept.

Narrower input pair lost the gain at sf_1p08V_m40C
   An input pair of 3u by 0.6u saved 40 fJ a decision and met the gain row
   at tt, fs and ff, but gave 29.0 at sf_1p08V_m40C, where the slow NMOS
   pair has the least current. A width of 4u, with sinks of 3u by 1.5u
   for the gain at ff_1p32V_m40C, gives 31.4 there.

Offset benches reset the split away
   With the capacitive input, the offset benches and sense_amp_block held
   the split on the lines while clk was low, so the gate clamps, which are
   on while pre_n is low, cleared it and the gates saw none of it. With
   the lines moved only after the release, 0.58 to 0.75 of the split
   reached them by sae through the 1u column pass. The bench lines now
   move to the split a buffer after pre_n rises, and the sense timer
   starts from sense_go delayed by two kit delay cells, so that the split
   settles before sae, as it does in the slice once the wordline rises.

Load latch outweighed the capacitive input
   With the input gates reset to about 0.55 V, a 1u by 0.5u NMOS latch
   pair moved the offset by 1.3 mV for each millivolt of its own threshold
   shift, and the sigma was 10 to 11 mV over eight samples, because the
   latch gates start at vdd and its current outweighs the input pair's
   at the start. The bias was raised by about 0.1 V and the latch grown to
   1.4u by 0.7u, which gave 3.6 mV at tt and 4.1 mV at fs_1p32V_105C.

Last read left on the floating gates at ss
   4 to 7 mV of the previous read stayed on the input gates at
   ss_1p08V_105C, because the NMOS clamps had about 0.46 V of gate drive
   there and the coupling capacitors slowed the data-line precharge about
   eightfold. PMOS clamps on pre_n beside the NMOS ones and an equalizer
   of the data lines in the amplifier cut the residue to 0.2 to 0.6 mV.

Extracted core lost the first-stage gain
   The capacitive input met the gain row at every corner on the schematic
   (35 to 103), with no wire load on di and dib. Extracted, di and dib carry
   12 fF each, the first stage settles to a common mode near 0.4 V where the
   NMOS latch is barely on, and it regenerates through the PMOS latch alone
   with a time constant of about 250 ps, so the gain at saeb fell to 24 to
   50 and to 20 at ff_1p32V_m40C. Not fixed; attempts 12 and 13 are
   recorded, and the row is listed in signoff/pending.

Shorter NMOS latch doubled the offset
   A 2u by 0.5u NMOS latch, with the input pair narrowed to 4u, raised the
   gain at ff_1p32V_m40C from 23.7 to 37 on the extracted core, but the
   offset sigma over eight samples rose from 4.3 to 7.1 mV at tt and the
   offset without mismatch to 1.5 mV. The short latch conducts hard while
   its gates are still at vdd, so its mismatch and the drawn difference of
   di and dib weigh more. It was not kept (attempt 13).

Gate equalizer lifted the bitlines
   An 8u PMOS gate equalizer on pre_n with a 2u NMOS beside it lifted the
   selected bitlines 55 mV above vdd at the start of a read at tt on the
   extracted core, because the channel charge that the rise of pre_n sends
   onto the gates reaches the floating data lines through the coupling
   capacitors. The NMOS, whose gate falls as pre_n rises, was made as wide
   as the PMOS, which brought tt to 49 mV. ss, ff and sf stay over 50 mV
   and are listed.

Clock to valid data over 3.0 ns at ss on the extracted core
   With the extracted core, the fast access at ss_1p08V_105C was 3.095 ns,
   against 2.92 ns on the schematic, because the amplifier's wires slow its
   second stage and output latch. The skew stages were shortened from
   2.4 um to 2.2 um, which gives 2.979 ns and costs first-stage gain at
   every corner.

Column address slower than its enable on the extracted core
   The hold bench on the extracted core at ss_1p08V_105C gave one read and
   one cell error with the address set up 0 ns before clk, where the
   schematic slice had none down to -0.1 ns. The column mux's inverted
   address col0_n falls 0.46 ns after col0 and 0.32 ns after col_en, so
   select2 stays on while the write pulls dlb low, and blb2 flips cell
   (5,2). No circuit was changed, and the datasheet gives the measured
   setup of 0.1 ns.

Skew stages starved from vdd did not follow the first stage
   On the extracted core the skew from sae to saeb was 0.54 ns at
   ff_1p32V_m40C and 1.45 ns at ss_1p08V_105C, while the first stage takes
   0.68 ns and 1.56 ns there to reach a gain of 50. The stages' long NMOS
   have their gates on vdd, so their current grows with the supply, while
   the first stage's input is reset to a level that does not. The skew
   stages are now starved from a replica of the amplifier's input bias.

Replica bias fell from read to read
   With the replica's feed switched at its long gate and its level held on
   a 54 fF capacitor through the read, the skew grew from 1.63 to 1.82 ns
   over four reads at ss_1p08V_105C on the extracted core. Each time the
   feed turned off, its channel charge lifted the held level, the diode
   drew the excess off into its source node, and the feed, about 0.7 uA
   there, could not restore the charge within the precharge. The replica
   alone fell 43 mV over four reads. The feeds' gates now stay on vss
   behind a small series switch, and each stage returns its tail to vdd,
   so the level moves by 2 mV or less over four reads.

Replica held stiff left the skew long at the slow corner
   With dummy devices cancelling the starved gates' kicks on the held
   level, the skew was about 10 % longer against the first stage's time
   at ss_1p08V_105C than at the other corners, so a gain of 30 at every
   corner needed more than 3.0 ns of access there. Without the dummies the
   kicks lower the level in proportion to the supply during the second
   stage, and the ratio of skew to first-stage time at ss_1p08V_105C came
   within 4 % of the least over the other corners.

Replica mismatch spread the skew
   With one feed and one diode of the amplifier's 0.15 um by 4 um, the skew
   at ss_1p08V_105C spread by 3.6 to 5.2 % in sigma over eight mismatch
   samples, 3.0 % of it from the replica alone. Two feeds and two diodes
   in parallel, at twice the current, brought it to 2.2 % over sixteen
   samples, against 1.3 % for the stages starved from vdd.

Tracking skew left no access margin
   The replica-starved skew met a gain of 30 at every corner, but the
   access at ss_1p08V_105C stayed at 2.983 ns against 3.0 ns, because a
   skew that follows the first stage can be no shorter than the first
   stage's time to that gain at the slowest corner, and a read's split
   waited for it like a 1 mV input. The second stage is now started by a
   detector on di and dib as soon as the first stage has split, with saeb
   as the latest start, and the replica was removed. The access at
   ss_1p08V_105C fell to 2.28 ns on a trial netlist.

Larger NMOS latch slowed the first stage
   On trial netlists of the extracted core with the wire budget of the
   redrawn core, growing the NMOS latch to fingers of 1u/1u, two a side,
   lowered the gain at saeb at ff_1p32V_m40C from 30.3 to 25.0. Each finger
   puts about 8.9 fF of gate on di or dib, and at L = 1 um it regenerates
   slowly, so the PMOS latch does most of the work. A 6u tail, a 6u/0.5u
   PMOS latch, a 0.5u precharge of di and dib and a 1.4u/0.5u second-stage
   reset pair bring it to 36.7 (runs/sense-amplifier-offset-attempts.md,
   attempts 14 and 16).

Release buffer opened the gates late
   A buffer of four inverters that released the NMOS clamps, the PMOS
   clamps and the two halves of the gate equalizer in turn opened the last
   switch after the split had started to move at ff_1p32V_m40C, and the
   gates took 0.83 of the line split instead of 0.89. The buffer now has two
   stages, and only the equalizer hangs on its output.

Decision stop did not save read energy
   A stop that opened the input pair's source once di and dib were a PMOS
   threshold apart raised the read's amplifier share from 0.310 to
   0.346 pJ at tt_1p20V_27C and lost a sixth of the gain. The first stage
   reaches the rails only about 0.7 ns after sae even at a 150 mV split,
   and the current after that charges the second stage and the output
   latch. It was not kept (attempt 15).

Small reset switches left a write on the gates
   With a 2u PMOS and 2u NMOS gate equalizer and 1u clamps, gate_residue
   of the checkerboard was 18.85 mV at ss_1p08V_105C on the trial netlist.
   A write drives one gate about 0.3 V below ground, where the NMOS clamp
   and equalizer, whose gates are at ground, conduct and move charge
   across the coupling capacitors. The charge then has to return through
   the data-line equalizer and the gate equalizer in series within the
   precharge, with a time constant of about 1.2 ns. The equalizer was
   grown back to 8u (attempt 17).

NMOS release switches leaked at the slow cold crossing
   With an 8u + 8u gate equalizer, 0.5u clamps and a 4u data-line
   equalizer, gate_residue was 0.14 mV at ss_1p08V_105C over the first 20
   cycles of the checkerboard, but 0.79 mV at ss_1p08V_m40C over all 96,
   and 2.2 mV over the first 20 with the bias started at the 0.62 V that it
   falls to. The gates at 0.62 V leave the NMOS halves below threshold,
   so they only leak during writes. The clamps and the equalizer are now
   PMOS alone, and the design of attempt 18 gave 0.23 mV at ss_1p08V_m40C
   and 0.43 mV at ss_1p08V_105C over the whole checkerboard.

PMOS release switches lifted the bitlines
   Without NMOS halves the release puts positive charge on the floating
   gates, and the coupling capacitors pass it to the data lines and the
   selected bitlines, 50.8 mV above vdd at sf_1p08V_m40C. A 2.5 fF MIM
   capacitor from reset, which falls with the release, to each gate takes
   about as much back and gives 24.7 mV (attempt 18).

Lighter PMOS latch left the second stage undecided at sf
   With a 4u PMOS latch and the 1.4u reset pair, sense_amp_block missed the
   +1 and -1 mV decisions at sf_1p08V_m40C at a gain of 68. The first
   stage's common mode sat at 0.32 V, where the reset pair is nearly off,
   and the second stage decided on its own. The PMOS latch is 6u, which
   holds the common mode higher.

Lighter PMOS latch alone lost the gain at ff
   Cutting the PMOS latch from 6u to 4u saved 17 fJ of the read at tt,
   but took gain_first from 52.9 to 42.8 at ff_1p32V_m40C and from 51.2
   to 45.2 at ff_1p08V_105C, under the target of 50. The PMOS latch did
   more of the regenerating than its gate added to di and dib, while the
   NMOS latch at L = 1 um and the reset pair only loaded them. Both were
   cut with it, to 0.7u by 1u and 1u by 0.5u, which gave 61.5 at ff.

3u PMOS latch missed the 1 mV decisions at sf_1p08V_m40C
   With the 0.7u NMOS latch and a 3u PMOS latch, the +1 and -1 mV
   decisions did not move dout within their cycle at sf_1p08V_m40C,
   although the first stage held 0.18 V of the right sign at saeb. The
   high side was at 0.34 V at saeb, so both reset devices of the second
   stage were nearly off when it started, as in the entry above. The PMOS
   latch stays at 4u, where the high side is at 0.39 V at saeb and every
   decision reaches dout.

Fast tap fired sae as the wordline started
   With both taps moved into the gate that makes sae, the fast setting
   fired sae two gates after sense_go, 377 ps after clk at
   sf_1p08V_m40C, when the selected wordline had only just passed vdd/2
   at 337 ps, and the fast split was 0.02 mV. sense_go and wlen rise
   together, and the wordline is two gates after wlen, so the fast path
   needs a delay of its own. The fast tap is now a stage that discharges
   through a long NMOS, and places sae at about 80 mV of split at that
   corner.

Skew started at sae restarted itself
   With the skew chain driven from sae, the end of the pulse pulled sae
   low, which reset the skew stages and raised end_n again while the fast
   tap was still high, so sae rose three times in one high phase at tt
   and the timer took 0.60 pJ of the read. The first skew stage now
   resets from the fast tap and holds its state with a weak NMOS on its
   own output until the access ends.

Narrower sense_go pull-ups delayed the fast tap
   sense_go drives only the fast stage's input once the taps moved into
   the enable gate, but with its two series pull-ups narrowed from 0.55u
   to 0.3u sae came 62 ps later at tt than with the same fast stage and
   the old pull-ups, and the fast split was 159 mV against 118 mV. The
   fast stage starts from the sense_go edge, so that edge was kept at its
   old speed.

saeb rose after sae fell when clk ended the pulse
   With saeb made from skew_tap and end_n alone, sense_timer_block at
   ss_1p08V_105C, where sense_go falls before the pulse has ended, raised
   saeb 143 ps after sae fell in the fast setting and 328 ps after it in
   the robust one. The skew stages reset only after the fast tap has
   fallen, and sae falls two gates after it. sense_go is back in the saeb
   gate, at the foot of its stack where its device carries no timed edge.

Weaker read stop latch slowed the wordline stop
   Narrowing the read stop latch's set device from 2u to 0.6u and its
   wlen pull-down from 1u to 0.5u saved 5 fJ a read at tt but moved the
   wordline stop from 0.215 to 0.228 ns after sae, because done joins
   the sae device in pulling wlen down. The stop already exceeds 0.3 ns
   at ss_1p08V_105C, so the latch was left as it was.

Narrower column select decode delayed the split
   On the extracted core, the column mux's select stacks cut from 1.2u to
   0.8u saved about 5 fJ a read at tt_1p20V_27C, but the selected
   bitlines reached the data lines about 50 ps later and the fast split
   fell from 84.6 to 72.9 mV. At tt the split starts when the select
   opens, not when the wordline rises, so the stacks stay at 1.2u.

Lighter wlen slowed the wordline
   Narrowing the wordline drivers' wlen PMOS from 0.4u to 0.3u and
   control's wlen pull-ups from 2.4u to 2u, with the first-stage tail at
   5u, took 10 fJ off the read at tt_1p20V_27C on the extracted core, but
   the fast split fell from 84.6 to 76.6 mV and the wordline stop moved
   from 0.225 to 0.249 ns after sae. Both would have to be bought back
   with a later sae at the slow corners, so wlen was left as it was.

Split below its targets on the drawn core
   On the extraction of the drawn core, the taps that placed sae at
   79.3 mV of fast split at sf_1p08V_m40C on the trial netlist gave 58.6
   mV fast and 120.1 mV robust there, against the 75 and 150 mV targets.
   The cause was not isolated. The taps were moved later, fast_length from
   0.85u to 1.3u and robust_length from 0.13u to 0.5u, which gave 76.2 and
   151.0 mV there and cost no read energy at tt_1p20V_27C.

Charge left between the input gates at ss_1p08V_105C
   With the sizes of the read energy work on the extracted core, the
   checkerboard at ss_1p08V_105C read without errors but left 0.787 mV
   between the input gates at the release, over the 0.5 mV row. Taking the
   release buffer's pull-up back from 0.22u/0.25u to 0.3u/0.13u and
   xequaloffp from 2u to 3u left 0.690 mV. The cause was not found, and
   commit 118f41a was not run on the same extraction at that corner, so
   the row stays missed on this design.

Reads that change the row cost more than 1.0 pJ
   Once the read bench changed the row between reads, the worst read at
   tt_1p20V_27C took 1.117 pJ fast and 1.112 pJ robust, against 0.962 to
   0.992 pJ for reads that keep the row. A change from row 15 to row 0
   spent 154 fJ in the row decoder against 27 fJ with the row held: 46 fJ
   in the four address complements, 25 fJ in the predecoders' NAND outputs
   and 52 fJ in the two predecode lines that rise. The decoder had been
   sized for speed that a decode settling in the precharge does not need.
   Its complements, predecoders and driver inputs are now near the least
   width, the wordline driver is 0.5u and 0.5u, and control and the timer
   were lightened, so the worst read takes 0.980 and 0.978 pJ.

Smaller address complements glitched the predecode lines
   With the complements cut to 0.3u and 0.15u, the read from row 0 to row
   15 took about 22 fJ more than before. The true bits rise first, and
   lines 1 and 2 see both of their inputs high until the slow complement
   has fallen, so they rise to 0.39 to 0.46 V and fall again. The
   complements now fall faster than they rise.

New predecode line came after wlen at a setup of zero
   With the predecoders at the least width, a read whose address moved at
   the clock edge itself opened its new predecode line about 70 ps after
   wlen at sf_1p08V_m40C, and the fast split of that read fell to 49.1
   mV. The line inverter's pull-up at 1u and the complements' at 0.4u
   bring it to 65.3 mV, for about 5 fJ a read.

wlen in the predecoders lost split and stop time
   Gating wlen in the predecoders, or in a block select of wlen and each
   upper line, adds two gates to the wordline's rise and to its stop. The
   fast split at tt_1p20V_27C fell by 17 to 79 mV and the wordline stopped
   52 to 122 ps later, and no such variant saved more than 18 fJ. wlen
   stays on the wordline drivers.

Narrower sae driver stopped the wordline later
   A sae driver of 2.7u and 1u and a saeb pull-up of 0.9u saved about
   5 fJ a read, but the wordline stopped later after sae at
   ss_1p08V_105C, 0.359 against 0.355 ns, and saeb rose about 20 ps less
   ahead of the fall of sae. Both were kept at their widths.

Benches
-------

Checkerboard stopped at ff_1p32V_m40C
   The first ``.ci/run`` with the lighter control and timer ended in
   SIGNOFF FAIL, because the checkerboard at ff_1p32V_m40C printed no
   figure. ngspice stopped at 897.7 ns with a time step too small, naming
   the inner node of the clk driver, on the step after one of 100 ps that
   took pre_n from 1.13 to 0.71 V as the 72nd precharge began. The same
   deck ran through with its largest step bounded at 50 ps, as in the
   reads, and also without the node shunt or with trapezoidal
   integration, but without the shunt the operating point failed at the
   ss_1p08V_m40C crossing. The checkerboard's step is now bounded at 50 ps,
   which costs 29 % more CPU time, 733 s against 569 s at tt_1p20V_27C.

Read bench never changed the row
   The read bench read row 15 in all four of its reads, so its energy
   never held a row decode, and the figure of 0.995 pJ hid reads that
   change the row at up to 1.117 pJ. The bench now adds four reads that
   swap row 15 with row 0 and column 1 with column 2 in both settings,
   moves every input at the setup time, and takes each read's energy from
   its own input change to the next.

Sense timer bench without an operating point at the cold crossing
   sense_timer_block found no operating point at ss_1p08V_m40C on commit
   14ebac5: gmin and source stepping both failed, and the run printed no
   figure. Which node kept the solver from converging was not found. The deck now shunts every
   node by 1e10 ohm, as the checkerboard's does, and the run at that
   crossing gave its figures.

Noise bench without an operating point at ff
   The first run of ``.ci/run`` on the final design stopped in ``make
   model``: the noise bench's first deck finished its transient at
   ff_1p32V_m40C but found no operating point for its ``.ac`` line,
   with ngspice naming the second stage of the amplifier copy whose sae
   is tied low. That deck now shunts every node by 1e10 ohm, and the bench
   ran at all five corners.

Deck benches named the amplifier's nets as on the schematic
   The read could not start on the extracted core, because its .ic lines
   named the output latch xsa.q, which does not exist in the flat extracted
   netlist. The deck benches and the stimulus generator now use the
   extracted names (xsa_q, xsa_di), and the offset and hold benches find
   the prefix from the netlist that signoff gives them.

Offset fixture stopped before the pulse ended at ss
   Every sample of the offset bench at ss_1p08V_105C failed with saeb never
   falling, because the fixture's first trial ran to 3.3 ns and its timer
   starts from sense_go through two kit delay cells. The first trial now
   runs to 5 ns. Later trials still stop shortly after the pulse.

Bias start-up did not converge
   The power-up bench stopped at tt_1p20V_27C with a time step too small
   in a node inside the kit buffer that drove clk, as the supply ramped.
   Every input is now held by one tie cell, and the time step is capped
   at 0.2 ns.

Model weighed the second stage early
   The model's second-stage share at sf_1p08V_m40C was 1.96 mV, against
   0.78 mV from 50 samples of offset_second. The sensitivity bench read
   sp - sn when their common mode reached vdd/4, 120 ps after saeb, while
   the first stage goes on regenerating after saeb and the decision is
   taken later, so a second-stage draw counted up to three times too much.
   sp - sn is now read when a run 0.5 mV above the balance point reaches
   vdd/4 of differential, about 500 ps after saeb.

Width and length draws folded into the current factor
   With the late reading the model's second-stage share fell to 0.3 mV at
   every corner, against 0.65 to 0.92 mV from offset_second. Sample 4 of
   offset_second at tt_1p20V_27C gave -1.03 mV where the model gave
   +0.12 mV. Setting every second-stage threshold and current factor back
   to nominal left -1.0 mV, and setting their widths and lengths back as
   well gave 0.17 mV, the fixture's own offset. The model had taken the
   width and length draws as a change of W/L in the current factor, but on
   the reset pair, whose gates hang on di and dib, they move the first
   stage's load capacitance, and there the length draw weighs about twice
   the threshold. Each of the four draws is now altered on its own.

Noise bench read a current that it did not save
   The first access deck of the noise bench stopped on an invalid
   expression, because the save list left out the branch current of the
   capacitor's sense source. The branch is now saved under its name.

Ignore list dropped test inputs
   The committed cases of the noise parser and the model's block figures
   did not reach the repository, since the ignore list drops every .raw
   and .log file. The noise cases were renamed, and the ignore list lets
   through command.log files under tests/cases.

Whole run over its CPU budget with the model
   The first whole run with the model took 192.9 CPU-minutes, over the 180
   that CI allows. The sensitivity bench altered four draws on each of 68
   devices at each corner, 19 CPU-minutes in all, and each offset sample
   spent 4 to 6 s before its first trial on loading the deck twice and
   solving the operating point from zero. Fingers on the same nets are
   now altered once, the periphery only on the selected column and the
   data-line precharge, and a first-stage reading stops at saeb. The
   sensitivity bench keeps the fixture's operating point without mismatch,
   and the offset benches load their deck once with it as nodesets, which
   gave the same offsets to 0.02 mV in 32 samples at sf_1p08V_m40C and
   ff_1p32V_m40C at about two thirds of the CPU time.

Layout
------

Notches in the sense amplifier's pSD
   The first draw of the sense amplifier had 22 pSD.b errors between its
   PMOS devices. Each PMOS PCell draws its own pSD 0.3 um past the channel,
   the row's pSD reached only 0.18 um, and the 0.42 um gaps between devices
   left notches of 60 nm. The sense amplifier's rows now draw their pSD
   0.3 um past the channel as well.

Port labels off the grid
   36 metal3_pin_Offgrid errors came from the labels of core, which sat at
   the middle of each riser and fell off the 5 nm grid. The labels are now
   placed on the 10 nm grid.

di and dib loaded unequally
   The first extraction of core gave di 20.06 fF and dib 18.05 fF. In each
   ABBA row the outer devices' net ran on the longer Metal2 track, and the
   tracks of di and dib had different neighbours. The two tracks are now
   drawn to the same length, and the track order in the three first-stage
   rows was chosen from the extraction. The later drawings were balanced
   by the same means, and the record of the layout gives their figures.

sp and sn loaded unequally
   sp extracted 0.69 fF heavier than sn, because the saeb gate track of
   the second stage ran beside the sp track only. saeb now runs between the
   sp and sn tracks. The record of the layout gives the figures of the
   later drawings.

Benches lost the core after the split
   sense_amp_block stopped with "unknown subckt" once its input network
   instantiated core_wired. signoff writes the deck's subcircuits only
   from the cells that its configuration names. core_wired was made a cell
   of signoff/howlatch.toml. It was removed again once every bench
   simulated the extracted core.

Drains that faced a source moved the offset
   The first draw of the capacitive input had 8.6 mV of offset without
   mismatch. In each ABBA row the B device's drain faced the A device's
   source, so the tail coupled 0.37 fF more to dib than to di, about 3 mV
   of it. The A devices were turned so that the two drains face each
   other, which left 0.04 fF and -0.2 mV.

Gate contact pad left a notch on long gates
   The 0.15u by 4u devices of the bias left a GatPoly notch (Gat.b)
   between the PCell's gate and the contact pad. The pad is drawn up to
   the gate on long devices only, which left the columns unchanged.

Reset riser coupled to one gate
   A reset riser beside gatep gave it 1 fF from reset that gaten lacked.
   reset and bias now rise on both sides of the axis.

Core twice as wide as its columns
   The first drawn core was 27.2 um wide against the 12.6 um of its four
   columns, because the two 12 um coupling capacitors sat side by side and
   the sense amplifier's rows ran up to 22 um wide. The capacitors are now
   two halves each, 4.5 um by 15.9 um, in common centroid on the axis,
   and the rows share channels so that each fits the width.

Rows whose pins met across a shared channel
   Where two rows face one channel, a stub from the row above and one from
   the row below, of different nets and closer than the Metal1 space,
   crossed wherever the lower one's track lay higher. The script orders
   each channel's tracks so that the net from above lies higher, aligns
   the level shift's two rows, moves long gate contacts along their gates,
   and jogs a stub over to its own net where a twisted pair allows no
   order.

Two vias made one oversize via
   Stubs of one net from two rows landed 50 nm apart on the same track,
   and their vias merged into a shape wider than 0.19 um (V1.a, V2.a). A
   via near another on the same track is now left out and its pad joined
   to that one.

Well taps near the edge left an nBuLay notch
   Two ntaps of one well, 0.25 um inside the boundary, left a notch of
   nBuLay under 1.5 um between them beside the buried layer that the deck
   derives from the well (NBL.b). The row taps now stand 1 um inside, and
   the well reaches 1.8 um past the PMOS latch's taps in the channel below
   it, which in the abutted pair left the same notch across the boundary.

Offset of the redrawn core
   The first redraw had -2.9 mV of offset without mismatch. Equalizing
   single couplings in its extracted netlist showed about 9 mV for each
   femtofarad between di or dib and a supply and 28 mV for each
   femtofarad to sae. di and dib, and gatep and gaten, now each run as a
   pair twisted about the axis, so that their surroundings are mirror
   images, and sae reaches the precharge devices at the edges. The core
   reads 0.37 mV.

Input gates over their wire budget
   gatep and gaten extracted at 17.2 and 17.0 fF against 8 fF in the
   drawing of the release's sense amplifier. With the NMOS half of the level
   shift gone they extract at 14.2 and 13.9 fF, of which 2.1 fF each is
   the capacitance to the gate's own data line, in parallel with the
   coupling capacitor, and 5.4 fF lies between the two gates, along the
   equalizer halves' strips and the twisted tracks. gatep, outside gaten
   in the input row, carries 0.30 fF more, 2.1 % against 2 %. The budget
   stays missed.

First-stage outputs over their wire budget
   di and dib extract at 15.0 and 14.9 fF against 6 fF, up from 11.0 fF,
   of which 6.3 fF lies between the two. The larger input pair and PMOS
   latch lengthen the drain strips that stand side by side in the ABBA
   rows, and the detector adds its gates and wire. No drawing within the
   ABBA rows and the twisted channels was found that halves the coupling;
   the budget stays missed.

Equalizer pins beside the other gate's stubs
   With the NMOS clamps and equalizer gone, the PMOS row of the level shift
   faces the input pair's gate channel directly. With the equalizer halves
   on the axis, a gatep pin came down 0.34 um from a gaten gate stub of the
   input pair, and the script drew the gates untwisted. The clamps now
   stand on the axis with their bias pins inward, the equalizer halves
   outside them, and the bias track above the gate tracks.

A tap's via merged with a stub's via
   The PMOS latch's row, packed to hold the detector, reaches 0.15 um from
   the edges, and its dummy's gate stub landed on the well tap's via in the
   channel below, so that the two vias made one wider than 0.19 um (V1.a). A
   channel tap now uses a stub's via within the via space on its track.

Narrow TopMetal1 on the compensation capacitors
   The kit's PCell draws the TopMetal1 of a 1.25 um MIM 1.26 um wide,
   under the 1.64 um of TM1.a. Each compensation capacitor's TopMetal1 is
   covered by a bridge 1.64 um wide that joins it to its gate's upper half.

Offset of the drawing with the early start
   The first drawing of the resized amplifier had -3.21 mV of offset
   without mismatch. Equalizing couplings in its extraction showed the tail
   (0.2 fF more on di), the detector's nets and the supplies as the causes.
   Of the eight choices of which net holds the upper left track in the three
   twisted channels of di and dib, the best left -1.31 mV, and putting
   xlatchpp instead of xlatchpn inside the PMOS latch's ABBA row took it to
   -0.11 mV. Moving col0_n off dl later balanced dl and dlb and moved the
   offset to +0.83 mV, and turning the NMOS latch's gate channel twist
   brought it to +0.27 mV.

reset coupled to bias
   reset extracted at 17.4 fF, 6.6 fF of it to bias, while the two nets'
   risers stood 0.22 um apart over the bias and level shift rows. The bias
   risers now stand 2.73 um from the axis, and reset carries 13.9 fF, 2.9 fF
   of it to bias.

sae beside the vdd riser
   sae's left riser, carried down to the ready gate, ran 0.4 um from the vdd
   riser at the edge, and sae extracted at 16.4 fF, 7.1 fF of it to
   vdd_sense. The sae risers now stand 1.35 um in from the edges, and sae
   carries 14.0 fF.

Offset of the drawing after the latches were lightened
   With the NMOS latch at 0.7u/1u, the PMOS latch at 4u/0.5u and the reset
   pair at 1u/0.5u, the drawing that had held +0.27 mV gave +1.475 mV of
   offset without mismatch at tt_1p20V_27C, over the 1 mV limit. The
   lighter devices changed the share of each track and pin in the balance
   of di and dib, and the twist choices made for the heavier latches no
   longer cancelled. The di and dib tracks were moved 0.84 um apart and
   the input pair's halves 0.3 um apart to cut their coupling, sn was put
   beside sae in the PMOS latch's gate channel, and the eight twist
   choices were searched again on the extracted core. di, dib and dib on
   the upper left track gave -0.025 mV, and +0.10 mV with the sense timer
   that fires sae from a starved fast tap.
