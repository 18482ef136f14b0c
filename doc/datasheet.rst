howlatch datasheet
==================

howlatch is the read and write periphery of one four-column slice of a
packet-buffer SRAM in IHP SG13G2, built from sg13_lv devices for a 1.2 V
supply. One slice serves a 16 by 4 array of 6T cells with a 4-to-16 row
decoder, precharge and equalize, a 4:1 column mux, a write driver, one
double-tail latch-type sense amplifier and the timer that makes its two
clocks. One access reads or writes one bit. A pin selects a fast or a robust
sense timing. The slice's main figure is the sense amplifier's untrimmed
input-referred offset.

Each table says where its figures come from. *Extracted* figures were
simulated with the drawn core (precharge, column mux, write driver and sense
amplifier) as extracted from its layout, and the row decoder, array, control
and sense timer as schematics. *Schematic* figures come from schematics alone.
*Model* figures come from the Python model in ``model/``.

The text and the tables describe the design of commit 477778c. Its
``.ci/run`` on a clean clone drew and extracted the core, ran the model's
block benches and both sign-off configurations, and ended the slice's in
SIGNOFF OPEN with every failure on the pending list. Unless a table names
another run, its figures come from that run, recorded in
``runs/signoff-extracted.md``. Other figures name the record in ``runs/``
that gave them.

Block diagram
-------------

::

                 row[3:0]                       col[1:0]   din   we   en   robust
                    |                               |        |     |    |     |
   clk --+--> control --wlen--> row_decoder --wl[15:0]--> array 16 x 4 (6T)    |
         |      |  |  |                                  bl[3:0] blb[3:0]       |
         |      |  |  +--pre_n---------------------+        |                   |
         |      |  +-----col_en, wen-------------+ |   +----+----- core --------+---+
         |      +--sense_go--> sense_timer       | +-> | core_columns:              |
         |      <--sae, saeb-- |  sae            +---> |  precharge x5              |
         |      robust ------->|  saeb ---------------> |  column_mux (4:1 TG)       |
         |                                             |  write_driver              |
         |                                             | sense_amp + output latch --+--> dout
         +---------------------------------------------+----------------------------+

The sense amplifier couples each data line to its input gate through a MIM
capacitor of 218 fF, drawn as two halves in common centroid. The gates are
reset to a diode bias and shorted together while pre_n is low, and float
during the access, so the input pair works in saturation near 0.6 V while the
split forms. The NMOS pair of the first stage's load latch shares the tail
with the input pair. The second stage starts as soon as a detector on di and
dib sees one of them fall well below the other, and at the latest when saeb
falls. An output latch holds dout.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - An access runs while clk is high, and precharge while it is low.
   * - en
     - input
     - Access enable. With en low the cycle is idle and the bitlines stay
       precharged.
   * - we
     - input
     - 1 writes din, 0 reads.
   * - row0 to row3
     - input
     - Row address.
   * - col0, col1
     - input
     - Column address.
   * - din
     - input
     - Write data.
   * - robust
     - input
     - Sense timing, 0 fast and 1 robust.
   * - dout
     - output
     - Read data, held through precharge, idle and write cycles. The
       clock-to-data figures hold into one sg13g2_dfrbp_1 D input with no
       added wire, and a longer dout wire adds to the access time.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

The subcircuit ``howlatch_supplies`` in ``cells/howlatch.spice`` is the same
slice with a supply pin for each block in place of vdd. ``howlatch`` is that
variant with all six tied to vdd. Only the benches read and read_slow use
the variant, to take each block's share of the read energy.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin of howlatch_supplies
     - Supplies
   * - vdd_control
     - control
   * - vdd_decoder
     - row decoder and wordline drivers
   * - vdd_array
     - the 16 by 4 array
   * - vdd_timer
     - sense timer
   * - vdd_core
     - precharge, column mux and write driver (core_columns)
   * - vdd_sense
     - sense amplifier and output latch, the pin vdd_sense of core
   * - vss
     - ground of every block

The inputs are not registered. Each must be stable from the setup time
before the rising edge of clk until the hold time after its falling edge.

Operation
---------

Read
~~~~

While clk is low, the bitlines and data lines are held at vdd, and the sense
amplifier's input gates are clamped to the bias. On an enabled read, control
raises pre_n and the wordline enable when clk rises, and the column select
two gates later, once the column address has settled inside the mux. The
clamps open one gate delay after pre_n, ahead of the wordline, so the split
that the cell draws reaches the floating gates. The timer's fast tap is a
stage on sense_go that discharges through a long NMOS, placed for the
plan's 75 mV of split at sf_1p08V_m40C, and the robust tap a second such stage
after it. sae starts the first stage and turns the wordline off. As soon as
one of di and dib has fallen below about half the supply while the other
has not, the amplifier opens its second stage itself, and the output latch
sets dout. saeb falls two starved stages after sae. It is the latest start
of the second stage, for inputs near the offset whose first stage is still
resolving, and it releases the column select. The pulse then ends, saeb
first and sae after it.

Write
~~~~~

On a write the timer stays idle. The write driver pulls dl or dlb low through
the selected column, and its cross-coupled pair holds the other line high.
When clk falls, control releases the write driver and the column select,
then the wordline, and starts the precharge once the wordline is off.

Idle and power-up
~~~~~~~~~~~~~~~~~

With en low no wordline rises and the timer stays idle. The only state at
power-up is the array, the output latch and a latch in control. The
amplifier's input bias settled within 613 ns of the start of a
100 ns supply ramp at the slowest corner, ss_1p08V_105C, in the signoff run
of commit 477778c (extracted, bench bias_startup).

Timing
------

::

   clk       ____/-----------------------------------\_______
   pre_n     ____/-------------------------------------\_____
   wordline  ______/--------\____________________________
   sae       ____________/-----------------\_________________
   saeb      ------------------------\___/-------------------
   dout      xxxxxxxxxxxxxxxxxxxxxxxxxxx====== valid ===========
                 |  t_wl  |          |    |
                 0       t_sae     t_saeb t_dout

