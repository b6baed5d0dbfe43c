# Long record: 64 consecutive conversions at every corner

The eight conversions of `adc_run` in CI show that the converter converts; they are too few to show that a long record runs through. `make long-record` converts 64 consecutive conversions of a near-full-scale sine on transistors at tt, slow_cold and fast_hot, outside CI.

The deck is `benches/long_record.sp`: the whole converter as in `adc_run`, with the SAR logic co-simulated, a differential sine of 0.85 V peak (0.5 dB below full scale) at 21.875 kHz, so 7 cycles in 64 conversions, and trim code 15. The target writes a configuration, `build/long_record/long_record.toml`, that is `signoff/honsar.toml` with this one deck added, so the record runs on the same cells and views as the converter's sign-off. Noise is off: ngspice's devices are silent in a transient and the deck adds no noise source, so the SNDR holds quantisation, distortion and settling, without mismatch.

## Running it

```
make long-record
```

It runs two corners at a time and takes about 35 minutes a corner on one core each. For each corner it prints every code with its error against the ideal code (`python3 -m honsar.conversion`) and the SNDR of the 64 codes. An analysis that stops is repeated once at reltol 1e-4 with steps of at most 2 ns, which the log announces; by the eight-conversion runs that repeat takes about three times as long. The table is written only by an analysis that reached the end.

## Results

The run of `make long-record` on 26 December 2026, started on the working tree between commits a81a6af and a88ee65, while the T-switch's final sizing and the DAC's ring dummies were still being drawn, so its cells are those of neither commit: extracted comparator, clock buffer, T-switch and divider, and the DAC half from its own extraction with the first ring. Its figures show that a long record runs and what stops it; the converter's rows come from CI.

| Corner | Conversions | SNDR, noise off | Largest code error | Aperture delay | Run |
|---|---|---|---|---|---|
| tt | 60 of 64 | not measured | 2.53 LSB over 60 | 43 ns | stopped at 302.1975 us, at the start of a rising clock edge; the repeat was not run |
| slow_cold | 64 | 56.08 dB | 2.48 LSB | 65 ns | complete, 35 min |
| fast_hot | 64 | 60.86 dB | 3.17 LSB | 34 ns | complete, 31 min |

The code error is the code less the ideal code of the input at the sampling instant less the aperture delay, so it holds the converter's gain and offset as well. The stop at tt is the one of the note "Runs stopped at a clock edge with Timestep too small"; its 60 codes come from the same analysis, saved up to the stop.

## Codes

Conversion 0 is sampled at 2.67 us, and each next one 5 us later.

| Conversions | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 to 7 | 683 932 990 831 527 215 38 76 | 681 932 990 832 529 216 39 76 | 683 932 990 831 526 214 38 76 |
| 8 to 15 | 311 637 906 996 865 574 254 51 | 310 635 906 995 866 576 256 52 | 311 638 907 996 865 574 253 51 |
| 16 to 23 | 57 269 591 877 997 896 621 296 | 57 268 589 876 996 896 623 298 | 57 269 591 877 997 896 621 295 |
| 24 to 31 | 69 42 229 543 844 993 923 667 | 69 43 228 541 843 992 923 669 | 68 42 229 544 844 993 923 666 |
| 32 to 39 | 340 90 32 191 495 807 984 946 | 341 91 33 191 494 806 984 946 | 339 90 32 191 496 808 984 946 |
| 40 to 47 | 711 385 116 27 157 448 768 971 | 713 387 117 27 157 446 767 971 | 711 384 115 26 157 448 769 972 |
| 48 to 55 | 966 754 432 146 26 126 401 726 | 965 755 434 147 26 126 399 725 | 966 753 431 145 25 126 401 727 |
| 56 to 63 | 954 980 794 479, then stopped | 953 980 794 481 180 30 99 354 | 954 980 793 478 178 29 99 356 |
