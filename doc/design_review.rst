Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it. A second reading added
the cases R1 to R4. Each finding below was fixed in the plan or in the
circuits. The last column names the test or run that covers it and says
whether that test exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - In the parallel connection the high-side input device stays on after
       the decision, so the PMOS latch, the high node, that device and the
       tail conduct while sae is high. Held until clk falls this costs 0.6 to
       2 pJ a read, over the 1.0 pJ limit.
     - blocking
     - sae is a pulse that ends a fixed delay after saeb falls. The PMOS latch
       holds the high node near vdd. The energy budget includes the current.
     - The read bench prints energy_fast_pj and energy_robust_pj (exists).
       With the circuits of commit f0faa8c the read at a 25 ns clock
       (read_slow, ``make read_slow``, outside CI) gave 0.993 pJ fast and
       0.991 pJ robust at tt, 1.3 % above the 12.5 ns read.
   * - DR2
     - dout holds the last read, so a checkerboard that reads each address
       fast and then robust expects the held value in 19 of 32 reads. A
       robust path that never fires still passes.
     - blocking
     - Every read expects the complement of the value that dout holds, and
       a read without a dout change counts as an error.
     - The checkerboard bench orders its reads so (exists, and a unit test
       checks the alternation). The planted fault that ties the robust tap
       to the fast tap is caught by the robust_extra_split row in CI. With
       the robust tap open, the checkerboard at tt counted all 32 robust
       reads as errors (runs/robust-tap-open-checkerboard.md).
   * - DR3
     - A row with samples and no corners runs at the typical corner alone.
     - blocking
     - The lock lists all five corners on every mismatch row.
     - The signoff run lists five corners for each offset row (exists).
   * - DR4
     - The model bench drew its own mismatch, so two independent 50-sample
       sigmas were compared.
     - major
     - The model bench reuses the offset bench's netlist and seed.
     - Both benches print draw_mv, the drawn threshold of the first input
       device, and ``model.agreement`` requires it equal in every pair of
       the 250 samples and prints the agreement at each corner (exists).
   * - DR5
     - The kit draws 2 nm of length and 4 nm of width on every device. At
       L = 0.13 um that alone gives 2.6 to 4.4 mV of offset.
     - major
     - Matched pairs at L of at least 0.5 um, the input pair at least 0.6 um.
     - The sense amplifier's sizes keep the rule. The model bench prints each
       group's share, and row offset_share_input holds the input pair's to
       3.5 mV (exists, missed at 4.24 to 4.36 mV and listed in
       signoff/pending).
   * - DR6
     - A 0.15 ns sae-to-saeb skew gives a first-stage gain of about 12 at ss,
       so the second-stage offset reaches the input at about 1.3 mV.
     - major
     - A skew of at least 0.3 ns at ss and five first-stage time constants
       at sf.
     - offset_second at all five corners (exists). The sense_amp_block bench
       prints the first-stage gain.
   * - DR7
     - Inputs that change after the falling edge re-fired sae and corrupted
       dout. Precharge turned on before the wordline was off.
     - major
     - sae is gated by sense_go. The end of an access releases the write
       driver and the column select, then the wordline, then precharge.
     - The benches move inputs at the edges of their legal window (exists).
       control_block prints the end order at every corner (exists). The hold
       bench on the slice prints setup_ns, hold_ns and end_order_ok at
       ss_1p08V_105C and ff_1p32V_m40C (exists, make hold, outside CI).
   * - DR8
     - An offset sample needs about 11 transients, so 800 mismatch runs made
       CI 40 to 46 minutes on 8 cores.
     - major
     - A bracket aimed by the first-stage differential, closed on the
       decision.
     - The CPU time of one sample is printed by the offset benches and
       recorded in the README.
   * - DR9
     - A logic-rule cell gives 20 to 45 uA at the slow corners, so sae at
       0.9 ns gave 150 to 200 mV of split in the fast setting.
     - minor
     - Taps placed from the measured cell current at the corner with the
       smallest split.
     - The read bench prints split_fast_mv and split_robust_mv at every
       corner (exists).
   * - DR10
     - The dynamic energy alone came to about 0.8 pJ against a 0.5 pJ target.
     - minor
     - Target 0.7 pJ with shares. The robust chain is idle in the fast
       setting. wlen was first gated at the predecoders, and now gates the
       wordline drivers, so that a read of the same row moves no predecode
       line (RV5).
     - The read bench at tt prints each block's share, with the sense
       amplifier on a supply of its own (exists).
   * - R1
     - The offset search ended by interpolating the first-stage differential.
       In offset_second that differential is zero near 0 mV whatever the
       second stage does, so the row could not fail.
     - major
     - The first-stage differential only chooses the next trial input. The
       bracket is closed on the amplifier's own decision, to 0.05 mV. The
       decision is the sign of the second-stage differential at the end of
       the sense pulse, and a trial whose winning node reached the rail
       without setting dout counts as undecided.
     - A unit test finds a -0.8 mV second-stage offset behind a first stage
       that balances at zero (exists).
   * - R2
     - The read latch in control cleared when clk fell, so wlen pulsed high
       between the latch clearing and the delayed end of wlen. After a long
       high phase the floating bitline had leaked low, and the pulse wrote
       the cell.
     - major
     - The latch is cleared only while pre_n is low, after the delayed
       wordline end.
     - control_block runs a read with a 2 us high phase and prints
       wlen_reopen at every corner, held at 0 by a row of the project's
       configuration (exists).
   * - R3
     - The model row summed each sample's real draws, so it could not catch
       a wrong sigma formula.
     - major
     - The model computes sigma from the group sigmas and the first-stage
       gain of block benches, and scales it per sample by a unit score
       formed from that sample's draws.
     - The model bench prints sigma times the score, and a test of the
       model shows that an equation with one device of the input pair where
       it needs both moves the printed figure by 0.71 (exists).
   * - R4
     - The offset rows take the sigma alone, so a systematic shift of the
       drawn core (for example from unequal di and dib wiring) is lost, and
       the failure probability ignores it.
     - major
     - The mean offset is recorded at every corner and held to a design
       limit. The model is to include it with its sign for each data value.
     - A row of the project's configuration holds the mean offset of the
       offset bench (exists, on the extracted core). The read-failure
       probability takes the mean with its sign for each data value, with a
       test on the sign (exists).
   * - R5
     - The data lines sit near vdd, so the plan's NMOS input pair has about
       0.75 V of overdrive. When sae rises both first-stage nodes fall
       together to 0.4 to 0.5 V within 200 ps, the input devices enter deep
       triode and load the latch with about 1 mS, and with latch pairs at
       L = 0.5 um the first stage did not regenerate within the pulse. Found
       on the schematic, after the review.
     - blocking
     - Not fixed. A stiff tail, a weak long input pair and a weak latch make
       the slice read at every corner, but the first-stage gain at saeb is
       about 2. A source-follower level shift reached 5.3 mV, but held its
       last decision, cost 0.7 pJ and pulled the data lines down, so it was
       not kept.
     - offset and offset_second at every corner (exist, listed as missed).
       The attempts are recorded in runs/.
   * - R6
     - With the first stage slow to regenerate, a skew of 0.3 ns leaves the
       decision to the second stage.
     - major
     - The skew is two starved timer stages (0.46 ns at tt, 0.78 ns at ss)
       and the pulse two more. Fast access at ss stays under the 3.0 ns
       limit.
     - The read bench prints access_fast_ns at ss (exists).