.. list-table:: Events of a fast read after the rise of clk (extracted, read bench with the circuits of commit f0faa8c)
   :header-rows: 1

   * - Event
     - tt_1p20V_27C
     - ss_1p08V_105C
   * - clk rises
     - 0
     - 0
   * - Selected wordline at vdd/2
     - 0.27 ns
     - 0.43 ns
   * - sae rises
     - 0.56 ns
     - 0.92 ns
   * - Selected wordline below 0.35 V
     - 0.75 ns
     - 1.23 ns
   * - saeb falls
     - 1.63 ns
     - 2.73 ns
   * - dout at vdd/2
     - 1.69 ns
     - 2.76 ns
   * - sae falls
     - 2.14 ns
     - 3.57 ns

The figures are those of the slowest of the four fast reads of the read
bench at each corner, from ``signoff sim signoff/howlatch.toml read`` with
the circuits of commit f0faa8c and the drawn core. dout drives one
sg13g2_dfrbp_1 D input with no added wire, and a longer dout wire adds to
the access time. The detector starts the second stage shortly before saeb
falls in these reads. The column select is released 0.15 ns after saeb
falls at tt_1p20V_27C and 0.25 ns after it at ss_1p08V_105C (control_block).

The benches clock the slice at 12.5 ns with a 50 % duty cycle. control_block
also holds clk high for 2 us, in which neither the wordline nor the column
select may rise again.

Setup and hold
~~~~~~~~~~~~~~

The hold bench (``howlatch/hold.py``) runs one sequence of eight writes and eight reads on the whole slice, with four reads in each setting, once for each value of a fixed setup list and a fixed hold list. In a setup run all inputs move the given time before the rising clock edge, and in a hold run the given time after the falling edge. The sequence is chosen so that a change of any input at the wrong time shows as an error: row and column change at every boundary, each write flips its cell, every read expects the complement of the value that dout holds, and all 64 cells are compared with their expected state at the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - errors_setup_V, errors_hold_V
     - Read errors plus the cells whose final state is wrong, in the run at V ns (m marks a negative value)
   * - setup_ns, hold_ns
     - The smallest value in the list from which every larger value ran without error
   * - end_order_ok
     - 1 when, in every cycle of each clean run, the selected wordline is below 0.35 V before pre_n falls through vdd/2, and in a write wen and col_en fall before the wordline

The times below were taken with the circuits of commit f0faa8c and the
extracted drawn core (``runs/setup-and-hold.md``). A setup or hold of 0 ns
means that the inputs may move at the clock edge itself, ahead of each
input's kit buffer.

.. list-table:: Setup and hold (extracted, circuits of commit f0faa8c)
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
   * - ss_1p08V_105C
     - 0 ns
     - 0.2 ns
   * - ff_1p32V_m40C
     - 0 ns
     - 0.1 ns

At ss_1p08V_105C the bench ran without error from a setup of -0.2 ns, and
the datasheet gives 0 ns. The column select rises two gates after the
access starts, once the mux's inverted address has settled. The slice
benches move every input 1.0 ns from the edges.

Sense amplifier by corner
-------------------------

``make model`` in the signoff run of commit 477778c ran sense_amp_block,
the sensitivity bench and the noise bench at the five corners. The first two
simulate the extracted core and the noise bench the schematic of the sense
amplifier. The first-stage gain is measured at saeb for 1 mV on the data
lines, through the slice's input network, and is at least 30 at every
corner. sense_amp_block also reads four decisions of +10, -10, +1 and
-1 mV, and none missed dout within its cycle at any corner. The group sigmas
are the root sums of the devices' weights, referred to the data lines, as
described under Offset model.

.. list-table:: Sense amplifier by corner (extracted, signoff run of commit 477778c)
   :header-rows: 1

   * - Corner
     - Gain at saeb
     - sae to dout, slowest decision (ps)
     - Input pair and level shift (mV)
     - Load latch (mV)
     - Second stage at di and dib (mV)
     - Periphery (mV)
     - Fixture's offset without mismatch (mV)
   * - tt_1p20V_27C
     - 85.3
     - 1614
     - 3.58
     - 1.34
     - 30.7
     - 0.030
     - -0.24
   * - ss_1p08V_105C
     - 152.5
     - 2626
     - 3.52
     - 1.26
     - 47.6
     - 0.030
     - -0.19
   * - ff_1p32V_m40C
     - 53.1
     - 1085
     - 3.58
     - 1.51
     - 19.8
     - 0.031
     - -0.51
   * - sf_1p08V_m40C
     - 178.9
     - 1896
     - 3.50
     - 1.09
     - 48.1
     - 0.029
     - 0.05
   * - fs_1p32V_105C
     - 68.4
     - 1566
     - 3.67
     - 1.66
     - 28.7
     - 0.030
     - -0.49

The input pair and its level shift take most of the variance at every
corner, and their group sigma lies above the 3.5 mV of the row
offset_share_input at every corner but sf_1p08V_m40C. The gain at saeb
divides the second stage's sigma to under 0.5 mV at the input.

.. list-table:: Input-referred noise at the data lines, estimate (schematic, signoff run of commit 477778c)
   :header-rows: 1

   * - Corner
     - Total (uV rms)
     - First stage (uV rms)
     - Gate reset (uV rms)
     - Window (ps)
     - Coupling ratio
   * - tt_1p20V_27C
     - 439
     - 388
     - 204
     - 1014
     - 0.910
   * - ss_1p08V_105C
     - 484
     - 432
     - 218
     - 1720
     - 0.916
   * - ff_1p32V_m40C
     - 376
     - 324
     - 191
     - 643
     - 0.903
   * - sf_1p08V_m40C
     - 362
     - 314
     - 180
     - 1097
     - 0.909
   * - fs_1p32V_105C
     - 515
     - 461
     - 229
     - 1045
     - 0.910

