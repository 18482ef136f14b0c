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

Each figure below says where it comes from. *Extracted* figures were
simulated with the drawn core (precharge, column mux, write driver and sense
amplifier) as extracted from its layout, and the row decoder, array, control
and sense timer as schematics. *Schematic* figures come from schematics alone.
*Model* figures come from the Python model in ``model/``. Unless a table names
another run, the figures are those of the signoff run made by ``.ci/run`` on a clean clone of commit 320530a on 2026-12-26 (``runs/signoff-extracted.md``).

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

The sense amplifier couples each data line to its input gate through a
12 um by 12 um MIM capacitor. The gates are reset to a diode bias and shorted
together while pre_n is low, and float during the access, so the input pair
works in saturation near 0.6 V while the split forms. The NMOS pair of the
first stage's load latch shares the tail with the input pair. The second
stage starts when saeb falls, and an output latch holds dout.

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
     - Read data, held through precharge, idle and write cycles.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

The inputs are not registered. Each must be stable from the setup time
before the rising edge of clk until the hold time after its falling edge.

Operation
---------

Read
~~~~

While clk is low, the bitlines and data lines are held at vdd, and the sense
amplifier's input gates are clamped to the bias. On an enabled read, control
raises pre_n, the wordline enable and the column select when clk rises. The
clamps open one gate delay after pre_n, ahead of the wordline, so the split
that the cell draws reaches the floating gates. The timer fires sae four gates
after sense_go in the fast setting and two stages later in the robust one.
sae starts the first stage and turns the wordline off. Two starved stages
later saeb falls, the second stage decides, the column select is released and
the output latch sets dout. The pulse then ends, saeb first and sae after it.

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
amplifier's input bias settles within 616 ns of the start of a
100 ns supply ramp at the slowest corner (extracted, bench bias_startup).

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

.. list-table:: Events of a fast read after the rise of clk (extracted)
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
     - 0.53 ns
     - 0.86 ns
   * - Selected wordline below 0.35 V
     - 0.70 ns
     - 1.13 ns
   * - saeb falls
     - 1.37 ns
     - 2.27 ns
   * - dout at vdd/2
     - 1.80 ns
     - 2.98 ns
   * - sae falls
     - 2.00 ns
     - 3.30 ns

The figures are the later of the two fast reads of the read bench at each
corner. The column select is released 0.1 to 0.2 ns after saeb falls.

The benches of the run clock the slice at 12.5 ns with a 50 % duty cycle.
The robust setting takes 3.18 ns from clk to valid data at ss_1p08V_105C.
control_block also holds clk high for 2 us, in which neither the wordline
nor the column select rises again.

Setup and hold
~~~~~~~~~~~~~~

The hold bench runs eight writes and eight reads on the whole slice once for
each value of a setup list and a hold list, with every input moved the given
time from the clock edge. Setup is counted before the rising edge of clk and
hold after its falling edge (extracted, ``runs/setup-and-hold.md``, commit
f12e1d1, whose circuits are those of commit 320530a).

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
   * - ss_1p08V_105C
     - 0.1 ns
     - 0.5 ns
   * - ff_1p32V_m40C
     - 0 ns
     - 0.2 ns

At ss_1p08V_105C a setup of 0 ns wrote a neighbouring cell, because the
column mux's inverted address falls 0.32 ns after the column enable. The
slice benches move every input 1.0 ns from the edges.

Electrical characteristics
--------------------------

