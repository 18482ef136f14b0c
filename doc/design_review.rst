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
       The read bench at a 25 ns clock is not built yet.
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
     - Not built yet (model bench pending).
   * - DR5
     - The kit draws 2 nm of length and 4 nm of width on every device. At
       L = 0.13 um that alone gives 2.6 to 4.4 mV of offset.
     - major
     - Matched pairs at L of at least 0.5 um, the input pair at least 0.6 um.
     - The sense amplifier's sizes keep the rule. The model bench that prints
       each group's share is not built yet.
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
     - Target 0.7 pJ with shares. wlen is gated at the predecoders and the
       robust chain is idle in the fast setting.
     - The read bench at tt (exists). The sense amplifier on a supply of its
       own is not built yet.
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
     - Not built yet (model pending).
   * - R4
     - The offset rows take the sigma alone, so a systematic shift of the
       drawn core (for example from unequal di and dib wiring) is lost, and
       the failure probability ignores it.
     - major
     - The mean offset is recorded at every corner and held to a design
       limit. The model is to include it with its sign for each data value.
     - A row of the project's configuration holds the mean offset of the
       offset bench (exists, on the schematic). The model part is not built
       yet.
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
     - The skew is twelve timer stages (0.65 ns at tt, 1.04 ns at ss) and
       the pulse is eight stages longer. Fast access at ss stays under the
       3.0 ns limit.
     - The read bench prints access_fast_ns at ss (exists).
