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

The clocked trim step at fast_hot is about 1.6 mV, so a code chosen exactly still leaves up to 0.8 mV. The misses come from a second term. The procedure's own estimate of the residual, from the count at the chosen code, was 0.33 mV for all three failing samples, while the staircase read 1.1 mV to 1.2 mV. On average the staircase reads 0.26 mV more than the count's estimate at fast_hot and 0.16 mV more at tt, and the sample without mismatch shows the same gap at fast_hot (0.33 mV estimated, 0.8 mV read). Decisions with the inputs held and decisions on a rising staircase therefore do not trip at the same input. The cause is not found. A memory of the previous decision in the StrongARM or the SR latch would give this sign, since every decision below the trip on a rising staircase is a 0. It stays listed in `signoff/pending` as `trim_yield_hot`.

If you look into it, compare a rising and a falling staircase at the chosen code of sample 35 at fast_hot first; their difference is twice the hysteresis, if that is the cause.