Review of the first cut
-----------------------

The first cut was then reviewed by reading its netlists and running its
benches one corner at a time, and the revised plan was read again against the
first cut's netlists. The cases RV1 to RV13 came from these two readings. The
fixes below are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - With the data lines at vdd minus 50 mV both first-stage nodes fall to
       about 0.4 V together and the input pair enters deep triode. The
       first-stage gain at saeb for 1 mV is 0.9 to 5.4 over the corners, so
       the second stage decides and its mismatch reaches the input.
     - blocking
     - Not fixed. A tail limited by its own size and a tail biased by a
       circuit switched with sense_go were tried, and both left the gain
       under 3.1, because the latch pair shares the tail with an input pair
       whose gates are at the data lines. A reset follower level shift
       raised the gain to 14 to 22 but pulled the data lines down and widened
       the offset. Switched follower level shifts reached a gain of 34 to 83
       at every corner, or an offset sigma of 5 to 6 mV at tt and fs over
       eight samples, but not both in one design, and cost 0.45 to 0.53 pJ a
       decision, so none was kept in this release.
     - The rows first_stage_gain (sense_amp_block, at least 30 at every
       corner), offset_sigma and offset_second_stage (exist, listed as
       missed). The attempts are recorded in
       runs/sense-amplifier-offset-attempts.md.
   * - RV2
     - At sf_1p08V_m40C the 10 mV decisions reached dout only in the
       following cycle.
     - major
     - Not fixed, for the same reason as RV1.
     - The row sense_decisions counts the +10, -10, +1 and -1 mV decisions
       of sense_amp_block that miss dout within their own cycle, at every
       corner (exists).
   * - RV3
     - The offset search closes on the centre of the band in which the
       decision does not resolve, so an amplifier that does not resolve over
       several millivolts still prints an offset.
     - major
     - The width of that band is a figure of every sample.
     - The offset bench prints window_mv, and the row offset_window holds it
       to 0.5 mV in every sample at every corner (exists, listed as missed).
   * - RV4
     - The sae edge pulled the data lines down by 255 to 280 mV, and through
       the column mux the selected bitlines too. At the fall of sae the high
       bitline reached 160 mV above vdd at ss.
     - major
     - The column select is released when saeb falls, so the fall of sae
       kicks only the data lines. The precharge devices were cut to 0.4u and
       0.22u and pre_n rises more slowly, because their channel charge lifted
       the floating bitlines by 73 mV at the start of the access.
     - The read bench prints bitline_over_vdd_mv, and the row
       bitline_over_vdd holds it to 50 mV at every corner (exists).
   * - RV5
     - At ss the selected wordline fell 1.0 ns after sae and the selected
       bitline swung to 0.21 V.
     - major
     - wlen gates the wordline drivers, the predecoders are static, and a
       device on sae pulls wlen down ahead of the read latch. The wordline is
       below 0.35 V 0.27 ns after sae at ss.
     - The read bench prints wordline_off_ns at every corner (exists, not a
       row).
   * - RV6
     - The split at sae was 197 to 281 mV fast and 325 to 455 mV robust,
       against targets of 75 and 150 mV.
     - major
     - Not retimed. The fast tap fires four gates after sense_go, two gates
       after the wordline, and at tt the split already grows by 100 mV in the
       first 0.1 ns after the wordline, so one gate less would leave about
       40 mV at ss, under the 50 mV limit. The time that the plan gave to the
       skew was found elsewhere: fast access at ss is 2.1 ns against 3.0 ns.
     - The read bench prints the splits at every corner, held by the rows
       split_fast, split_robust and robust_extra_split (exist).
   * - RV7
     - Energy per read at tt was 1.21 pJ, and the bench did not say which
       block spent it.
     - major
     - The read bench gives each block its own supply, and the sense
       amplifier has a supply pin of its own on the core. The timer's
       inverter chains were replaced by starved stages (0.50 to 0.25 pJ),
       and the wordline is stopped sooner.
     - The read bench prints energy_fast_BLOCK_pj and energy_robust_BLOCK_pj
       for control, decoder, array, timer, core and sense, and the bench
       read_slow repeats the read at a 25 ns clock (make read_slow, outside
       CI).
   * - RV8
     - An offset sample took 29.5 s of CPU at the median, and CI took 35 to
       38 minutes on 8 cores.
     - minor
     - The timer's starved stages cut the fixture's device count, each trial
       stops 0.3 ns after the sense pulse, and the search runs at a relative
       tolerance of 1e-3. The first cut's undecided band still costs trials.
     - The offset benches print cpu_s for every sample, and the README
       records the CPU time of the whole run.
   * - RV9
     - Releasing the column select at sae would leave the data lines floating
       while the input pair inverts, and benches with driven inputs would not
       see it.
     - blocking
     - The select is released when saeb falls. The offset fixture and
       sense_amp_block share one input network (benches/input_network.inc)
       with the core, control and the timer: the split is set on the selected
       bitlines and data lines by switches that open at the clock edge, so it
       is held on the line capacitance at sae with nothing driving it, and
       control releases the select at saeb.
     - offset, offset_second and sense_amp_block (exist).
   * - RV10
     - The write driver's hold pair had no enable and latched the kicked
       data lines on reads, adding its own mismatch at the input.
     - major
     - A series PMOS on the complement of wen opens the hold pair on reads.
       The precharge, mux and write driver carry the mismatch group
       mm_periphery.
     - offset_sigma at every corner (exists, listed as missed).
   * - RV11
     - Capacitance on di and dib does not raise the first-stage gain, whose
       exponent holds no capacitance.
     - major
     - No capacitance was added. The tail attempts showed that the exponent
       itself stays small in the parallel connection with the data lines
       near vdd, because the latch's share of the tail current falls as di
       falls below the data line.
     - runs/sense-amplifier-offset-attempts.md, attempts 4 and 5.
   * - RV12
     - Interpolating the first-stage differential to zero would find the
       first stage's balance point and not the flip.
     - blocking
     - The search closes on the decision itself. The differential that aims
       the next trial is now the second stage's, early in its regeneration,
       and it only aims.
     - The unit test that finds a second-stage offset behind a first stage
       balanced at zero (exists).
   * - RV13
     - The second stage's own offset at di and dib is 12 to 14 mV, mostly
       from its 1u by 0.25u reset pair.
     - major
     - Not applied to the first cut's amplifier, whose first stage does not
       regenerate, so the gain that would divide it is about 1. The switched
       follower attempt used a reset pair of 2u by 0.5u and reached an
       offset_second sigma of 0.92 mV at tt over eight samples.
     - offset_second at every corner (exists, listed as missed).

