# Track lines held at 1 V in the decks without the logic

The first `dac_step` on the schematic read the gain falling from +0.001% at gain code 0 to -0.22% at code 15, where 15 units should raise it by 1.5%. The probe showed `track3` at 1.0 V throughout, and the gain units tracking only after the sampling instant.

## Cause

`benches/track_from_sample.inc` wrote each line as `v={bit of gain_code}*v(sample)`. ngspice evaluates the braces when it reads the deck, and the B-source took the constant alone, so every set track line sat at 1 V (the bit) whatever `sample` did. At 1 V the chain of each gain bit sits near its threshold, and the gain units' gates were half on through hold.

## Fix

The include sets each bit as a parameter, `.param track_bit3={...}`, and the B-source multiplies by its name, `v=track_bit3*v(sample)`. `dac_step` on the schematic then read +0.0012% at code 0 and +1.4849% at code 15, against +1.487% from 1024/(1022 + Cp - 15) with Cp of 2 units.

If you write a B-source that mixes a parameter expression with node voltages, probe it once: braces never hold a node voltage.
