# Model codes one LSB off at fast_hot

The first cut of `model_error_lsb` in `adc_dc` gave the model's comparator the residual that the trim procedure estimates from its own count at the chosen code. At fast_hot the transistors converted the inputs at -790, -530 and -270 mV one code low (61, 209, 357), and the model did not (62, 210, 358), so `model_error_lsb` read 1 LSB, at the row's limit.

## Cause

The count at the chosen code was 0 of 16, which bounds the residual only, at about two sigma of the noise (+0.33 mV at fast_hot). The `model` bench's staircase read the trip at that code as +0.80 mV. The rest of the shift is the DAC's gain, 0.025% high at fast_hot, which moves the negative inputs down and the positive ones up. With the trip at +0.8 mV the model gave all eight codes of the transistors.

## Fix

After the trim, `adc_dc` turns its seeded noise off and reads the trip at the chosen code with a coarse staircase of 0.5 mV, 1 mV either side of the count's estimate, and a fine one of 0.1 mV. It then reads +0.83 mV at fast_hot and +0.50 mV at tt, and `model_error_lsb` reads 0 at both. The staircases add about 20 s of CPU a corner, and the model's DAC and switch runs about 6 s.