Review of the revised circuits
------------------------------

The revised control, decoder, timer, write driver, precharge and benches of
this release were then read by one reviewer who had no part in them, with the
specification and the plan, and five single runs were made to show the cases.
The sense amplifier's own failure to regenerate was known and left out.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RS1
     - control_block drove sae from a stand-in that stayed high until clk
       fell, so the read stop and column release latches never had to hold.
       With the feedback of both latches tied to vdd, control_block and the
       read still met every row, while in the read the selected wordline
       rose again 0.54 ns after sae fell and discharged a bitline to 0 V.
     - major
     - control_block runs the real sense timer, whose pulse ends about a
       nanosecond into the high phase, in both the 6.25 ns and the 2 us high
       phases. col_en_reopen has a row.
     - The rows wordline_reopen and column_reopen at every corner, and the
       planted fault read_stop_latch_open, which the wordline_reopen row
       catches (exist).
   * - RS2
     - At ff_1p32V_m40C pre_n fell 232 ps after wlen at the end of a write,
       against the 350 ps that control_block requires, because the
       precharge's pre_n load is now lighter.
     - blocking
     - The long device of the second end-of-access delay in control was
       lengthened from 4.5 um to 7 um, which gives 442 ps at ff.
     - The row control_end_order at every corner (exists).
   * - RS3
     - The rows first_stage_gain, sense_decisions and offset_window are
       missed and were not yet listed in signoff/pending, so signoff would
       end in FAIL.
     - blocking
     - Listed with their figures and the record of attempts.
     - signoff run ends in SIGNOFF OPEN (runs/signoff-extracted.md).
   * - RS4
     - The offset search runs at a relative tolerance of 1e-3. Against 1e-4
       four samples at tt moved by 0.15 to 0.6 mV, three to twelve times the
       0.05 mV to which the search closes.
     - major
     - Not fixed. At 1e-4 the mismatch runs would exceed the CI budget with
       the first cut's wide undecided band. A last bracket closed at 1e-4
       costs few trials once the band is narrow, and waits for that
       amplifier. The comparison is stated beside the option.
     - Listed as offset_precision in signoff/pending.
   * - RS5
     - sense_amp_block applied about 3 % less of each new split than set,
       because the data lines settle through the fixture's switches in the
       time between the change and the clock edge.
     - minor
     - The split is changed just after the falling clock edge, which left
       the 1 mV cycles within 0.2 mV of their value at ss. The gain divides
       by the split measured at sae, so it is not affected.
     - sense_amp_block prints the split at sae of every cycle in its log.
   * - RS6
     - sense_amp_block does not print the second stage's own offset at di and
       dib that the plan's bench table gives it and the model needs.
     - minor
     - The sensitivity bench prints the second stage's sigma at di and dib,
       and the model bench prints it as second_at_first_stage_mv at every
       corner.
     - Printed by the sensitivity and model benches (exists).

