# Trim at 27 C and 85 C with mismatch

The specification binds the trimmed residual at 1.08 V, slow, -20 C, where CI runs it with 40 mismatch samples. Finding S1 of the plan's review asks for the same trim at the other temperatures too, where the trim step differs. CI can't hold 80 more samples within its time, so `make trim-temperatures` runs the `trim` bench with 40 mismatch samples at tt (1.2 V, 27 C) and at fast_hot (1.32 V, 85 C), outside CI.

Each sample runs the production procedure on the extracted comparator (binary search on counts of 16 decisions with seeded noise sized from `.noise`, then the code of the two around the flip whose count is nearer half), and then reads its residual with a coarse staircase and a fine one of 0.1 mV steps.

## Results

Run of `make trim-temperatures` on the sources of commit 2fa9bd9, on 8 cores, about 30 minutes. Failures are listed, not left out.

| Corner | Within 1 mV | Within 0.5 mV | Largest residual | Mean residual | Residual without mismatch |
|---|---|---|---|---|---|
| tt, 27 C | 40 of 40 | 26 of 40 | 0.8 mV | 0.40 mV | 0.6 mV |
| fast_hot, 85 C | 37 of 40 | 24 of 40 | 1.2 mV | 0.49 mV | 0.8 mV |

At 85 C three samples missed 1 mV (samples 14 and 16 at code 15 with 1.1 mV, sample 35 at code 14 with 1.2 mV), so the share within 1 mV there is 0.925, below the 0.95 that the specification asks at slow_cold. At 27 C every sample is within 1 mV.

## What the misses show

The clocked trim step at fast_hot is about 1.4 mV to 1.6 mV, so a code chosen exactly still leaves up to 0.7 mV to 0.8 mV. In all three failing samples the count at the lower of the two codes around the flip was 0 of 16 and at the upper one 16 of 16 (samples 14 and 16 at codes 15 and 16, sample 35 at codes 14 and 15). Both counts are then equally far from half, the procedure keeps the lower code, and its estimate of the residual is only the bound that a count of none gives, 0.33 mV at 0.18 mV of noise. The staircase read 1.1 mV to 1.2 mV there, so the upper code would have left about 0.2 mV to 0.4 mV. The sample without mismatch is such a case too (0.33 mV estimated, 0.8 mV read).

A count of 16 decisions stays at none or all beyond about two noise sigmas, so whenever the trip at the lower code lies between about 0.33 mV and the step less 0.33 mV, the counts can't tell which code is nearer, and the choice leaves up to the step less 0.33 mV, 1.0 mV to 1.3 mV at fast_hot. The same blind choice explains why the staircase reads more than the estimate on average: the estimate of a saturated count is a bound, and the lower code always leaves a positive residual. An earlier reading of these records took the gap for a difference between held and rising inputs; the counts show no need for one, and no rising against falling staircase has been run. The same ties make the three misses of the 0.5 mV stretch row at slow_cold in CI.

A tie break that is not blind needs counts that still tell something further from the trip, so more decisions at the two codes when both are saturated: with 64 decisions a count stays at none or all only beyond about 2.3 sigmas, which would leave at most about 0.96 mV at fast_hot. It is listed in `signoff/pending` as `trim_yield_hot`, not yet tried.
