# Propagated activity left the SAR logic's state counter idle

The first power figure of `sar_flow` set the activity of `comp` to 0.5 and of `rst_n` to 0, and let OpenSTA propagate activity through the registers and gates from those and the clock. It gave 17.9 uW at the typical corner. The propagated activity of the step counter, the decision registers and the DAC outputs was zero, so their switching power was missing. Only the output code registers toggled, at the rate of `comp`.

The fix simulates the routed netlist (`6_final.v` with the kit's cell models) in Icarus for 64 conversions with a fresh random decision in each cycle, and reads every pin's activity from the dump. `eoc` and `sample` then toggle twice a conversion (400 kHz) and `comp` in half of the cycles, as they should, and the power is 20.4 uW. The simulation has no delays, so glitches are left out, and the cells' timing checks are left out too, because Icarus does not accept the `ifnone` paths of their specify blocks. The report fails if any pin has no activity from the simulation.
