# A deck with a .tran card and a run command simulates twice

The first `adc_run` deck had a `.tran` card, `.meas` cards and a `.control` block that called `run` and `wrdata`. ngspice in batch mode ran the transient for the control block and then again for the card, and the second run failed at once because a VVP simulation can't be restarted ("This VVP simulation has already run and can not be reused"). The first run had taken 14 minutes of the 28 that the bench then cost, and the `.meas` results were not vectors that the control block could use.

The fix keeps every analysis in the control block. The deck computes its window with `let` and passes it as `tran 2n $&stop` and `meas tran ... from=$&start to=$&stop`. A run of 2 ns steps took 116 s of CPU for two conversions against 175 s at 0.5 ns (tt, schematic, one core), and the eight codes of `adc_run` at tt came out the same. KLU was slower than the default solver for this circuit (170 s) and its operating point fell back to a transient one, so it is not used.