vdd from 1.08 to 1.32 V, -40 to 105 C, at the five corners tt_1p20V_27C,
ss_1p08V_105C, ff_1p32V_m40C, sf_1p08V_m40C and fs_1p32V_105C. Where a row
holds at one corner only, that corner is named. Offset rows are taken over
50 mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12 10 12

   * - Parameter
     - Worst
     - Range over corners
     - Limit
     - Source
     - Status
   * - Offset sigma, untrimmed
     - 7.64 mV at ff_1p32V_m40C
     - 5.81 to 7.64 mV
     - at most 7 mV
     - extracted
     - missed at ff and fs
   * - Offset sigma, second stage alone
     - 0.92 mV at fs_1p32V_105C
     - 0.65 to 0.92 mV
     - at most 1 mV
     - extracted
     - met
   * - Mean offset
     - -1.50 mV at fs_1p32V_105C
     - -1.50 to -0.29 mV
     - within 3 mV
     - extracted
     - met
   * - Undecided band of the decision, every sample
     - 0.28 mV at sf_1p08V_m40C
     - 0.03 to 0.28 mV
     - at most 0.5 mV
     - extracted
     - met
   * - Offset sigma from the model
     - 7.56 mV at ff_1p32V_m40C
     - 5.90 to 7.56 mV
     - within 25 % of the extracted
     - model
     - met, 1.1 % apart
   * - Input pair's share of the offset sigma
     - 4.36 mV at fs_1p32V_105C
     - 4.24 to 4.36 mV
     - at most 3.5 mV
     - model
     - missed
   * - First-stage gain at saeb, 1 mV on the data lines
     - 19.6 at ff_1p32V_m40C
     - 19.6 to 35.2
     - at least 30
     - extracted
     - missed at four corners
   * - Decisions of 10 and 1 mV of either sign missing their cycle
     - 2 at sf_1p08V_m40C
     - 0 to 2
     - 0
     - extracted
     - missed at sf and fs
   * - Clock to valid data, fast setting
     - 2.979 ns at ss_1p08V_105C
     - 
     - at most 3.0 ns
     - extracted
     - met
   * - Clock to valid data, robust setting
     - 3.180 ns at ss_1p08V_105C
     - 
     - at most 6.0 ns
     - extracted
     - met
   * - Bitline split at sense enable, fast setting
     - 100.8 mV at sf_1p08V_m40C
     - 100.8 to 135.4 mV
     - at least 50 mV
     - extracted
     - met
   * - Bitline split at sense enable, robust setting
     - 156.9 mV at sf_1p08V_m40C
     - 156.9 to 206.8 mV
     - at least 100 mV
     - extracted
     - met
   * - Split that the robust setting adds
     - 51.8 mV at ss_1p08V_105C
     - 51.8 to 71.4 mV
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
   * - Read energy, fast setting
     - 1.082 pJ at tt_1p20V_27C
     - 
     - at most 1.0 pJ
     - extracted
     - missed
   * - Read energy, robust setting
     - 1.054 pJ at tt_1p20V_27C
     - 
     - at most 1.0 pJ
     - extracted
     - missed
   * - Highest bitline above vdd in a read
     - 60.2 mV at sf_1p08V_m40C
     - 41.2 to 60.2 mV
     - at most 50 mV
     - extracted
     - missed at sf, ff and ss
   * - Input gates' difference left from the last access
     - 0.37 mV at ss_1p08V_105C
     - 0.17 to 0.37 mV
     - at most 0.5 mV
     - extracted
     - met
   * - Input bias settled after a supply ramp
     - 616 ns at ss_1p08V_105C
     - 254 to 616 ns
     - at most 1000 ns
     - extracted
     - met
   * - Wordline or column select rising again in a read
     - 0
     - 0
     - 0
     - schematic
     - met
   * - Layout rules LU.b and wide-line spaces
     - 0 violations
     - 
     - 0
     - drawn layout
     - met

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

.. list-table:: Offset at each corner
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
     - 6.46
     - 6.47
     - -0.58
     - 4.32
     - 4.13
     - 0.72
     - 0.23
     - 0.76
     - 24.4
   * - ss_1p08V_105C
     - 5.92
     - 5.93
     - -0.37
     - 4.28
     - 3.47
     - 0.56
     - 0.16
     - 0.65
     - 35.2
   * - ff_1p32V_m40C
     - 7.64
     - 7.56
     - -1.24
     - 4.30
     - 5.38
     - 0.85
     - 0.35
     - 0.91
     - 19.6
   * - sf_1p08V_m40C
     - 5.81
     - 5.90
     - -0.29
     - 4.24
     - 3.33
     - 0.70
     - 0.19
     - 0.78
     - 26.6
   * - fs_1p32V_105C
     - 7.16
     - 7.10
     - -1.50
     - 4.36
     - 4.86
     - 0.82
     - 0.30
     - 0.92
     - 25.5

The input pair with its level shift and the load latch take nearly all of
the variance, the load latch the larger part at ff_1p32V_m40C and
fs_1p32V_105C. The second stage's own sigma at di and dib is 16.6 to
21.0 mV, which the first-stage gain divides to under 1 mV at the input. The
model's column is the sigma of the 50 offsets that the model bench printed
for the same samples, and the shares are the terms of its equation. Over
all draws the equation gives 6.02, 5.54, 6.95, 5.44 and 6.59 mV at the five
corners in the order of the table. The 50 fixed samples lie 7 to 9 % above
it at every corner, in the model as in the transistors.

.. image:: offset_histogram.png

.. image:: offset_corners.png

The noise of the sense amplifier is an estimate, because ngspice has no
periodic noise analysis. It is taken from .noise on the schematic of the
first stage at the balance point of its latch, with KLU off, weighted over
the time from sae to saeb, with the sampled reset noise of the two input
gates added (``runs/noise-estimate.md``). At 0.32 to 0.48 mV rms it adds
less than 1 % to the offset's variance.

