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

## Where it stands

The rows are missed by 0.07 and 0.04 pJ and stand in `signoff/pending`. The extraction adds about 0.08 pJ in the amplifier's own wires, 0.08 pJ in the column address and select lines and 0.03 pJ in pre_n (`runs/core-layout.md`), and each precharge restores the data lines against the clamped input gates, which draws the coupling capacitors' charge. A first stage that finishes its decision early in the pulse, and clamps that close only once the data lines are back at vdd, are the next steps.
