# vcm sagged under the switch leakage at fast_hot

The first `vcm_load` run of the drawn divider (eight rhigh segments of 0.5 um × 120 um, 390 kohm each, 780 kohm at vcm) gave `error_mv` = 2.94 mV at tt and 24.3 mV at fast_hot, against the 5 mV of `vcm_error` (extracted divider, schematic T-switches, 16 conversions of a full-scale sine).

## Cause

In hold, each middle node sits on vcm. On the side whose input is near 0 V, the outer NMOS has its gate and its source at 0 V and 0.45 V across it. At fast_hot a 45 um, 0.3 um device of one finger, as the schematic then gave it, leaks 1.15 uA there (ngspice, ff, 85 C, Vgs = 0, Vds = 0.45 V). On the other side the outer PMOS's source junction is forward biased by 0.45 V into its well on the middle node and returns most of it, but the difference still pulled vcm down by 116 mV over one hold of a full-scale input. With 2.7 pF on 780 kohm (2.1 us), vcm had recovered only to -24 mV by the end of the next tracking phase.

| Segment length | At vcm | `error_mv` at fast_hot |
|---|---|---|
| 120 um | 780 kohm | 24.3 mV |
| 60 um | 390 kohm | 6.87 mV |
| 30 um | 195 kohm | 1.04 mV |

The lengths were tried on the extracted netlist with the segment length edited, at fast_hot.

## Fix

The segments are 30 um long, so the divider draws 1.15 uA from vref at tt instead of 0.29 uA. The decoupling is unchanged. `signoff run signoff/honsar_vcm.toml` (with the T-switch schematic of its final sizing, see the note on the T-switch's finger width) gave:

| Corner | `error_mv` |
|---|---|
| tt | 0.44 mV |
| slow_cold | 2.24 mV |
| fast_hot | 0.80 mV |

At slow_cold the error comes from the start of tracking instead. The vcm switch and the outer gate share their drive signals, so for a moment both conduct and the input drives vcm directly; the kick has not died away by the end of tracking. If you need more margin there, give the vcm switch a drive that opens it before the outer gate closes. vcm still sags inside a hold of a full-scale input at fast_hot; the row judges it only at the sampling instants.

## Noise

`.noise` of the extracted divider alone, fed from an ideal 0.9 V at tt, shows that the kit's rhigh model makes noise:

| Figure | Value | Expected |
|---|---|---|
| Density at 100 kHz | 54.4 nV/√Hz | 56.9 nV/√Hz, 4kT·195 kohm, less the pole at 300 kHz |
| Density at 10 Hz | 523 nV/√Hz | above thermal: the model's flicker noise |
| Total, 1 Hz to 10 GHz | 39.7 uV rms | 38.9 uV, kT/C of 2.74 pF |

If you lengthen the segments to save reference current, rerun `vcm_load` at fast_hot first.
