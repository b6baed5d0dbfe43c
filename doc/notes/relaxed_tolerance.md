# Extracted comparator benches over the CPU budget

On the extracted comparator (168 devices, 628 capacitors) one offset staircase of 81 levels took 176 s of CPU at tt, one trim sample 432 s at slow_cold and one `adc_dc` corner 928 s, against about 60 s, 120 s and 360 s on the schematic of the first cut. The 80 mismatch samples alone would have cost about 400 CPU-minutes, twice the 200 that CI may use.

## Cause

About three quarters of the time points of a decision lie in the 15 ns after each clock edge, where the latch regenerates, and each point evaluates every PSP device. The trim DAC's unit cells doubled the device count, and the extraction added the capacitors.

## Fix

The comparator benches and the converter runs set reltol to 1e-3 with steps of up to 10 ns, where the configuration keeps 1e-4. On the extracted comparator at tt this gave the same offset staircase decisions and the same eight `adc_dc` codes in a half and a third of the time. At reltol 2e-3 the trim carry bench stopped with "timestep too small" at a clock edge, so 1e-3 is used, and the comparator session repeats an analysis whole at 1e-4 when ngspice gives one up, which it prints. The staircases of `comparator_speed` and of the trim residual are a coarse one and a fine one instead of one of 61 levels, and the offset staircase steps by 0.5 mV instead of 0.25 mV, which adds 0.14 mV rms in quadrature to a sigma near 2 mV.

If you tighten a tolerance again, time one offset sample and one trim sample on the extracted netlist first.