Review of the capacitive input
------------------------------

The sense amplifier's input was changed from the plan's direct connection to
a capacitive level shift (attempt 11 of the record of attempts). One reviewer
who had no part in the design read it against the specification and the plan
and ran the schematic benches one corner at a time, with the estimated wire
loads of the core already removed. The fixes are in this release and were
measured on the extracted core where the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RA1
     - In the checkerboard at ss_1p08V_105C a write drives the gate of the
       pulled data line to -0.35 V, and at the release of the next read the
       gates still differed by 9.7 mV while the data lines differed by
       0.04 mV. The residue opposes the value just written.
     - major
     - A PMOS and an NMOS of 8u each short the gates while pre_n is low.
       With 2u devices 3 mV was left. Equal widths cancel their channel
       charge on the floating data lines.
     - The row gate_residue, half the spread of the gate difference as
       pre_n rises over the 96 cycles of the checkerboard, at every corner
       (exists).
   * - RA2
     - The bias feed ran all the time, so the read energy at tt grew with the
       clock period, to 1.023 pJ robust at a 50 ns clock.
     - major
     - The feed and the diode run only while pre_n is low, and the bias
       capacitor holds the level through the access.
     - read_slow prints the energy at 25 ns (outside CI).
   * - RA3
     - At the crossing ff_1p08V_105C the bias sits at 0.539 V, the gain was
       31.35 and offset_second 1.066 mV over eight samples.
     - major
     - Not fixed. The crossing is run outside CI.
     - Listed under crossings in signoff/pending.
   * - RA4
     - bitline_over_vdd reached 54.4 mV at ff_1p32V_m40C on an unselected
       column while its half-selected cell pulls the other bitline down.
     - major
     - Not fixed. On the extracted core the bitlines rise at the start of
       the access as pre_n turns the clamps and equalizers off. Balancing the
       gate equalizer brought tt under 50 mV, but ss, ff and sf stay over.
     - The row bitline_over_vdd at every corner (exists, listed as missed).
   * - RA5
     - The first-stage gain has little margin over 30 at ff_1p32V_m40C and at
       the crossing ff_1p08V_105C.
     - major
     - Not fixed. On the extracted core the gain is 20 to 35, under 30 at
       four corners (attempts 12 and 13).
     - The row first_stage_gain at every corner (exists, listed as missed).
   * - RA6
     - The high first-stage node stays 0.64 to 0.81 V below vdd at saeb, so
       both sides conduct through the pulse and a decision costs 256 to
       410 fJ against the plan's 150 fJ.
     - major
     - Not fixed. A first-stage stop on the second stage's decision opened
       too late to save energy (attempt 12).
     - sense_amp_block prints high_node_drop_mv and energy_fj (exists).
   * - RA7
     - The read takes 0.932 and 0.955 pJ at tt on the schematic against the
       plan's 0.70 pJ, with control at twice and the timer at 1.3 times
       their budgets.
     - major
     - Control and the timer were cut by 0.04 pJ without moving their
       timing. On the extracted core the read takes 1.07 and 1.04 pJ.
     - The rows energy_fast and energy_robust (exist, listed as missed).
   * - RA8
     - The split at sae is 274 to 405 mV fast and 390 to 597 mV robust
       against targets of 75 and 150 mV.
     - major
     - Not fixed. The fast tap is sense_go through the two gates of the tap
       select and the sae driver, the shortest path the chain has. The
       robust tap adds two stages, and the row robust_extra_split holds its
       margin at 50 mV.
     - The rows split_fast, split_robust and robust_extra_split (exist).
   * - RA9
     - The bias had no start-up row, and overshoots to about 0.8 V after
       power-up before it settles.
     - minor
     - A bench ramps the supply from 0 in 100 ns with the slice idle.
     - The row bias_startup at every corner, at most 1 us to settle within
       10 mV (exists).
   * - RA10
     - The offset benches start each trial from the reset state, and
       sense_amp_block alternates the sign of its decisions, so neither sees
       what the last access leaves on the gates.
     - minor
     - The gate residue is measured directly in the checkerboard, which
       writes and reads in both settings.
     - The row gate_residue (exists).
   * - RA11
     - The README and the record of attempts still described the first
       cut's amplifier, the bench switches and the bias levels wrongly, and
       no review of the capacitive input was recorded.
     - minor
     - Corrected in this release, and this table added.
     - This document.

