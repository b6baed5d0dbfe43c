# T-switch distortion at slow_cold

Both T-switches tracking a full-scale 10 kHz sine onto the DAC gave harmonics of 0.867 mV rms at slow_cold (HD3 1.16 mV peak) in the `tracking` bench (schematic, first-cut switch, 22.8 pF DAC), against 0.072 mV at tt. With quantization and noise that leaves about 55.7 dB, below the 57 dB of the SNDR row.

## Cause

A DC sweep of the on-resistance at slow_cold split it into its two gates. The inner gate (NMOS 2 um, PMOS 8 um) went from 0.55 kohm at 0 V to 5.3 kohm at 0.55 V, and the outer one from 0.1 kohm to 1.7 kohm. Near 0.55 V the NMOS has 0.53 V of gate drive and is off, and the PMOS has 0.55 V against a threshold raised by its well on avdd. The differential error follows R(v) + R(0.9 V − v), whose even part turns the tracking lag into third-order distortion.

## Fix

Three changes, each tried on the `tracking` bench at slow_cold before the next:

| Step | Change | Harmonics at slow_cold |
|---|---|---|
| 1 | Both PMOS wells on the middle node, outer gate 30/42 um, inner 3/12 um (22.8 pF) | 0.238 mV |
| 2 | Inner gate 4/16 um, unit grown to 38.3 fF for the gain error (39.2 pF) | 0.286 mV |
| 3 | Outer NMOS 45 um, its gate drivers 6 um and 3 um | 0.237 mV |

A wider outer PMOS made it worse (63 um gave 0.252 mV), because its junction on the input node is itself nonlinear behind the 500 ohm source. The outer gate costs nothing in hold, since its leakage and charge go to the middle node. The inner gate is set by `switch_hold_error` at fast_hot, which reads 0.372 LSB with the larger DAC.

The PMOS wells on the middle node are forward biased by up to 0.45 V toward the top plate in hold. That current is in the measured droop. If you enlarge the inner gate, recheck `switch_hold_error` at fast_hot before `tracking` at slow_cold.
