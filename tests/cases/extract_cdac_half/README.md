# Netlists for the own extraction's rewrite

Made-up netlists in the form that Magic writes for the DAC half, for `tests/test_extract_cdac_half.py`.

| File | What it holds |
|---|---|
| `small.spice` | two bits, bit 0 a gain bit with its gate, enable devices and one chain device, one dummy, and 104.02 fF from `top` to `vss` |
| `garbled.spice` | a capacitor value that is no number, and no `.ends` |
