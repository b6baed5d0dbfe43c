# The converter decks' repeat could not run

`adc_run.sp` and `long_record.sp` repeated a stopped analysis with a second `tran` in their own control block. Nothing had exercised that branch until a run with a smooth clock and a logic delay of 10 ns stopped `adc_run` at tt at 35.9449 us. The repeat then failed at once: the co-simulation's set-up reported "mismatched XSPICE/co-simulator input counts: 3/0" and the transient operating point failed, since a VVP simulation can't be started twice in one ngspice (as in the note "A deck with a .tran card and a run command simulates twice").

## Fix

The sine runs left the deck files for the runner that the held inputs of `adc_dc` already had. `benches/adc_run.py` writes the deck of consecutive conversions of a sine (`benches/adc_sine.inc` holds the sources) through `honsar/converter_bench.py`, which repeats a stopped analysis once in a new ngspice at reltol 1e-4 with steps of at most 2 ns, keeps the first log as `NAME_first.log`, says so in its output, and fails when the repeat stops too. `adc_run` in `signoff/honsar.toml` and the long record of `make long-record` are the same script with 8 and 64 conversions. `tests/test_converter_bench.py` covers the clean run, the repeat and the second stop with a stand-in for ngspice, and the run of the stopping case above is in the note "Runs stopped at a clock edge with Timestep too small".
