# Trim step between codes 15 and 16 in transient

The `preamp_op` bench measures a trim step of 1.05 mV between codes 15 and 16 at tt (schematic, DC operating points), and the operating point of the whole comparator agrees: the preamplifier outputs differ by -1.63 mV at code 15 and +1.63 mV at code 16 with the inputs shorted. The clocked comparator does not follow. Staircases of 0.1 mV steps in the comparator session at tt (schematic, no mismatch) put the trip point at +2.55 mV (code 13), +1.45 mV (code 14), +0.05 mV (code 15) and -0.05 mV (code 16). Codes 0 and 31 give +17.75 mV and -17.75 mV. So the step is about 1.1 mV away from mid-scale but only 0.1 mV across the mid-scale carry, where the 16-unit group and the four small groups change sides.

## Cause

Not found yet. The operating point rules out the steering logic and the trim pins. A decision at a held input of +0.15 mV at code 15 is 1 in every cycle, although the preamplifier output is -1.16 mV before the clock edge, so the latch is acting on something other than the settled output difference. The suspects are the StrongARM's common-mode kickback (128 mV into 40 kohm in `latch_speed`) acting on the trim groups' internal nodes, whose PMOS steering switches run in weak inversion at 0.5 V, and a decision memory in the StrongARM reset.

## Consequence and next step

The production procedure still finds a code whose count is nearest one half, so the trimmed residual stays small, but the residual near mid-scale is set by this dead zone and not by the step. The case stays on the list in `signoff/pending` until the comparator's dynamic trip is linear in the code. Probe the trim group nodes and the StrongARM drains across the rising clock edge at codes 15 and 16 first.