Electrical characteristics
--------------------------

vdd from 1.08 to 1.32 V, -40 to 105 C, at the five corners tt_1p20V_27C,
ss_1p08V_105C, ff_1p32V_m40C, sf_1p08V_m40C and fs_1p32V_105C. Where a row
holds at one corner only, that corner is named. Offset rows are taken over
50 mismatch samples at each corner.

.. list-table:: Electrical characteristics (signoff run of commit 477778c)
   :header-rows: 1
   :widths: 34 16 16 12 10 12

   * - Parameter
     - Worst
     - Range over corners
     - Limit
     - Source
     - Status
   * - Offset sigma, untrimmed
     - 4.27 mV at fs_1p32V_105C
     - 4.08 to 4.27 mV
     - at most 7 mV
     - extracted
     - met
   * - Offset sigma, second stage alone
     - 0.41 mV at fs_1p32V_105C
     - 0.24 to 0.41 mV
     - at most 1 mV
     - extracted
     - met
   * - Mean offset
     - 0.42 mV at sf_1p08V_m40C
     - -0.14 to 0.42 mV
     - within 3 mV
     - extracted
     - met
   * - Undecided band of the decision, every sample
     - 0.35 mV at tt_1p20V_27C
     - 0.09 to 0.35 mV
     - at most 0.5 mV
     - extracted
     - met
   * - Offset sigma from the model
     - 4.29 mV at fs_1p32V_105C
     - 4.06 to 4.29 mV
     - within 25 % of the extracted
     - model
     - met, 0.7 % apart
   * - Input pair's share of the offset sigma
     - 3.67 mV at fs_1p32V_105C
     - 3.50 to 3.67 mV
     - at most 3.5 mV
     - model
     - missed at four corners
   * - First-stage gain at saeb, 1 mV on the data lines
     - 53.1 at ff_1p32V_m40C
     - 53.1 to 178.9
     - at least 30
     - extracted
     - met
   * - Decisions of 10 and 1 mV of either sign missing their cycle
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Clock to valid data, fast setting, dout into one sg13g2_dfrbp_1 D input with no added wire
     - 2.763 ns at ss_1p08V_105C
     - 
     - at most 3.0 ns
     - extracted
     - met
   * - Clock to valid data, robust setting, the same load
     - 3.087 ns at ss_1p08V_105C
     - 
     - at most 6.0 ns
     - extracted
     - met
   * - Bitline split at sense enable, fast setting
     - 82.9 mV at sf_1p08V_m40C
     - 82.9 to 162.5 mV
     - at least 50 mV
     - extracted
     - met
   * - Bitline split at sense enable, robust setting
     - 157.4 mV at sf_1p08V_m40C
     - 157.4 to 268.9 mV
     - at least 100 mV
     - extracted
     - met
   * - Split that the robust setting adds
     - 74.5 mV at sf_1p08V_m40C
     - 74.5 to 106.4 mV
     - at least 50 mV
     - extracted
     - met
   * - Checkerboard and inverse, bit errors, each setting
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Robust read at 1.0 V, bit errors
     - 0
     - 0
     - 0 (stretch)
     - extracted
     - met
   * - Read energy, fast setting, 12.5 ns clock, worst read of the read bench
     - 0.980 pJ at tt_1p20V_27C
     - 
     - at most 1.0 pJ
     - extracted
     - met
   * - Read energy, robust setting, the same clock and reads
     - 0.978 pJ at tt_1p20V_27C
     - 
     - at most 1.0 pJ
     - extracted
     - met
   * - Highest bitline above vdd in a read
     - 28.0 mV at ff_1p32V_m40C
     - 22.5 to 28.0 mV
     - at most 50 mV
     - extracted
     - met
   * - Input gates' difference left from the last access
     - 0.668 mV at ss_1p08V_105C
     - 0.128 to 0.668 mV
     - at most 0.5 mV
     - extracted
     - missed at ss
   * - Input bias settled after a supply ramp
     - 613 ns at ss_1p08V_105C
     - 251 to 613 ns
     - at most 1000 ns
     - extracted
     - met
   * - Wordline or column select rising again in a read
     - 0
     - 0
     - 0
     - schematic
     - met
   * - Write driver and column select off, then wordline, then precharge
     - in order
     - in order
     - in order
     - schematic
     - met
   * - Layout rules LU.b and wide-line spaces
     - 0 violations
     - 
     - 0
     - drawn layout
     - met

The read energy holds the address decode, access and precharge of one read,
from its own input change to the next, on a 12.5 ns clock with 50 % duty. The
read bench's reads swap row 15 with row 0 and move the column. A slower clock
costs more a read, 1.3 % at 25 ns (read_slow at tt_1p20V_27C). A longer dout
wire than the one flip-flop input adds to the clock-to-data time.

Offset, mismatch and noise
--------------------------

The offset is the differential input on the data lines at which the decision
flips, searched on the decisions themselves with each transient started from
reset. The offset sigma is taken over 50 samples of the kit's mismatch at
each corner, with every device of the core, the sense timer and control
drawn. The model gives the same sigma from four group sigmas and the
first-stage gain:

::

   sigma^2 = sigma_input^2 + sigma_load^2 + (sigma_second / A_first)^2 + sigma_periphery^2

Each group sigma is the root sum of its devices' weights, found by altering
one of the kit's draws on one device at a time in the offset fixture, and the
model bench prints, for each sample, that sigma times a score of unit
variance made from the same sample's draws. The two benches draw the same
values on every device, so the comparison carries no sampling noise between
them.

