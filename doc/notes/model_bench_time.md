# Model bench over its CPU share

The first cut of the `model` bench took its tracking term from a copy of the `tracking` bench (both T-switches, the whole DAC and the comparator attached) and the latch's noise from the comparator noise bench's record of three evaluations at 50 ps steps. At slow_cold the tracking run alone took 76 s of CPU, and the record 52 s at tt, against a share of about 2 CPU-minutes a corner for the whole bench.

## Cause

The tracking run steps 112 us in at most 10 ns with 2044 DAC units, each a kit MIM with its own series resistor, and the extracted comparator with its clock held high. The noise record spends nearly all of its 20000 steps of 50 ps in the reset phases, where nothing is read.

## Fix

The tracking run puts one kit MIM a side, of the DAC's capacitance and Cp, in place of the DAC and leaves the comparator out. At slow_cold it read 0.2374 mV of harmonics against 0.2369 mV for the `tracking` bench, and 0.2376 mV with the comparator attached, in 8 s of CPU against 76 s and 40 s. The latch record now stops 20 ns after the second clock edge, since the first evaluation is left out as the start anyway. The DAC step run moves bit 8 once, and reads it 90 ns after the move instead of 190 ns.

| Corner | CPU of the whole bench | Wall |
|---|---|---|
| tt | 71.1 s | 69.5 s |
| slow_cold | 71.8 s | 69.9 s |
| fast_hot | 70.1 s | 68.5 s |

Single runs of `signoff sim signoff/honsar.toml model`, two at a time on the shared machine, extracted comparator. Of the 70 s at fast_hot, the comparator's trips at codes 15 and 16 take 34 s, its noise 22 s, the tracking run 6 s, the DAC step 4 s, the switch runs 2 s and the model itself 2 s. If you lengthen a staircase or the sine record, time the bench at slow_cold first.