.. list-table:: Input-referred noise at the data lines, estimate (schematic)
   :header-rows: 1

   * - Corner
     - Total (uV rms)
     - First stage (uV rms)
     - Gate reset (uV rms)
     - Window (ps)
   * - tt_1p20V_27C
     - 396
     - 338
     - 206
     - 862
   * - ss_1p08V_105C
     - 457
     - 401
     - 220
     - 1462
   * - ff_1p32V_m40C
     - 325
     - 262
     - 192
     - 543
   * - sf_1p08V_m40C
     - 322
     - 266
     - 182
     - 909
   * - fs_1p32V_105C
     - 478
     - 419
     - 231
     - 891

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

.. list-table::
   :header-rows: 1

   * - Corner
     - Read of 1 at 30 mV
     - Read of 0 at 30 mV
     - Split for 1e-6 (mV)
     - Split for 1e-9 (mV)
   * - tt_1p20V_27C
     - 1.1e-06
     - 2.7e-06
     - 39.7
     - 46.3
   * - ss_1p08V_105C
     - 1.5e-07
     - 3.0e-07
     - 36.3
     - 42.4
   * - ff_1p32V_m40C
     - 2.2e-05
     - 8.4e-05
     - 47.3
     - 55.1
   * - sf_1p08V_m40C
     - 9.6e-08
     - 1.6e-07
     - 35.6
     - 41.5
   * - fs_1p32V_105C
     - 5.7e-06
     - 3.6e-05
     - 44.6
     - 52.1

The fast setting gives at least 100.8 mV of split at sense
enable over the corners, and the robust setting 156.9 mV.

.. image:: failure_split.png

Read energy
-----------

The energy of one read at a 12.5 ns clock at tt_1p20V_27C, each block from
its own supply (extracted).

.. list-table::
   :header-rows: 1

   * - Block
     - Fast setting (pJ)
     - Robust setting (pJ)
   * - Control, clock and wordline enable
     - 0.374
     - 0.372
   * - Sense timer
     - 0.243
     - 0.259
   * - Row decoder and wordline
     - 0.042
     - 0.026
   * - Array
     - 0.000
     - 0.000
   * - Precharge, column mux and write driver, with bitlines and data lines
     - 0.183
     - 0.146
   * - Sense amplifier and output latch
     - 0.260
     - 0.254
   * - Total
     - 1.082
     - 1.054

Access time against supply
--------------------------

.. image:: access_supply.png

The read bench was run at 1.0, 1.08, 1.2 and 1.32 V at ss_1p08V_105C and
tt_1p20V_27C (extracted, ``runs/access-supply.md``, commit d5e8f12, whose
circuits are those of commit 320530a). Every read returned the right data,
1.0 V included, where the fast setting took 3.545 ns at ss_1p08V_105C.
1.0 V lies below the specified supply range and is not a limit.

Layout
------

.. image:: core.png

The core measures 27.20 um by 115.44 um, 3140 um2. The columns lie above at
a pitch of 3.15 um, and the sense amplifier below, with its rows mirrored
about one vertical axis and the input pair and both latch pairs of the first
stage drawn as common-centroid rows with dummies. Every port is labelled on
Metal3 in the top cell. The core passes the kit's DRC and LVS in
``signoff/core.toml``.

Open items
----------

The slice does not yet meet every limit of the specification. The rows
below are missed in the run named above and stand in ``signoff/pending``
with their figures and the records of the attempts made on them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - State
   * - Offset sigma
     - 7.64 mV at ff_1p32V_m40C and 7.16 mV at fs_1p32V_105C against 7 mV.
       The load latch and the input pair take nearly all of it.
   * - Input pair's share
     - 4.24 to 4.36 mV against 3.5 mV (model). The coupling capacitors pass
       about 0.9 of the split to the gates.
   * - First-stage gain
     - 19.6 to 26.6 at four corners against 30. The drawn di and dib carry
       12 fF each.
   * - Sense decisions
     - The 1 mV decisions at sf_1p08V_m40C and one at fs_1p32V_105C miss
       their cycle.
   * - Read energy
     - 1.08 and 1.05 pJ against 1.0 pJ at tt_1p20V_27C.
   * - Bitline above vdd
     - 60.2 mV at sf_1p08V_m40C, 52.7 mV at ff_1p32V_m40C and 50.5 mV at
       ss_1p08V_105C against 50 mV.
   * - Planted fault of the model
     - The early saeb tap takes gain_first at ss_1p08V_105C from 35.2 to
       3.8, but signoff counts a caught fault only on a row that passes
       without it, and the gain row is missed at four corners.

The crossings of the ranges have been run on the schematic of this
amplifier only, and the offset search's tolerance against a tighter one on
the first cut only.