.. list-table:: Offset at each corner (signoff run of commit 477778c)
   :header-rows: 1

   * - Corner
     - Sigma, extracted (mV)
     - Sigma, model (mV)
     - Mean, extracted (mV)
     - Input pair (mV, model)
     - Load latch (mV, model)
     - Second stage (mV, model)
     - Periphery (mV, model)
     - Second stage alone, extracted (mV)
     - Gain at saeb, extracted
   * - tt_1p20V_27C
     - 4.17
     - 4.19
     - 0.10
     - 3.58
     - 1.34
     - 0.36
     - 0.03
     - 0.34
     - 85.3
   * - ss_1p08V_105C
     - 4.08
     - 4.09
     - 0.21
     - 3.52
     - 1.26
     - 0.31
     - 0.03
     - 0.32
     - 152.5
   * - ff_1p32V_m40C
     - 4.22
     - 4.24
     - -0.14
     - 3.58
     - 1.51
     - 0.37
     - 0.03
     - 0.34
     - 53.1
   * - sf_1p08V_m40C
     - 4.09
     - 4.06
     - 0.42
     - 3.50
     - 1.09
     - 0.27
     - 0.03
     - 0.24
     - 178.9
   * - fs_1p32V_105C
     - 4.27
     - 4.29
     - -0.09
     - 3.67
     - 1.66
     - 0.42
     - 0.03
     - 0.41
     - 68.4

The input pair with its level shift takes most of the variance at every
corner, and the load latch the next part. The second stage's own sigma at di
and dib is 19.8 to 48.1 mV, which the first-stage gain divides to under
0.5 mV at the input. The model's column is the sigma of the 50 offsets that
the model bench printed for the same samples, and the shares are the terms
of its equation. Over all draws the equation gives 3.84, 3.75, 3.90, 3.67
and 4.05 mV at the five corners in the order of the table. The 50 fixed
samples lie 6 to 11 % above it, in the model as in the transistors.

.. image:: offset_histogram.png

.. image:: offset_corners.png

The noise of the sense amplifier is an estimate, because ngspice has no
periodic noise analysis. It is taken from .noise on the schematic of the
first stage at the balance point of its latch, with KLU off, weighted over
the time from sae to saeb, with the sampled reset noise of the two input
gates added. Its figures are given under Sense amplifier by corner. At 0.36
to 0.52 mV rms over the five corners, the noise is small against the input
pair's group sigma alone.

Offset model
~~~~~~~~~~~~

The model in ``model/`` gives the offset sigma of the sense amplifier at the data lines from four group sigmas and the first-stage gain,

::

   sigma^2 = sigma_input^2 + sigma_load^2 + (sigma_second / A_first)^2 + sigma_periphery^2

where sigma_input covers the input pair and its level shift (group mm_input), sigma_load both latch pairs of the first stage (mm_load), sigma_second the second stage at di and dib (mm_second), and sigma_periphery the precharge, column mux and write driver on the data path (mm_periphery). A_first is gain_first of sense_amp_block at the same corner.

Each group sigma is the root sum of its devices' weights. A weight is the input-referred offset of a one-sigma draw of one of the kit's four draws on a device: its threshold (3.9 mV um for the NMOS and 2.2 mV um for the PMOS over the root of the gate area), its current factor (0.5 % um and 0.33 % um), its width (4 nm) and its length (2 nm), all read from the kit's mismatch library. The sensitivity bench (``howlatch/sensitivity.py``) finds the weights on the offset fixture without mismatch. It first searches the fixture's own offset, and then, at that input, alters one draw of one device at a time in a transient. A device of the first stage or the periphery is altered by half its sigma and read on di - dib at the fall of saeb. A device of the second stage is altered by a quarter of its sigma and read on sp - sn at the time when a run 0.5 mV above the balance point has reached vdd/4 between them, about 500 ps after saeb. Each reading is referred to the input by the gain of the same differential for a small input step. The width and length draws are altered on their own, because they move each device's capacitance on di, dib, sp and sn as well as its current. On the reset pair of the second stage, whose gates hang on di and dib, the length draw weighs about twice the threshold. Fingers of one device, on the same nets, are altered once and share their weights. Of the periphery, only the devices of the selected column and the data lines' precharge and equalizer are altered. The pass gates of the other columns and the write driver are off through the read, and when all 26 periphery devices on dl, dlb, bl0 and blb0 were altered, in the run of commit 8006b5a, those sixteen weighed 2.2 uV at the most. The output latch, which acts only after the decision, and the dummies are not altered either, and all these weights are taken as zero.

``make model`` runs sense_amp_block, the sensitivity bench and the noise bench at the five corners with one ``signoff sim`` and gathers their figures in ``build/model/parameters.json`` (``model/parameters.py``), which stops with an error on any figure that is missing or not a number. ``make signoff`` makes it first.

The model bench (``model/bench.py``, bench model) pairs its draws with the offset bench. For each sample it writes the offset fixture's deck with the same function as the offset bench, with the same header from signoff, so that every device carries the same draw, and reads each device's drawn threshold, current factor, width and length from its OSDI instance (for example ``@n.xdut.x9.nsg13_lv_nmos[delvto]``). It forms the score

::

   score = sum_ij w_ij z_ij / sqrt(sum_ij w_ij^2)

from the draws z of each device i and draw j, in sigmas, and the weights w, which has unit variance over samples, and prints sigma times the score as offset_mv. The row offset_sigma_model and the goal model_agreement then compare the model with the extracted core on the same draws. Both benches print draw_mv, the drawn threshold of the first input device on gatep, and ``python3 -m model.agreement build/signoff/howlatch``, run by ``make signoff`` after the configurations, requires it to be equal in every pair of samples and prints the two sigmas at each corner. The model bench also prints each group's share (row offset_share_input holds the input group to 3.5 mV), the second stage's sigma at di and dib, gain_first and the noise estimate. It takes about 1 s of CPU a sample and no search.

When ``build/model/parameters.json`` is present, the offset benches use it in two ways that save CPU time and change no result beyond the search's resolution. They load their deck once, with the node voltages of the fixture without mismatch at the same corner as nodesets, where they would otherwise solve the operating point and load the deck again. The offset bench also starts its search at the model's offset for the sample, the fixture's own offset plus the weighted draws, with a step of 0.5 mV. offset_second, whose flip lies within a few millivolts of 0, and a run without mismatch start at 0 with a 2 mV step. The start is printed as start_mv. The search still closes on the decisions.

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the noise of the clocked amplifier is estimated from .noise by the noise bench (``howlatch/noise.py``). Every figure that it prints is such an estimate, on the schematic.

