# Input-referred noise read from the spectrum was 100 times too large

The first `comparator_noise` read ngspice's `inoise_total`, the input-referred spectrum integrated from 1 kHz to 1 GHz, and printed 41.8 mV at tt (schematic). ngspice refers the output noise to the input at each frequency, and above the preamplifier's 12 MHz bandwidth, with the 22 pF top plates behind 500 ohm, the gain falls so far that the referred spectrum grows without bound.

The latch decides on the preamplifier's output, so the bench now integrates the output noise (`onoise_total`) and divides it by the gain at 1 kHz from an `.ac` run of the same session. That gives 0.300 mV at tt, 0.267 mV at slow_cold and 0.341 mV at fast_hot (schematic, preamplifier and trim DAC only).

## The latch's own noise was left out

That figure held the preamplifier and trim DAC only. `.noise` about a DC point sees the StrongARM either off (clock low) or latched (clock high), and ngspice's devices are silent in transient, so the latch's share needs an estimate of its own. The bench now makes it in four steps:

1. A transient of the comparator with the inputs shorted at code 15 gives, from nets of the comparator's top level, the integration time (from the clock's rising edge at half the supply until the StrongARM outputs' common mode has fallen by a third of the supply, where the cross-coupled PMOS turn on) and the mean preamplifier output common mode over that time.
2. A copy of the StrongARM's input pair and tail switch, gates at that common mode and drains at avdd, gives the pair's input-referred spectrum from `.noise`.
3. The spectrum is integrated through the boxcar of the integration time (sinc squared), which for white noise is S / 2T.
4. The result is divided by the preamplifier's low-frequency gain and added in quadrature to the preamplifier term.

The shortest integration time of the record is used, since it gives the most noise. The cross-coupled pairs are left out: their noise enters after the integration, once the input difference has been amplified.

| Corner | Integration time | Latch at its input | Latch, input-referred | Preamplifier and trim DAC | Total |
|---|---|---|---|---|---|
| tt | 1.35 ns | 0.274 mV | 0.088 mV | 0.260 mV | 0.275 mV |
| slow_cold | 1.46 ns | 0.238 mV | 0.075 mV | 0.236 mV | 0.247 mV |
| fast_hot | 1.45 ns | 0.306 mV | 0.101 mV | 0.292 mV | 0.309 mV |

Schematic, with the trim DAC of 31 unit cells. The preamplifier term fell with that trim DAC, from 0.307 mV to 0.260 mV at tt in the same bench, since its 31 switch pairs and longer wires load the outputs more and narrow the band of the output noise.
