# Residual staircase sent back and forth

When the trim bench's residual staircase was centred on the procedure's estimate instead of on zero, its test with 0.3 mV of noise and estimates up to 1 mV off failed in 10 of 200 cases with "no fine staircase of 4 holds the trip".

## Cause

With the trip near one end of a staircase, a noisy end decision called it "below"; the staircase moved down by its whole span, where the other end then called it "above", and it moved back up. Four moves never settled.

## Fix

`bracketing_staircase` moves by half a span when the move before went the other way, which centres the next staircase on the end that both shared. A staircase that brackets its trip at the first try, or moves one way only, is unchanged, so the other benches read the same trips. `tests/test_trim_codes.py` keeps the 200 cases, now with the estimate off by up to 1 mV either way.