Review of the drawn core
------------------------

The release with the capacitive input, the core drawn and extracted, the
model and the datasheet was reviewed by a clean-clone run of ``.ci/run``,
by the waveforms of sense_amp_block and the sensitivity bench at
ff_1p32V_m40C, by a read at tt_1p20V_27C with control's pull-ups on meters,
and by reading the netlists, the layout script and the documents. The
findings below were fixed in this release, or stand in ``signoff/pending``
where the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV14
     - The skew stages were starved by devices with their gates on vdd, so
       the skew was 0.55 ns at ff_1p32V_m40C and 1.4 ns at ss_1p08V_105C,
       while the first stage, biased from a level that does not move with
       the supply, is no faster at 1.32 V. The gain at saeb was 19.6 to
       35.2 over the corners.
     - blocking
     - The second stage is started by the first. A detector on di and dib
       opens a PMOS beside the saeb tail once one of them has fallen below
       about half the supply while the other has not, and saeb, still made
       by stages starved from vdd, is the latest start for inputs that
       leave the first stage unresolved. A replica-starved skew was built
       and simulated first and not kept, because a skew that tracks the
       first stage left no access margin (``runs/sense-timer-attempts.md``).
       The NMOS latch, PMOS latch and reset pair were lightened on di and
       dib, and the skew stages are 2.4 um long. sense_amp_block gave a gain
       of at least 50.9 at every corner and crossing on the drawn core of
       commit 14ebac5, with every decision in its cycle.
     - The row first_stage_gain at every corner, and the planted fault
       saeb_early_tap (exist).
   * - RV15
     - The NMOS load latch dominated the offset at the 1.32 V corners, and
       only about 0.76 of the split reached the gates. The offset sigma was
       7.64 mV at ff_1p32V_m40C and 7.16 mV at fs_1p32V_105C.
     - blocking
     - The input pair is 7u by 0.6u in halves of 3.5u, the NMOS gate
       equalizers and clamps were removed from the gates, and the load
       latch was resized with the sensitivity bench's weights
       (``runs/sense-amplifier-offset-attempts.md``, attempts 14 to 19).
       The drawn gates carry about 14 fF of wire against the 8 fF budget,
       and the model's input share stays 0.06 to 0.15 mV over its 3.5 mV
       limit, which ``signoff/pending`` lists.
     - The rows offset_sigma and offset_share_input at every corner, and
       the model bench's group shares (exist).
   * - RV16
     - Control took 0.374 pJ of the 1.08 pJ read, nearly all capacitive:
       wlen drove all sixteen wordline drivers, pre_n 16 um of the
       amplifier's switch gates, and col_en its select gates.
     - major
     - The amplifier's reset switches hang on a local release buffer, the
       wordline drivers' wlen inputs and control's pull-ups are narrowed,
       and the timer's tap selects were folded into the gate that makes
       sae. Control, the timer and the drawn cells were then sized to
       their loads. Gating wlen at the predecoders was built three times
       and saved less than sizing the decoder to its loads
       (``runs/read-energy-attempts.md``). The worst read at tt_1p20V_27C,
       one that changes the row, takes 0.980 pJ fast and 0.978 pJ robust
       on the drawn core with the circuits of commit f0faa8c, under the
       limit but above the 0.95 pJ design target.
     - The rows energy_fast and energy_robust at tt, the read bench's
       energy by block, and read_slow outside CI (exist).
   * - RV17
     - The core was 27.2 um wide against the 12.6 um of its four columns,
       so slices could not abut.
     - major
     - The core is 12.60 um wide, its coupling capacitors split into halves
       in common centroid on the axis, the shared lines crossing from edge
       to edge on one track each.
     - DRC and LVS of core_pair, two abutted cores, in
       ``signoff/core.toml`` (exists).
   * - RV18
     - Clock to valid data in the fast setting was 2.979 ns at
       ss_1p08V_105C against 3.0 ns, while the fast split at sae was
       100.8 mV at its worst corner against a 75 mV target.
     - major
     - The early start of RV14 takes the read's second stage off the skew,
       and the fast tap is a starved stage placed for the 75 mV target at
       sf_1p08V_m40C, the robust tap a gated stage after it. On the drawn
       core of commit 14ebac5 the splits at sf_1p08V_m40C are 76.6 and
       151.6 mV, and clock to valid data at ss_1p08V_105C is 2.766 ns fast
       and 3.070 ns robust.
     - The rows access_fast, access_robust, split_fast, split_robust and
       robust_extra_split (exist).
   * - RV19
     - The release of pre_n left about -1 mV between the input gates, so
       1 mV decisions missed at sf_1p08V_m40C.
     - major
     - The gates are switched by PMOS alone, the gate equalizer is two
       mirrored halves on a buffered signal, and two small capacitors from
       the release buffer's output take back the charge that the switches
       release onto the gates. The checkerboard's gate residue at
       ss_1p08V_105C, 0.689 mV against 0.5 mV after the read energy cuts,
       stands in ``signoff/pending``.
     - The rows sense_decisions and offset_mean at every corner, and
       offset_systematic of ``signoff/core.toml`` (exist).
   * - RV20
     - At ss_1p08V_105C the inverted column address inside the mux fell
       after col_en rose, so a write with zero setup also selected the
       previous column.
     - major
     - col_en rises two gates after the access starts, and the mux's
       address inverters were doubled. The hold bench on commit 14ebac5
       ran without error from a setup of 0 ns at both corners.
     - The hold bench at ss_1p08V_105C and ff_1p32V_m40C, outside CI
       (``runs/setup-and-hold.md``).
   * - RV21
     - Documents disagreed with the run: the di and dib balance in the
       failures note, the energy in DR1, the run time of ``make main``,
       the layout picture without scale or run, the datasheet's pin table
       without vdd_sense, the noise table without its run.
     - minor
     - Corrected from the final run, each figure naming its run.
     - This document, the README and the datasheet.
   * - RV22
     - At the crossings the extracted core missed rows that the five
       corners met: the gate residue, two decisions and the highest
       bitline at ss_1p08V_m40C, and the gain and one decision at
       ff_1p08V_105C.
     - major
     - The release of the gates and the early start were sized with the
       crossings among the corners.
     - ``make crossings`` on the extracted core, outside CI
       (``runs/crossings.md``).
   * - RV23
     - The read bench never changed the row, and reads that do took up to
       1.117 pJ at tt_1p20V_27C.
     - major
     - Rows 15 and 0 swapped in both settings, the decoder sized to its
       loads.
     - energy_fast and energy_robust (exist).
