# Sense amplifier offset, attempts on the schematic

The offset rows (offset_sigma at 7 mV and offset_second_stage at 1 mV, every corner) are not met in this release. This record lists the designs that were simulated, with the runs that gave their figures. Every figure comes from the schematic, through `signoff sim signoff/howlatch.toml offset` (or `offset_second`) at tt_1p20V_27C with the number of samples given, on the kit's mismatch models with the sample number as seed. A few samples are not a sigma, so the figures only rank the designs. Samples of different designs are different draws, because a change in the device count changes the draw order.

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

## Design in this release

Tail 2u/0.13u, input pair 1.5u/2u, NMOS latch 1u/1u, PMOS latch 4u/0.5u, second-stage latch 2u/0.25u (PMOS) and 1u/0.5u (NMOS), reset devices 1u/0.25u, skew of twelve timer stages. The second-stage outputs reach a NAND output latch through skewed inverters.

- Over 50 samples at every corner, in the signoff run recorded in runs/signoff-schematic.md, the offset sigma is about 10 mV at tt and reaches 15 mV at fs_1p32V_105C, and the offset_second_stage sigma is about 4.5 mV at tt and reaches 7.8 mV at fs_1p32V_105C. Both rows are missed.
- The four-sample figures of earlier records (5.4 mV and 5.8 mV) were taken with a search that read the held dout, which biased each sample toward the previous decision, and from too few samples to give a sigma.
- sense_amp_block gives a first-stage gain at saeb of 1.9 at tt and 2.6 at ss, far below the plan's 50. The second stage still makes most of the decision, so its mismatch reaches the input.

## What is left

The parallel connection needs the input pair to work in saturation while the latch regenerates. With the data lines near vdd and latch pairs of at least 0.5 um, no sizing found here gives both. The next designs to try are a level shift whose output is reset while sae is low and biased from the data line's own charge instead of a static current, and a shorter latch length with its own review of the length mismatch.
