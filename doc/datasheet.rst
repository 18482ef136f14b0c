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
another run, the figures are those of @@RUN@@.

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
amplifier's input bias settles within @@BIAS_STARTUP@@ ns of the start of a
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
@@TIMING_ROWS@@

The figures are the later of the two fast reads of the read bench at each
corner. The column select is released 0.1 to 0.2 ns after saeb falls.

The read bench runs a 12.5 ns clock with a 50 % duty cycle. The robust
setting takes @@ACCESS_ROBUST@@ ns from clk to valid data at ss_1p08V_105C,
so a high phase of at least 4 ns covers it at every corner.

Setup and hold
~~~~~~~~~~~~~~

The hold bench runs eight writes and eight reads on the whole slice once for
each value of a setup list and a hold list, with every input moved the given
time from the clock edge. Setup is counted before the rising edge of clk and
hold after its falling edge (extracted, ``runs/setup-and-hold.md``, commit
f12e1d1, whose circuits are those of @@RUN_SHORT@@).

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
@@ELECTRICAL_ROWS@@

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
@@OFFSET_ROWS@@

The input pair and its level shift take the largest share at every corner,
and the load latch takes the next. The second stage's own sigma at di and
dib is @@SECOND_DI@@ mV, which the first-stage gain divides to under 1 mV
at the input.

.. image:: offset_histogram.png

.. image:: offset_corners.png

The noise of the sense amplifier is an estimate, because ngspice has no
periodic noise analysis. It is taken from .noise on the schematic of the
first stage at the balance point of its latch, with KLU off, weighted over
the time from sae to saeb, with the sampled reset noise of the two input
gates added (``runs/noise-estimate.md``).

.. list-table:: Input-referred noise at the data lines, estimate (schematic)
   :header-rows: 1

   * - Corner
     - Total (uV rms)
     - First stage (uV rms)
     - Gate reset (uV rms)
     - Window (ps)
@@NOISE_ROWS@@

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
@@FAILURE_ROWS@@

The fast setting gives at least @@SPLIT_FAST@@ mV of split at sense
enable over the corners, and the robust setting @@SPLIT_ROBUST@@ mV.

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
@@ENERGY_ROWS@@

Access time against supply
--------------------------

.. image:: access_supply.png

The read bench was run at 1.0, 1.08, 1.2 and 1.32 V at ss_1p08V_105C and
tt_1p20V_27C (extracted, ``runs/access-supply.md``, commit d5e8f12, whose
circuits are those of @@RUN_SHORT@@). Every read returned the right data,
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

@@OPEN_ITEMS@@
