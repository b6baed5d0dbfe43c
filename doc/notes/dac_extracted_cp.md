# Extracted Cp of the DAC half holds a share that the layout does not have

The drawn DAC half passed LVS at the first try, but on its extracted netlist `dac_step` read a bit-8 step 0.48% short of vref/2 at tt, against ±0.05% for `dac_gain_error_low` and `dac_gain_error_high`. The top-plate parasitic rose from 1.94 units (schematic DAC) to 6.94 units of the 5 um unit. The extracted half carries a capacitor from `top` to `vss` of 85 fF to 115 fF, depending on how the grid is drawn.

| Layout of the half, unit 5 um | `top` to `vss` in the extracted half |
|---|---|
| Generator's full contact, strips on every row and column | 104.0 fF |
| As above, with a Metal2 plate on the unit's own bottom net under each unit | 100.6 fF |
| 1.2 um contacts, strips on every row and on two columns | 114.9 fF |
| Full contacts, strips on every row and on two columns (drawn now) | 85.4 fF |

## Cause

Magic's extraction rules for the kit give TopMetal1 5.649 aF/um² and 37.4 aF/um of edge to the substrate. Over a MIM, as over Metal5, Magic takes the area term away but keeps most of the edge term (34.8 aF/um over a MIM and 32.1 aF/um over Metal5, for a plate alone). So the 85.4 fF from `top` to `vss` is edges: TopMetal1 fringe to the substrate, about 56 fF, of which 10.6 fF is over the MIMs and would go with Metal5 in their place, and the top plate's coupling to the ring dummies, which are on vss. Nothing drawn under the array takes the fringe (the Metal2 plates moved 3 fF of 104 fF).

The share grows with the TopMetal1 over the array, which grows with the unit, so a larger unit does not bring Cp back to 2·Cu on the extracted DAC. A trial with a 9.4 um unit (Cu about 134 fF, chosen so that 2·Cu equals the 6.94 units read at 5 um) read Cp of 3.76 of its units and a gain error of -0.171% at tt, at 2.4 times the area and 3.5 times the reference charge.

| Corner | `dac_step.gain_error_pct`, extracted half, 5 um unit | Cp, units |
|---|---|---|
| slow_cold | -0.416% | 6.28 |
| tt | -0.480% | 6.94 |
| fast_hot | -0.566% | 7.83 |

Cp is `dac_step.parasitic_units` (2·0.9·256/step − 1022, in units of the unit with its own wiring). Of the 6.94 units at tt, the two halves' `top` to `vss` capacitors make 2 × 85.4 fF, about 4.4 units; the extracted switches, the comparator and the 10 fF top-level load make the rest.

## Fix

None in the layout, and none by the extraction. The share that Magic gives TopMetal1 over the MIMs and the chip does not have is 10.6 fF a half, not 85 fF: Magic already takes TopMetal1's area term away over a MIM, and the rest of the capacitor is the top plate's coupling to the dummies' top plates and TopMetal1 fringe that Metal5 does not take either. Both configurations now simulate the project's own extraction without that share, and Cp reads 6.06 to 7.56 units on it; a unit large enough for Cp = 2·Cu breaks `tracking_harmonics`. See note "The DAC half's own extraction" for the measurement, the figures and the next step.

## Ring dummies without a whole top plate

Each ring dummy used to be a unit, with the unit's 4.6 um TopMetal1 plate 2.4 um from the edge units' plates and 1.64 um from their grid arms. A ring dummy is now painted by the layout script:

| Layer of a ring dummy | Drawn now | Why |
|---|---|---|
| Metal5 and MIM | as a unit's, at the unit pitch | the edge units see the inner ones' surroundings in the layers that set Cu |
| TopMetal1 | one 1.64 um wide patch over a single MIM contact on the far side, joined to the tie | the least TopMetal1 that holds the MIM contact (TM1.a); 4.9 um from the nearest arm |
| Tie | TopVia1 to the dummy's own Metal5 outside the MIM, as before | both plates on vss |

The edge units keep their arms, the inner dummy keeps the whole unit (its neighbours are units of bits 0, 1 and 3), and the bit map is untouched. The extracted capacitances from `top` to each bit's bottom plate did not change in their sixth digit.

| Figure | Before | After | Run folder (before, after) |
|---|---|---|---|
| `top` to `vss` of the half, Magic | 85.44 fF | 72.15 fF | `make all` (extract_cdac_half's print) |
| `top` to `vss` of the half, own extraction | 74.81 fF | 63.03 fF | `make all` |
| Cp at slow_cold | 8.19 units, -0.601% | 7.63 units, -0.547% | build/work_cdac3/before_slow_cold, after_slow_cold |
| Cp at tt | 6.58 units, -0.445% | 5.98 units, -0.387% | build/work_cdac3/before_tt, after_tt |
| Cp at fast_hot | 7.43 units, -0.528% | 6.76 units, -0.463% | build/work_cdac3/before_fast_hot, after_fast_hot |
| `function_typical`, adc_run at tt | 2.39 LSB | 2.34 LSB (limit 2) | earlier run, build/work_cdac3/after_adc_run_tt |
| `dc_accuracy`, adc_dc at fast_hot | 3 LSB | 2 LSB (limit 2) | earlier run, build/work_cdac3/after_adc_dc_fast_hot |
| Largest bit-weight error, dac_weights, worst of three corners | | 0.063 LSB at slow_cold (limit 0.25) | `signoff run signoff/honsar_cdac_half.toml` |

Cp and the gain error are `dac_step.parasitic_units` and `dac_step.gain_error_pct` from `signoff sim signoff/honsar.toml dac_step --corner CORNER`. The "before" row of `dac_step` was measured again on the same checkout just before the change; slow_cold then read 8.19 units, not the 6.06 of note "The DAC half's own extraction", since other cells had changed since that run.

The cut is 11.8 fF a half, not the 28.8 fF that the copy with the dummies' ties taken away suggested. That copy kept the dummies' TopMetal1, floating, where it still shields the edge units' fringe. With the TopMetal1 gone, Magic gives the same edges a fringe to the dummies' Metal5 and to the substrate instead:

| Trial copy, own extraction | `top` to `vss` |
|---|---|
| Ring dummies as drawn now | 63.03 fF |
| Ring dummies of Metal5 alone (no MIM, no TopMetal1) | 62.30 fF |
| Inner dummy drawn as a ring dummy too | 62.62 fF |
| No arms on the edge units | 61.82 fF |
| Grid strips 1.64 um instead of 1.7 um | 63.05 fF |

So no more than 0.7 fF of the ring's coupling is left, and the rest of `top` to `vss` is Magic's TopMetal1 fringe over the 10,200 um of the grid's edges, about 6 aF/um. The inner dummy and the arms stay: 0.4 fF and 1.2 fF are not worth the changed surroundings of bits 0 to 3 and of the edge units.

If you take this further, the DAC half has little left to give: look at the switches and the comparator, which make 2.85 units of Cp at tt with no `top` to `vss` in the halves.
