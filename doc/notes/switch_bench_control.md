# Switch bench: ngspice control-block hazards

Three things in `benches/switch.sp` cost a rerun each.

A `let` that reads a vector the deck did not `.save` fails with an error line but the run carries on. The bench once read `v(avdd)` to build the bit-8 stimulus, the vector was missing, and the stimulus stayed flat, so the settling measure found nothing. Every node the control block reads is now in the `.save` line.

A vector assigned as `const.name` must already exist in the const plot. The bench creates all its running results with `let` before the first analysis.

ngspice takes the print step of `tran` as the largest time step when no maximum is given. With 0.2 ns steps over 4.8 us the bench took 76 s of CPU at tt. The hold runs now use 2 ns and the switch-off runs 1 ns, and `droop_lsb` at fast_hot moved from 0.189 to 0.186 LSB (schematic), well inside the 1e-4 relative tolerance on the top plate.
