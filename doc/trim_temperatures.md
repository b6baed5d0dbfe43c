# Trim at 27 C and 85 C with mismatch

The specification binds the trimmed residual at 1.08 V, slow, -20 C, where CI runs it with 40 mismatch samples. Finding S1 of the plan's review asks for the same trim at the other temperatures too, where the trim step differs. CI can't hold 80 more samples within its time, so `make trim-temperatures` runs the `trim` bench with 40 mismatch samples at tt (1.2 V, 27 C) and at fast_hot (1.32 V, 85 C), outside CI.

Each sample runs the production procedure on the extracted comparator and the extracted clock buffer (binary search on counts of 16 decisions with seeded noise, then the code of the two around the flip whose count is nearer half), and then reads its residual with one staircase of 0.1 mV steps about the procedure's estimate. The seeded noise is the comparator's whole estimate, the preamplifier's `.noise` and the StrongARM pair's term in quadrature, as the noise row has it (finding Q3 of the design review); it reads 0.178 mV to 0.180 mV at tt and 0.199 mV to 0.201 mV at fast_hot over the samples.

## Results

Run of `make trim-temperatures JOBS=4` on 26 December 2026, on the sources of commit a88ee65 (its comparator, clock buffer and trim code): 28 minutes on 4 cores, 104 CPU-minutes for 80 samples and the two nominal runs. Failures are listed, not left out.

| Corner | Within 1 mV | Within 0.5 mV | Largest residual | Mean residual | Residual without mismatch |
|---|---|---|---|---|---|
| tt, 27 C | 40 of 40 | 29 of 40 | 0.88 mV | 0.37 mV | 0.48 mV |
| fast_hot, 85 C | 35 of 40 | 23 of 40 | 1.12 mV | 0.44 mV | 0.82 mV |

At 85 C five samples missed 1 mV: samples 10, 14 and 16 at code 15 (1.02, 1.12 and 1.02 mV) and samples 24 and 35 at code 14 (1.02 and 1.12 mV). The share within 1 mV there is 0.875, below the 0.95 that the specification asks at slow_cold. The run before this one, on commit 2fa9bd9 with the clock buffer still schematic and the noise sized from the preamplifier alone (0.18 mV at fast_hot), read 37 of 40 at fast_hot and 40 of 40 at tt.

## What the misses show

Every miss is a tie of saturated counts: the count at the lower of the two codes around the flip was 0 of 16 and at the upper one 16 of 16 (codes 15 and 16 for samples 10, 14 and 16; codes 14 and 15 for samples 24 and 35). Both counts are then equally far from half, the procedure keeps the lower code, and its estimate of the residual is only the bound that a count of none gives, 0.37 mV at 0.20 mV of noise. The staircase read 1.02 mV to 1.12 mV there, so the upper code would have left about 0.3 mV to 0.5 mV. The sample without mismatch is such a case too (0.37 mV estimated, 0.82 mV read).

The clocked trim step at fast_hot is about 1.4 mV to 1.6 mV, and a count of 16 decisions stays at none or all beyond about two noise sigmas, so whenever the trip at the lower code lies between about 0.4 mV and the step less 0.4 mV, the counts can't tell which code is nearer. The larger noise of Q3 narrows that blind band only a little (0.4 mV against 0.33 mV at each end), so sizing the noise right did not remove the ties, and with a different draw of the seeded noise two more samples fell just over 1 mV. The same ties make the misses of the 0.5 mV stretch row at slow_cold in CI.

A tie break that is not blind needs counts that still tell something further from the trip, so more decisions at the two codes when both are saturated (48 more at each, in the plan's section "On-chip trim"). It is listed in `signoff/pending` as `trim_yield_hot`, and it is the first step of the on-chip trim, the next piece of work.