The bench first runs one transient. The amplifier is reset with pre_n low and sae low, and the mean of its input gates at the end of the reset gives the bias level. After pre_n rises the data lines are moved 20 mV apart around vdd - 50 mV, and the change of the gates' difference over that of the lines gives the coupling ratio. The same transient runs the sense timer in the fast setting, loaded by a second amplifier, and the time from the rise of sae to the fall of saeb at vdd/2 gives the window T. The coupling capacitor alone is measured in .ac, and the gate's total capacitance is taken as that capacitance over the coupling ratio.

The noise deck holds a copy of the amplifier that the bench types out with gatep and gaten as ports, and drives the gates differentially at the bias level through controlled sources. sae, saeb and pre_n are high and the data lines sit at vdd - 50 mV, so di and dib sit at the balance point of the load latch. .noise runs from 1 Hz to 100 GHz with the output v(di, dib) on Sparse 1.3 (``.option sparse``), so that KLU is off, and the bench fails unless the log shows that solver. The input-referred density is divided by the coupling ratio and integrated over ``|sinc(pi f T)|^2``, which for a white density gives the density over 2T. The sampled reset noise of the two gates, kT/C on each, is referred to the data lines in the same way and added in quadrature.

A second sweep takes v(di) alone, in which the tail's noise, which cancels in the differential, shows as well. The bench fails when any transistor with its drain or source on di, dib or tail, or any poly resistor of the amplifier, gives no noise there. Each device's share of the window integral is written to ``noise_contributors.txt`` in the run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - noise_uv
     - first_stage_noise_uv and reset_noise_uv in quadrature, RMS at the data lines
   * - first_stage_noise_uv
     - the first stage's density integrated over the window, from 1 Hz
   * - reset_noise_uv
     - the reset noise of the two gates, referred to the data lines
   * - noise_density_nv
     - the input-referred density at the data lines at 1 GHz, in nV per root hertz
   * - below_1mhz_noise_uv
     - the part of first_stage_noise_uv below 1 MHz, mostly flicker noise
   * - window_ps, noise_bandwidth_mhz
     - T, and the equivalent noise bandwidth 1/(2T)
   * - di_balance_v, dib_balance_v, gain_dc
     - the balance point, and the gain from the gates' difference to that of di and dib at 1 Hz
   * - gate_bias_v, coupling_ratio, coupling_ff, gate_capacitance_ff
     - the bias level, the coupling ratio, the coupling capacitor and the gate's total capacitance
   * - gate_access_v, first_stage_noise_access_gates_uv, di_access_v
     - the gates' level once the data lines have fallen 50 mV, and the first stage's noise and balance point with the gates there
   * - input_pair_share, load_pmos_share, load_nmos_share
     - shares of the first stage's window integral

The figures of the signoff run of commit 477778c are given under Sense amplifier by corner. ``runs/noise-estimate.md`` records all five corners on commit 82951f2.

Read-failure probability
------------------------

A read of 1 puts the split on the data lines with dl above dlb and fails
where the amplifier's offset lies above the split, and a read of 0 fails
where the offset lies below the negative split. The mean offset of the
extracted core enters with its sign, and the offset sigma and the noise
estimate add in quadrature. A 64 kb buffer built from this slice holds
1024 sense amplifiers of 64 bits each, each with its own offset draw and
each reading both values among its bits. The table gives the split at which
one read of all 65536 bits fails with a probability of 1e-6 and 1e-9, and
the probability that one read of each value fails at a 30 mV split (model,
from the extracted mean and sigma and the noise estimate).

``python3 -m model.failure build/signoff/howlatch`` takes the mean and sigma of the extracted core from the run's offset rows and the noise from its model bench, and tabulates the split at which the buffer fails with a probability of 1e-6 and 1e-9 at each corner. The model bench prints the same splits from the model's own sigma and the fixture's offset without mismatch.

.. list-table:: Read failure of a 64 kb buffer (model, signoff run of commit 477778c)
   :header-rows: 1

   * - Corner
     - Read of 1 at 30 mV
     - Read of 0 at 30 mV
     - Split for 1e-6 (mV)
     - Split for 1e-9 (mV)
   * - tt_1p20V_27C
     - 4.8e-13
     - 3.4e-13
     - 25.6
     - 29.9
   * - ss_1p08V_105C
     - 2.2e-13
     - 1.0e-13
     - 25.2
     - 29.4
   * - ff_1p32V_m40C
     - 5.7e-13
     - 9.1e-13
     - 25.9
     - 30.2
   * - sf_1p08V_m40C
     - 3.0e-13
     - 6.5e-14
     - 25.2
     - 29.4
   * - fs_1p32V_105C
     - 1.3e-12
     - 1.8e-12
     - 26.3
     - 30.7

The fast setting gives at least 82.9 mV of split at sense enable over the
corners, and the robust setting 157.4 mV, both in the read bench of the same
run.

.. image:: failure_split.png

Read energy
-----------

The read bench reads eight times on a 12.5 ns clock with 50 % duty: four
reads on row 15 that move only the column, and four that swap row 15 with
row 0, so that all four row bits change, and column 1 with column 2, a 0
and a 1 in each setting. Every input moves 1 ns before the rising edge,
and the energy of a read is the charge of the six slice supplies times vdd
from its own input change to the next. It therefore holds the read's
address decode, its access and its precharge. The drivers of the bench's
inputs sit on a supply of their own and are not counted.

The worst read is a fast read from row 15 to row 0. The table gives its
energy at tt_1p20V_27C by block, each from its own supply over the same
window (extracted, ``signoff sim signoff/howlatch.toml read`` with the
circuits of commit f0faa8c).

