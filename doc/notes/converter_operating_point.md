# Converter decks found their operating point only by transient fallback

`adc_run` and the held-input deck of `adc_dc` logged failed dynamic and true gmin stepping and source stepping, then "Transient op started". The run went on from that point, so its start was whatever the fallback left.

## Cause

The SAR logic holds `sample` low in reset, so at the operating point both top plates and their 1022 units a side hang on open switches and capacitors. With no DC path, the Newton iteration has no unique answer there.

## Fix

`benches/adc_bridges.inc` sets `.option rshunt=1e12`, a leakage of 1 Tohm from every node to ground. The operating point then converges at once, with the top plates at 73.5 mV in reset, as the fallback had found them. At tt `adc_run` gave the same error (0.5631 LSB) and 14.458 uA against 14.460 uA before. Over a conversion the shunt moves a held top plate by under 0.1 uV.
