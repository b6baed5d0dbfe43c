# Trim step between codes 15 and 16 in transient

The `preamp_op` bench measured a trim step of 1.05 mV between codes 15 and 16 at tt (schematic, DC operating points), and the operating point of the whole comparator agreed: the preamplifier outputs differed by -1.63 mV at code 15 and +1.63 mV at code 16 with the inputs shorted. The clocked comparator did not follow. Its trip moved only 0.1 mV across the mid-scale carry at tt, where the 16-unit group and the four small groups change sides, and at fast_hot codes 15 and 16 tripped in reverse order.

## Cause

Each of the five trim groups had one pair of steering switches of the same size (W 0.5 um, L 0.13 um), whatever its current. A probe of the comparator session at tt (schematic, inputs shorted, 0.1 ns steps) showed the preamplifier outputs settled at 0.509 V before the rising clock edge, and the five group nodes above them by the drop across their switch: 0.515 V for the 1-unit group up to 0.569 V for the 16-unit group. Within 1.5 ns of the edge the StrongARM's gate charge pulls the output common mode down by 45 mV. Each group node then follows through its switch and dumps a charge set by its own capacitance and swing, not by its current: in 3 ns the 1-unit node fell by 36 mV, the 16-unit node by 10 mV. At code 15 four groups dump into one output and one group into the other, so the kick's difference opposes the trim current's, and it was the same size with the opposite sign at code 16. In the 2 ns after the edge, while the latch decides, the output difference went from -1.63 mV to between +0.17 mV and -0.19 mV at code 15, and the mirror image at code 16.

## Fix

The trim DAC is now 31 identical unit cells, typed out by `scripts/make_trimdac.py`. Each cell is a unit PMOS source (W 1 um, L 7.5 um) with its own pair of steering switches; group k is 2^k cells on shared gate lines. Every charge in the DAC then scales with the group's current, and the kick adds to the trim term in proportion instead of cancelling it. The estimated wire loads on outp, outn and bias grow from 6, 6 and 8 fF to 12 fF each for the longer rows.

## Results

`trim_codes` finds the clocked trip at codes 0, 7, 8, 15, 16, 23, 24 and 31 with a coarse and a fine staircase each, and prints each carry step against the mean step (span / 31). Schematic, no mismatch:

| Corner | Mean step before | Carry ratios before (7-8, 15-16, 23-24) | Mean step after | Carry ratios after |
|---|---|---|---|---|
| tt | 1.14 mV | 0.43, 0.12, 0.43 | 1.25 mV | 1.00, 1.00, 1.00 |
| slow_cold | 0.91 mV | 0.78, 0.78, 0.78 | 0.95 mV | 1.00, 1.00, 1.00 |
| fast_hot | 1.46 mV | 0.38, -0.23, 0.38 | 1.60 mV | 1.00, 1.00, 1.00 |

The ratios are read to about ±0.1, the fine staircase's 0.1 mV against the step; a first run at tt with 0.05 mV steps read 0.96 at all three carries. The figures before are from the same bench on the netlist of the old trim DAC, run outside signoff with the same models (at tt with the first search's 0.05 mV steps). The clocked step is now larger than the DC step of `preamp_op` (1.06 mV at tt, 0.88 mV at slow_cold, 1.31 mV at fast_hot), because the kick's share grows with the code. At fast_hot the trip at codes 15 and 16 is ±0.80 mV, so the trimmed residual without mismatch is close to half of 1.6 mV there.
