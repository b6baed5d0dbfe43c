# Top-plate parasitic depends on the direction of the step

The `model` bench reads the top-plate parasitic Cp from a bit-8 step on the held top plates, with the comparator in reset. At tt the P side gave 1.49 units when its top plate fell from 0.45 V to 0.225 V (its a half to vss) and 2.30 units when it rose to 0.675 V (its b half to vref). The N side gave 1.51 and 2.34 units. `dac_step`, which moves both sides at once, reads 1.92 units.

## Cause

Cp is mostly the gate charge of the preamplifier's PMOS input pair, which is large-signal. A rising gate turns its side of the pair off and moves the charge under the gate, so the charge moved per volt differs on the two sides of 0.45 V.

## Fix

Every DAC move takes one top plate down and the other up, so the differential step holds one falling and one rising Cp, and their mean stands for both sides to first order. The bench moves bit 8 once, P down and N up, and the model takes the mean of the two readings for each side (1.915 units at tt, 1.698 at slow_cold, 2.262 at fast_hot). With that mean the model's codes of `adc_dc`'s eight inputs agreed with the transistor codes at tt, slow_cold and fast_hot. A curve of Cp over the top-plate voltage would be the next step if a later change breaks that agreement.