.. list-table:: Energy of the worst read by block at tt_1p20V_27C and a 12.5 ns clock (extracted)
   :header-rows: 1

   * - Block
     - Fast read, row 15 to row 0 (pJ)
     - Robust read, row 15 to row 0 (pJ)
   * - Control, clock and wordline enable
     - 0.236
     - 0.237
   * - Sense timer
     - 0.189
     - 0.193
   * - Row decoder and wordline
     - 0.072
     - 0.071
   * - Array
     - 0.000
     - 0.000
   * - Precharge, column mux and write driver, with bitlines and data lines
     - 0.165
     - 0.179
   * - Sense amplifier and output latch
     - 0.317
     - 0.298
   * - Total
     - 0.980
     - 0.978

A read that keeps the row takes 0.890 to 0.922 pJ, and one from row 0 to
row 15 0.956 pJ fast and 0.965 pJ robust. The row decoder spends 59 to
72 fJ on a read that changes all four row bits and 13 to 19 fJ on one that
keeps the row. A slower clock costs more a read: on a 25 ns clock the same reads took
0.993 pJ fast and 0.991 pJ robust at tt_1p20V_27C (bench read_slow), 1.3 %
above the 12.5 ns read.

Access time against supply
--------------------------

.. image:: access_supply.png

The read bench was run at 1.0, 1.08, 1.2 and 1.32 V at ss_1p08V_105C and
tt_1p20V_27C with the extracted core of commit d5e8f12, whose circuits are
those of commit 320530a (``runs/access-supply.md``). This is a record of an
older design, whose sense amplifier, sense timer, control and row decoder
differ from those of commit 477778c, and the sweep was not run again on the
present design. Every
read of that sweep returned the right data, 1.0 V included, where the fast
setting took 3.545 ns at ss_1p08V_105C. 1.0 V lies below the specified
supply range and is not a limit.

Layout
------

The core is drawn as the cell ``core`` by ``layout/core.py``, which places the kit's PCells and wires them with explicit shapes. It holds two cells, ``core_columns`` above and ``sense_amp`` below, on one vertical axis at x = 6.3 um, and tiles: it is as wide as its four columns, and every line that cores share crosses it from edge to edge. ``make layout`` writes ``build/gds/core.gds``, and beside it ``core_columns.gds`` and ``sense_amp.gds``, each cell alone with its own port labels, and ``core_pair.gds``, two cores abutted. ``make extracted`` extracts core with ``signoff extract`` and adds the mismatch groups, and ``make picture`` draws ``doc/core.png``, with a scale bar and the last commit of the script. In ``cells/core.spice`` the subcircuit ``core`` holds the same two instances and no ideal element, so that LVS compares it with the drawn core and the extraction carries every wire load.

.. image:: core.png

The cell measures 12.60 um by 117.85 um inside its prBoundary, as the layout step of the signoff run printed, from x = 0 to 12.60 um and from its top edge at y = 0 down to -117.85 um. The wells and the pSD of the column rows reach 0.24 um past the boundary, as in the kit's standard cells, and merge with those of the next core. The places below are from the record of the drawing of commit e19eb7c (``runs/core-layout.md``), which was 118.85 um tall. The script draws the output rows of commit 1db4f11 1.00 um higher, because the dout driver is half as wide, and its row plan for that commit puts the last track at -117.25 um. Every other row stands where the record gives it.

.. list-table::
   :header-rows: 1

   * - Section
     - Cell
     - Place in core (um)
   * - precharge, column mux and select, write driver
     - core_columns
     - y 0 to -43.0
   * - bias, release buffer, equalizer driver and data-line equalizer
     - sense_amp
     - y -44.6 to -53.8
   * - level shift: clamps and gate equalizer
     - sense_amp
     - y -54.6 to -63.6
   * - first stage: input pair, load latch, precharge, tail and the detector's first inverters
     - sense_amp
     - y -64.4 to -81.5
   * - second stage with the early-start tail
     - sense_amp
     - y -82.3 to -93.9
   * - early start: restoring inverters and ready gate
     - sense_amp
     - y -94.7 to -101.9
   * - output latch, sp and sn buffers and dout driver
     - sense_amp
     - y -102.7 to -117.3
   * - coupling capacitors, four halves over the bias, level shift and first stage
     - sense_amp
     - x 0.72 to 5.22 and 7.38 to 11.88, y -77.61 to -40.55
   * - compensation capacitors, above the upper halves
     - sense_amp
     - x 2.10 to 3.35 and 9.24 to 10.49, y -39.11 to -37.86
   * - bias capacitor, over the write driver
     - sense_amp
     - x 0.72 to 8.72, y -36.42 to -28.42

Every device size comes from the schematics in ``cells/``, which the script reads when it runs, so a change of size redraws the core. The sense amplifier's rows name their devices by instance, and the script stops if a transistor of ``sense_amp`` is left out or drawn to another width. A new device needs a place in a row.

Core columns
~~~~~~~~~~~~

The columns are 3.15 um apart, three device slots of 1.05 um, which a 6T cell drawn under the kit's logic rules (about 2.96 um wide) fits. The bitlines enter at the top on Metal3, and dl and dlb leave at the bottom on Metal3, mirrored about the middle. The rows fill the width, so the wells are tied by ntap strips and the substrate by a ptap strip across the cell.

.. list-table::
   :header-rows: 1

   * - Rows, top to bottom
     - Devices in each column
   * - precharge
     - pull-up of bl, equalizer, pull-up of blb
   * - pass_p
     - PMOS pass gate of bl, select driver pull-up, PMOS pass gate of blb
   * - pass_n
     - NMOS pass gate of bl, select driver pull-down, NMOS pass gate of blb
   * - select_n
     - the three-high stack of the select NAND
   * - select_p
     - the three pull-ups of the select NAND
   * - write_p, write_n
     - the write driver, the data-line precharge and the column address complements, across all four columns

dl and dlb are mirror images in the write driver, the data-line precharge and their risers, and in the mux rows their tracks change places between the PMOS and NMOS channels.

