# Preamplifier common mode above its window at a crossing

The first run of `make crossings` (commit b7813ec) read the preamplifier's output common mode as 0.559 V at ss, 1.08 V, 85 C, against the 0.55 V upper limit of `preamp_common_mode_high` (finding R3). Every other row was met at every crossing, and the comparator still resolved in 6.1 ns there.

## Cause

The output common mode is the Vgs of the NMOS diode loads at their current. It is highest with slow devices and hot, where the mobility falls more than the threshold, a pairing that the sign-off corners never make. Over the crossings it spread from 0.465 V to 0.559 V, 94 mV of the 100 mV window, with the loads 1.2 um wide.

## Fix

The loads are 1.3 um wide (two drawn pieces of 0.65 um each), which lowers Vgs by about 10 mV. On the schematic `preamp_op` then reads 0.455 V to 0.544 V over the crossings and 0.472 V to 0.526 V over the sign-off corners, and the gain falls to 2.91 at its lowest (ff devices with wcs passives) against the 2.8 of `preamp_gain`. The drawn comparator passed DRC and LVS with the wider pieces.

The window now has 5 mV to spare at each end. If you change the loads' length or the trim current, run `make crossings` and read both common-mode rows at ff, 1.32 V, -20 C and at ss, 1.08 V, 85 C first.
