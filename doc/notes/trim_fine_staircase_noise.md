# Residual staircase lost its trip under the trim's noise

The first run of `make trim-temperatures` after the comparator benches moved to a coarse and a fine staircase stopped 9 of 40 samples at tt and 15 of 40 at fast_hot with "the trip point lies outside the staircase".

## Cause

The trim bench gives every decision a seeded input noise sized from `.noise`, 0.16 mV rms at tt and 0.18 mV to 0.3 mV at fast_hot. The fine staircase spanned only 0.3 mV either side of the coarse trip, about two sigmas, so its first decision was often already a 1 or its last still a 0. The coarse staircase was judged by whether all its decisions agreed, which a single noisy flip near an end also defeats.

## Fix

A staircase is now judged by its two end decisions, and one that misses is moved by its span, or widened about its middle where both ends are wrong, up to four times. The trim bench's fine staircase spans 1 mV either side of the coarse trip. `tests/test_trim_codes.py` runs the search on 200 residuals with 0.3 mV of noise; with the old span 15 of them failed, with the new one none does. The noiseless benches (`comparator_speed`, `trim_codes`) keep their short fine staircases.
