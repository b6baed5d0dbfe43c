# Extracted Cp of the DAC half holds a share that the layout does not have

The drawn DAC half passed LVS at the first try, but on its extracted netlist `dac_step` read a bit-8 step 0.48% short of vref/2 at tt, against ±0.05% for `dac_gain_error_low` and `dac_gain_error_high`. The top-plate parasitic rose from 1.94 units (schematic DAC) to 6.94 units of the 5 um unit. The extracted half carries a capacitor from `top` to `vss` of 85 fF to 115 fF, depending on how the grid is drawn.

| Layout of the half, unit 5 um | `top` to `vss` in the extracted half |
|---|---|
| Generator's full contact, strips on every row and column | 104.0 fF |
| As above, with a Metal2 plate on the unit's own bottom net under each unit | 100.6 fF |
| 1.2 um contacts, strips on every row and on two columns | 114.9 fF |
| Full contacts, strips on every row and on two columns (drawn now) | 85.4 fF |

## Cause

Magic's extraction rules for the kit give TopMetal1 5.649 aF/um² and 37.4 aF/um of edge to the substrate. Over a MIM, as over Metal5, Magic takes the area term away but keeps most of the edge term (34.8 aF/um over a MIM and 32.1 aF/um over Metal5, for a plate alone). So the 85.4 fF from `top` to `vss` is edges: TopMetal1 fringe to the substrate, about 56 fF, of which 10.6 fF is over the MIMs and would go with Metal5 in their place, and the top plate's coupling to the dummies' top plates, which are on vss, 28.8 fF. Nothing drawn under the array takes the fringe (the Metal2 plates moved 3 fF of 104 fF).

The share grows with the TopMetal1 over the array, which grows with the unit, so a larger unit does not bring Cp back to 2·Cu on the extracted DAC. A trial with a 9.4 um unit (Cu about 134 fF, chosen so that 2·Cu equals the 6.94 units read at 5 um) read Cp of 3.76 of its units and a gain error of -0.171% at tt, at 2.4 times the area and 3.5 times the reference charge.

| Corner | `dac_step.gain_error_pct`, extracted half, 5 um unit | Cp, units |
|---|---|---|
| slow_cold | -0.416% | 6.28 |
| tt | -0.480% | 6.94 |
| fast_hot | -0.566% | 7.83 |

Cp is `dac_step.parasitic_units` (2·0.9·256/step − 1022, in units of the unit with its own wiring). Of the 6.94 units at tt, the two halves' `top` to `vss` capacitors make 2 × 85.4 fF, about 4.4 units; the extracted switches, the comparator and the 10 fF top-level load make the rest.

## Fix

None in the layout, and none by the extraction. The share that Magic gives TopMetal1 over the MIMs and the chip does not have is 10.6 fF a half, not 85 fF: Magic already takes TopMetal1's area term away over a MIM, and the rest of the capacitor is the top plate's coupling to the dummies' top plates and TopMetal1 fringe that Metal5 does not take either. Both configurations now simulate the project's own extraction without that share, and Cp reads 6.06 to 7.56 units on it; a unit large enough for Cp = 2·Cu breaks `tracking_harmonics`. See note "The DAC half's own extraction" for the measurement, the figures and the next step.
