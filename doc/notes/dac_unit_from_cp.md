# DAC gain error from a unit set at tt alone

The first cut used a 3.8 um cap_cmim unit (22.3 fF) while `dac_step` read the top-plate parasitic Cp as 2.8 units at tt and 3.4 at fast_hot (schematic). The bit-8 step was then 0.075% short at tt and 0.138% at fast_hot, against the ±0.05% of `dac_gain_error_low` and `dac_gain_error_high`. A sine at fast_hot with the trim code left at 15 showed every code error positive, up to +1.3 LSB, most of it this gain term.

## Cause

Cp is mostly the gate charge of the preamplifier input pair and the junctions of the inner switch. It does not scale with the cap_cmim corner, and it moves by about 0.6 units from tt to fast_hot, so a unit chosen for 2·Cu = Cp at tt leaves the whole spread on one side.

## Fix

The unit is now 5.0 um square (about 38.3 fF), so 2·Cu sits near the middle of Cp over the corners. Widening the inner switch for the tracking distortion (see the switch distortion note) added to Cp, so the unit was set after that change, in two steps: 4.8 um gave -0.051% at fast_hot, and 5.0 um gives the figures below. The DAC drivers grew with the unit (6.4 um and 2.4 um for the bit-8 half) to keep their settling.

| Corner | Cp, units | Gain error | dac_settle_ns |
|---|---|---|---|
| slow_cold | 1.68 | +0.031% | 38.7 |
| tt | 1.92 | +0.0075% | 27.1 |
| fast_hot | 2.33 | -0.032% | 18.0 |

These are `dac_step` and `switch` at each corner on the schematic, with the comparator's first-cut schematic attached. The larger DAC draws about 1.7 times the reference current of the first cut. If you change the comparator's input pair or the inner switch, rerun `dac_step` at slow_cold and fast_hot first, since Cp follows both.
