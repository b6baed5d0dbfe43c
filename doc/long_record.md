# Long record: 64 consecutive conversions at every corner

The eight conversions of `adc_run` in CI show that the converter converts; they are too few to show that a long record runs through. `make long-record` converts 64 consecutive conversions of a near-full-scale sine on transistors at tt, slow_cold and fast_hot, outside CI.

The record is `benches/adc_run.py --conversions 64 --cycles 7`: the whole converter as in `adc_run`, with the SAR logic co-simulated, a differential sine of 0.85 V peak (0.5 dB below full scale) at 21.875 kHz, so 7 cycles in 64 conversions, and trim code 15. The target writes a configuration, `build/long_record/long_record.toml`, that is `signoff/honsar.toml` with this one bench added, so the record runs on the same cells and views as the converter's sign-off: every cell extracted, the DAC half from the project's own extraction. Noise is off: ngspice's devices are silent in a transient and the deck adds no noise source, so the SNDR holds quantisation, distortion and settling, without mismatch.

## Running it

```
make long-record
```

It runs two corners at a time, about 35 minutes a corner on one core each. For each corner it prints every code with its error against the ideal code and the SNDR of the 64 codes (`sndr_db`). An analysis that stops is repeated once in a new ngspice with steps of at most 2 ns, which the log announces; that repeat takes about 40 minutes, so the bench is given three hours. signoff sim still counts such a corner as failed, since its run printed the first stop, and `make long-record` then ends with an error: the figures and codes it prints come from the repeat. The table is written only by an analysis that reached the end.

## Results

The runs of `make long-record` on 26 December 2026, slow_cold and fast_hot on the tree of commit b0f8aa6 and tt on commit 91734dc (the same benches, with three hours for the bench in place of 90 minutes, which had cut the first tt repeat short: note "The long record's tt repeat was cut off").

| Corner | Conversions | SNDR, noise off | Largest code error | Aperture delay | Run |
|---|---|---|---|---|---|
| tt | 64 | 60.89 dB | 2.38 LSB | 36 ns | stopped at 302.1975 us, at the start of a rising clock edge, after 33 min; the repeat with 2 ns steps finished in 36 min |
| slow_cold | 64 | 58.46 dB | 2.26 LSB | 57 ns | complete, 33 min |
| fast_hot | 64 | 60.57 dB | 2.77 LSB | 29 ns | complete, 34 min |

The code error is the code less the ideal code of the input at the sampling instant less the aperture delay, so it holds the converter's gain and offset as well: the DAC's gain, 0.39% to 0.55% short since it was drawn (`dac_gain_error_low` in `signoff/pending`), moves the codes near full scale by up to about 2 LSB. The stop at tt is the one of the note "Runs stopped at a clock edge with Timestep too small", at the same time point as in the earlier record.

## Codes

Conversion 0 is sampled at 2.67 us, and each next one 5 us later.

| Conversions | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 to 7 | 683 932 990 831 526 215 38 76 | 681 931 990 831 528 216 39 76 | 684 932 990 830 526 214 38 76 |
| 8 to 15 | 312 638 906 995 865 574 254 51 | 310 636 906 995 865 575 256 52 | 312 638 907 995 865 573 253 51 |
| 16 to 23 | 57 269 591 877 996 896 621 296 | 57 268 590 876 996 896 622 298 | 57 269 592 877 996 896 620 295 |
| 24 to 31 | 69 43 229 544 844 992 923 666 | 69 43 228 543 843 992 923 668 | 68 42 229 544 844 993 923 666 |
| 32 to 39 | 339 91 33 192 496 807 984 946 | 341 91 33 191 495 806 984 946 | 338 90 32 192 496 808 984 946 |
| 40 to 47 | 711 385 116 27 157 449 768 971 | 712 386 117 27 157 447 767 971 | 710 384 115 27 157 449 769 971 |
| 48 to 55 | 965 753 431 146 26 127 402 727 | 965 754 433 147 27 127 400 725 | 965 753 430 145 26 126 402 727 |
| 56 to 63 | 953 980 793 478 179 30 99 356 | 953 980 794 480 180 30 100 354 | 954 980 793 478 178 30 99 356 |
