# Input-referred noise read from the spectrum was 100 times too large

The first `comparator_noise` read ngspice's `inoise_total`, the input-referred spectrum integrated from 1 kHz to 1 GHz, and printed 41.8 mV at tt (schematic). ngspice refers the output noise to the input at each frequency, and above the preamplifier's 12 MHz bandwidth, with the 22 pF top plates behind 500 ohm, the gain falls so far that the referred spectrum grows without bound.

The latch decides on the preamplifier's output, so the bench now integrates the output noise (`onoise_total`) and divides it by the gain at 1 kHz from an `.ac` run of the same session. That gives 0.300 mV at tt, 0.267 mV at slow_cold and 0.341 mV at fast_hot (schematic, preamplifier and trim DAC only).
