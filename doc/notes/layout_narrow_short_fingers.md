# Narrow drivers of 0.13 um length failed M1.b and M1.d

The first drawn DAC half failed the kit's DRC with 20 errors of M1.b and 2 of M1.d, all in the row of drivers; the capacitor array had none.

| Rule | Where | Cause |
|---|---|---|
| M1.b | NMOS of 0.15 um width, bits 0 to 4 | The extra Metal1 that the comparator's script adds to each stripe of a finger under 0.3 um reaches 0.15 um above the stripe, 0.1 um below the gate pad, which at 0.13 um length sits between the two stripes |
| M1.d | PMOS of 0.4 um width, bit 4 | A stripe of a 0.4 um finger holds under 0.09 um² of Metal1, and the comparator's script adds Metal1 only under 0.35 um |

The comparator never met either: its fingers under 0.3 um are 1 um or 2 um long, and it has no 0.4 um finger.

## Fix

`layout/honsar_cdac_half.tcl` puts the extra Metal1 of a finger under 0.3 um wholly below the stripe (0.45 um down), and gives every finger under 0.6 um its extra Metal1. The deck then reported no error. If you draw a finger of 0.13 um length and under 0.6 um width elsewhere, copy these two rules rather than the comparator's.
