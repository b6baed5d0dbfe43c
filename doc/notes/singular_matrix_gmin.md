# A planted fault stopped the model on a warning that ngspice had solved

The planted fault `tgate_outer_nmos_width`, run by hand at slow_cold on the drawn cells, ended the `model` bench with "the dac_bit_steps run failed (exit 0, Warning: singular matrix: check node xadc.xvcm.net_5_25_33)", so the row it aims at had no value rather than a missed one.

## Cause

The extracted divider holds pieces of metal tied to nothing but wire capacitance, and the operating point of that deck met a singular matrix. ngspice then ran its dynamic gmin stepping, which completed, and the transient went on to the end. `honsar/ngspice.py` took every "singular matrix" line as fatal.

## Fix

A singular matrix counts as fatal unless ngspice reports within the next lines that its gmin or source stepping completed. Stepping that fails, and every other fatal message, still fail the run. With that, the same fault run read 55.82 dB against the 57 dB of `sndr`.
