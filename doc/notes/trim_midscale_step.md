# Trim step between codes 15 and 16 in transient

The `preamp_op` bench measures a trim step of 1.05 mV between codes 15 and 16 at tt (schematic, DC operating points), and the operating point of the whole comparator agrees: the preamplifier outputs differ by -1.63 mV at code 15 and +1.63 mV at code 16 with the inputs shorted. The clocked comparator does not follow. Staircases of 0.1 mV steps in the comparator session at tt (schematic, no mismatch) put the trip point at +2.55 mV (code 13), +1.45 mV (code 14), +0.05 mV (code 15) and -0.05 mV (code 16). Codes 0 and 31 give +17.75 mV and -17.75 mV. So the step is about 1.1 mV away from mid-scale but only 0.1 mV across the mid-scale carry, where the 16-unit group and the four small groups change sides. The `comparator_speed` runs (schematic) find the trip at codes 15 and 16 at +0.35 and -0.35 mV at slow_cold, and at -0.05 and +0.05 mV at fast_hot, where the order is even reversed.

## Cause

Found in part. A probe of the comparator session at tt (schematic, 0.5 ns steps, input held) shows the preamplifier outputs settled to the DC values before each rising clock edge: -1.16 mV at code 15 with +0.15 mV in, +1.16 mV at code 16 with -0.15 mV in. Within 1.5 ns of the edge the StrongARM's gate charge pulls the output common mode down by 43 mV, and the difference jumps by +1.37 mV at code 15 and by -1.37 mV at code 16, to +0.20 mV and -0.20 mV. The latch decides within 3 ns on the kicked difference, in which most of the trim term is gone. The kick depends on the code's sign, so it comes through the trim DAC, whose PMOS steering switches run in weak inversion at about 0.5 V and leave each group node on a slow path to its output. Why the kick nearly cancels the trim term near mid-scale, while codes 0 and 31 keep their full span, is not found yet.

## Consequence and next step

The production procedure still finds a code whose count is nearest one half, so the trimmed residual stays small, but the residual near mid-scale is set by this dead zone and not by the step. The case stays on the list in `signoff/pending` until the comparator's dynamic trip is linear in the code. Probe the trim group nodes and the StrongARM drains across the rising clock edge at codes 15 and 16 first.
