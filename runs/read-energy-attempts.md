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

## Where it stands

The rows are missed by 0.07 and 0.04 pJ and stand in `signoff/pending`. The extraction adds about 0.08 pJ in the amplifier's own wires, 0.08 pJ in the column address and select lines and 0.03 pJ in pre_n (`runs/core-layout.md`), and each precharge restores the data lines against the clamped input gates, which draws the coupling capacitors' charge. A first stage that finishes its decision early in the pulse, and clamps that close only once the data lines are back at vdd, are the next steps.