Sense amplifier
~~~~~~~~~~~~~~~

The sense amplifier is drawn in rows of single-finger devices with Metal2 tracks in the channels between them and Metal3 risers across. A row turns its source and drain pins to one channel and its gates to the other, so that two rows facing one channel share its tracks. The script orders each channel's tracks so that no stub from the row above crosses one from the row below. Mirrored devices carry inp, gatep, sp, sp_n and q on the left and their complements on the right, and the ABBA rows of the first stage hold each net on both sides.

.. list-table::
   :header-rows: 1

   * - Rows, top to bottom
     - Devices
     - Channel below
   * - bias_n
     - equalizer driver pull-down, halves of the release pull-down, bias switch and diode
     - shared with bias_p
   * - bias_p
     - halves of the equalizer driver pull-up, release pull-up, data-line equalizer on the axis, bias feed
     - reset, pre_n and equalize_p, shared with shift_p
   * - shift_p
     - PMOS clamps on the axis, the two mirrored halves of the gate equalizer outside them
     - bias, gatep, gaten, shared with the input pair's gates
   * - input
     - input pair as ABBA, halves of 3.5u/0.6u with xinp's 0.6 um from xinn's, a dummy at each end and the two halves of the sae tail outside them
     - di, dib, tail, shared with latch_n
   * - latch_n
     - NMOS load latch as ABBA, fingers of 0.35u/1u, a dummy at each end
     - its gates, shared with latch_p's drains and the detector's outputs
   * - latch_p
     - di and dib precharge on the axis, the detector's PMOS, PMOS load latch as ABBA, halves of 2u/0.5u, a dummy at each end
     - its gates, shared with the reset, hold and detector devices' gates, and sae with sn below it
   * - second_n, second_p
     - hold latch, reset devices and the detector's NMOS, set latch and the halves of the saeb tail and of the early-start tail
     - sp, sn and the detector's outputs, shared
   * - ready_p, ready_n
     - restoring inverters and the ready gate, with its devices on sae at the left end
     - shared
   * - output_p, output_n
     - dout driver in the middle, then the NAND latch and the buffers of sp and sn
     - shared

di and dib, and gatep and gaten, run in each of their channels as a pair twisted about the axis: each net holds the upper track on its own side and crosses at the middle, one on Metal3 and the other on Metal2, so that the two nets' surroundings are mirror images. The tracks of di and dib stand 0.84 um apart, against the channels' pitch of 0.63 um, and di holds the upper left track in the input pair's channel, dib in the two latch channels. The offset without mismatch follows their balance closely, about 9 mV for each femtofarad that one of di and dib carries to a supply and not the other, and 28 mV for each femtofarad to sae. sae therefore reaches the precharge devices from risers 1.35 um inside both edges, and which net of each pair holds the upper left track, and which device stands inside in each ABBA row, were chosen on the extracted core (``runs/core-layout.md``). In each ABBA row the drains of the A and B devices face each other, in the input row 0.6 um apart, in the NMOS latch 0.3 um and in the PMOS latch 0.22 um. The dummies tie their source and drain to their gate pad beside them, and the tail halves join the input row's dummies there, so that only di, tail and dib share the channel below the input pair.

Each coupling capacitor is two halves of 4.5 um by 15.9 um, 217.9 fF together, in common centroid: gatep's halves upper left and lower right of the axis, gaten's upper right and lower left. The top plates, on the gates, reach Metal4 through Metal5 islands in the gap between the upper and lower halves and drop to the gate tracks above the input pair. The bottom plates carry the data lines, which reach the upper halves from above and cross to the lower halves in the gap, dl on Metal5 and dlb on Metal4 under it. Each 1.25 um compensation capacitor stands above the upper half of its own gate, joined to it on TopMetal1, and its bottom plate drops on Metal4 to the reset track of the bias rows. The 8 um by 8 um bias capacitor lies above them, left of the axis, with its island on the right. The well of the PMOS latch is tied by taps at the ends of the channel below it, because its row has no room for them. The well of the sense amplifier is its own supply, which is vdd_sense in core.

The wire capacitance below is the sum of every capacitor on each net in ``build/extracted/core_groups.spice`` of commit e19eb7c, without the devices' own capacitance. The budgets of di, dib and the gates are missed, and gatep and gaten stand 1.8 % apart. sae carries 0.48 fF to sp and 0.45 fF to sn, because sn lies beside sae in the PMOS latch's gate channel and sp beside it in the output latch's. About 2.1 fF of each gate's figure is its capacitance to its own data line, in parallel with the coupling capacitor, and the record of the drawing gives every net by neighbour.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire capacitance
     - Partner
     - Wire capacitance
     - Between the two
     - Budget
   * - dl
     - 35.40 fF
     - dlb
     - 35.47 fF
     - 6.26 fF
     - matched
   * - di
     - 12.85 fF
     - dib
     - 12.89 fF
     - 4.70 fF
     - at most 6 fF, within 2 %
   * - gatep
     - 14.13 fF
     - gaten
     - 13.88 fF
     - 5.34 fF
     - at most 8 fF, within 2 %
   * - sp
     - 8.69 fF
     - sn
     - 8.85 fF
     - 0.97 fF
     - 
   * - bias
     - 14.09 fF
     - 
     - 
     - 
     - 
   * - tail
     - 6.05 fF
     - 
     - 
     - 
     - 
   * - pre_n
     - 14.28 fF
     - 
     - 
     - 
     - 
   * - reset
     - 13.92 fF
     - 
     - 
     - 
     - 
   * - sae
     - 13.96 fF
     - 
     - 
     - 
     - 

Ports and checks
~~~~~~~~~~~~~~~~

Every port of core is labelled in the top cell. A shared line is labelled at the left end of the track on which it crosses the cell, and abutted cores join there.

