# Comparator decisions need trtol 1

To cut the CI's CPU time, the XSPICE bridge that loads the comparator's outputs in `benches/comparator_fixture.inc` was replaced by capacitors of the logic's pin capacitance. One count of 16 decisions on the extracted comparator at slow_cold then took 12 s instead of 19 s.

## Cause

ngspice cuts the transient's trtol from 7 to 1 for the whole deck when an XSPICE device is present. Without the bridge it stays at 7, and the truncation error it allows moves a decision near the trip point: a 0.1 mV staircase at trim code 19 (slow_cold, sample 2) turned from 0 to 1 at -0.45 mV, back to 0 at -0.15 mV, then to 1 again, where the bridge's deck, the capacitors with `.option trtol=1`, and the bridge's deck at reltol 1e-4 all turned once, between -0.35 mV and -0.25 mV. The two trim samples tried chose the same codes but their residuals moved by up to 0.3 mV.

## Fix

The bridge stays, and the fixture says why. With trtol at 1 the capacitors took as many iterations as the bridge (15073 against 15901), so they gain nothing. The "Reducing trtol to 1" line in a comparator log is expected.

A second try kept the bridge and raised ngspice's trtol for XSPICE decks to 3 (`.option xtrtol=3`). It took about 20% fewer iterations, but the trip points of `trim_codes` at slow_cold moved by up to 0.2 mV against trtol 1 (code 0: 13.25 against 13.05 mV, code 16: -0.43 against -0.52 mV), so it was not used either.
