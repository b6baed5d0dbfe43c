# CI over its CPU budget with the gain units

CI must stay within 100 CPU-minutes on a machine where `comparator_offset` takes 14, because a 2-core machine twice as slow as this one would otherwise pass CI's 120-minute limit (review case S2). Here `comparator_offset` takes 13.1 CPU-minutes, so the budget is about 94. The clean-clone run of commit d0f1daf took 24 min 43 s and 150.2 CPU-minutes on 8 cores, against 135.6 in the run of commit 91734dc before the gain units.

| Bench or check | 91734dc | d0f1daf | What moved it |
|---|---|---|---|
| `trim` | 54.7 | 47.3 | noise record at 0.5 ns steps, residual by bisection |
| `adc_dc` | 17.9 | 34.8 | gain units in the converter, three gain runs a corner, trip by bisection |
| `comparator_offset` | 13.7 | 13.1 | nothing |
| `adc_run` | 4.0 | 10.5 | gain units in the converter, two gain runs |
| `dac_weights` | 4.4 | 8.6 | gain units in the half |
| planted faults | 5.4 | 7.2 | a fourth entry, the width slip against `tracking_harmonics` |
| `model` | 3.2 | 3.9 | gain units, three gain runs a corner, trips by bisection |
| `trim_codes` | 4.6 | 3.6 | trips by bisection |
| `vcm_load` | 2.9 | 3.2 | gain units, 50 ns largest steps |
| `switch` | 0.9 | 2.0 | gain units in the DAC side |
| `tracking`, both configurations | 5.2 | 2.8 | 50 ns largest steps, gain units |
| `comparator_noise` | 2.6 | 0.5 | noise record at 0.5 ns steps |
| `clock_edges` | 4.0 | 0.5 | 200 ps largest steps |
| the rest, builds and tests included | 12.1 | 12.2 | |

## Cause

The gain units put 12 devices on each of bits 0 to 3 of every DAC half: the transmission gate, two enables of the tri-stated driver and a four-inverter chain that opens the gate after the T-switch's inner gate and turns the driver on after that. The converter's four halves add 192 devices to the 311 of the analog macro, half b's all idle with their `track` lines on vss, and each of them is a PSP model evaluated at every Newton iteration. The timepoints and iterations of a run stay the same (the switch bench: 2335 accepted points and 5057 iterations against 2334 and 5065), but the time of every run that holds the DAC doubles: `tracking` on the schematic took 74 s against 39 s at tt, and `adc_run` 7.1 minutes against 3.5.

## Attempts

1. Trips without noise by bisection. The trim residual, the trip searches of `trim_codes` and `comparator_speed`, the model's two trips and `adc_dc`'s trip for the model are read by a bisection of one decision a probe to 0.1 mV, in place of a coarse and a fine staircase, and the noise estimate's evaluation record takes steps of at most 0.5 ns in place of 0.05 ns. On the extracted comparator at slow_cold, `comparator_speed` and `trim_codes` read the same trips to within 0.1 mV in 0.8 of the time, a trim sample took 73 s against 85 s, and the noise record's integration time moved by at most 1.1% in a fifth of the time. The offset staircase of `comparator_offset` stays, because the specification reads each sample's offset from one input staircase.
2. Longer largest steps where the figure does not move. `tracking` at 50 ns against 10 ns read 0.24481 mV against 0.24479 mV at slow_cold in 0.28 of the time; `vcm_load` at 50 ns read 2.2315 mV against 2.2367 mV in 0.56 of the time; `clock_edges` at 200 ps against 20 ps read 0.1698 ns against 0.1656 ns in an eighth of the time. The converter's and the comparator's runs did not gain: a trim sample at 40 ns against 10 ns took as long and gave the same counts, since three quarters of their points lie after the clock edges.
3. ngspice's KLU solver for the converter. An 8 us record of `adc_run` at tt took 123 s with KLU against 108 s with Sparse, so the solver stays.

Not tried: a gain bit of fewer devices. A chain of two inverters would drop 64 of the 192 devices, about 13% of a converter run and some 7 CPU-minutes in all, and would let the enable PMOS turn on as the gate's NMOS turns off at inputs near 0 V, where the order of the switch-off is a requirement; it would not bring CI near 94 CPU-minutes either.

## What follows

The budget stays open as `ci_cpu_budget` in `signoff/pending`. The two largest shares are the 40 trim samples, about 70 s each at slow_cold (five or six counts of 16 decisions on the extracted comparator, 10 s a count), and the eight held conversions of `adc_dc` at three corners, about 9 minutes each. If you change either, time one trim sample and one `adc_dc` corner on the extracted netlists first.