.. list-table::
   :header-rows: 1

   * - Port
     - Place and layer
   * - bl0 to bl3, blb0 to blb3
     - top edge, Metal3, at x = 1.05 and 2.10 um in each column of 3.15 um
   * - dout
     - bottom edge, Metal3, at x = 6.93 um
   * - din
     - Metal3 riser beside the write driver, at x = 10.50 um from y = -35.08 to -42.13 um
   * - vdd
     - crosses on Metal2 at y = -0.60 um
   * - pre_n
     - crosses on Metal2 at y = -3.42 um
   * - vss
     - crosses on Metal2 at y = -10.94 and -48.08 um
   * - col_en, col1, col0
     - cross on Metal2 at y = -20.66, -21.50 and -22.34 um
   * - wen
     - crosses on Metal2 at y = -41.56 um
   * - vdd_sense
     - crosses on Metal2 at y = -51.86 um
   * - sae
     - crosses on Metal2 at y = -63.58 and -80.25 um
   * - saeb
     - crosses on Metal2 at y = -90.10 um

dl and dlb pass from the columns into the sense amplifier on Metal3 at x = 4.725 and 7.875 um, pre_n down the axis on Metal4 through the columns and Metal3 through the sense amplifier, and the two cells' vss risers are joined across the gap between them. ``layout/drawn.toml`` holds the DRC, LVS and extraction of core_columns, sense_amp and core while drawing, outside ``signoff/``, and ``make extracted`` takes its extraction of core. ``signoff/core.toml`` checks core and the abutted pair ``core_pair`` (schematic ``cells/core_pair.spice``) in CI: DRC, LVS, extraction, the planted layout fault and the offset without mismatch.

Layout rules
~~~~~~~~~~~~

``layout/rules.py`` measures two of the kit's rules, as the specification states them, on the flattened layout of a GDS file and a top cell. It is the project's own script on the klayout.db module and does not use the kit's DRC deck. The bench layout_rules runs it on core, and the row layout_rules requires a total of zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
     - Wider than
     - Run above
     - Least space
   * - lu_b
     - every part of an N+ area outside a well within 20 um of a substrate tie
     - 
     - 
     - 
   * - space_metal1_wide
     - Metal1 beside a wide line
     - 0.3 um
     - 1 um
     - 0.22 um
   * - space_metal2_to_metal5_wide
     - Metal2 to Metal5 beside a wide line
     - 0.39 um
     - 1 um
     - 0.24 um
   * - space_metal1_to_metal5_10um
     - Metal1 to Metal5 beside a wide line
     - 10 um
     - 10 um
     - 0.6 um
   * - space_topmetal2_wide
     - TopMetal2 beside a wide line
     - 5 um
     - 50 um
     - 5 um
   * - violations
     - the sum of the five
     - 
     - 
     - 

The N+ area, the well and the substrate tie are derived as in the kit's KLayout deck. The reach of a tie is the tie grown by a circle of 20 um, and one LU.b violation is counted for each N+ area with any part beyond it. A line is wide where an opening by half the width leaves metal, and each gap under the least space is counted once, whichever lines border it. The kit's deck judges the same rules differently in places: its LU.b flags an N+ area only when no part of it is within reach, it grows the ties by an octagon, and its wide-line checks do not flag a gap between two wide lines. The specification's statement is what is measured here. The script stops with exit code 2 when the file is missing or unreadable, when the top cell is not in it, or when Activ is drawn without any pSD.

Open items
----------

The slice does not yet meet every limit of the specification. The items
below stand in ``signoff/pending`` for the design of commit 477778c, with the
records of the attempts made on them. Its signoff run missed the rows
gate_residue and offset_share_input and met every other row. The other
items are not rows of the specification.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - gate_residue
     - Missed at ss_1p08V_105C on the drawn core. The checkerboard leaves
       0.668 mV of the last access between the input gates as pre_n rises,
       against 0.5 mV, and 0.129 to 0.260 mV at the other corners. A write
       leaves the data lines apart, and at the slow corner part of that
       difference is still on the gates when they float. Six variants of the
       precharge pull-ups, the pre_n drivers and the first-stage tail, run on
       commit 14ebac5, gave 0.526 to 0.689 mV
       (``runs/read-energy-attempts.md``, Gate residue after the cuts), and
       each costs read energy, whose worst read stands 20 fJ under its limit.
   * - offset_share_input
     - Missed on the drawn core by the model. The input pair and its level
       shift give 3.52 to 3.67 mV at four corners against 3.5 mV, the most at
       fs_1p32V_105C, and 3.50 mV at sf_1p08V_m40C, with the model's whole
       sigma 4.06 to 4.29 mV against 7 mV. The pair was sized for this share
       with gates that carried the 8 fF wire budget, and the drawn gates
       carry about 14 fF. A longer input pair is the next step, since a wider
       one adds to di and dib.
   * - wire_budget
     - The drawn core misses the plan's wire budget on the matched nets. di
       and dib carry 12.85 and 12.89 fF against 6 fF, gatep and gaten 14.13
       and 13.88 fF against 8 fF, in the extraction of commit e19eb7c
       (``runs/core-layout.md``). Shared-diffusion latch devices, the next
       step, were not drawn.
   * - offset_precision
     - The offset search runs at a relative tolerance of 1e-3 to fit the CI
       budget. Against 1e-4, eight samples of the offset bench at
       ff_1p32V_m40C on the drawn core moved by 0.01 to 0.21 mV, within the
       undecided band, and their sigma from 1.93 to 1.97 mV
       (``runs/offset-tolerance.md``). offset_second and the other corners
       were not compared on this design.
   * - ci_budget
     - The whole ``.ci/run`` of commit 477778c took 252.3 CPU-minutes, in
       39.0 minutes of wall time on 8 cores, against 180 CPU-minutes. The
       offset benches took 98.0 of them and the sensitivity bench 24.8.

The block benches were run at the crossings of the specification's ranges
on the drawn core of commit 14ebac5 and met every row that they feed there
(``runs/crossings.md``). They were not run there again with the lighter row
decoder, control and sense timer of commit f0faa8c.
