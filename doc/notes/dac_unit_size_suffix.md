# The model read the extracted DAC unit a trillion times too large

The first `adc_dc` run at fast_hot on the drawn DAC printed a unit of 2.5e13 um2, a held error of 0.000 mV at every level, and model codes that lagged the transistors' by two conversions (`model_error_lsb` = 904).

## Cause

The model reads the unit's size from the DAC half's cap_cmim lines for its mismatch and its scale. xschem writes `w=5.0e-6`, but Magic's extraction writes `w=5u`, and the reader took the number before the suffix and dropped the `u`. With a unit of 3.4e13 fF the model's top plates took forever to track, so each conversion held an input from two conversions before.

## Fix

`honsar/block_runs.py` reads SPICE numbers with their scale suffix and fails on a unit outside 1 um2 to 1e4 um2, which no cap_cmim of the kit has, rather than run on. The tests cover both forms and garbled numbers.
