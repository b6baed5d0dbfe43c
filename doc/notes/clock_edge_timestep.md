# Runs stopped at a clock edge with "Timestep too small"

A run of 64 consecutive conversions at tt stopped after 41 conversions, at reltol 1e-3 and 1e-4 alike, with the step falling to 1.25e-20 s exactly where the bench clock's rising edge begins (208.4475 us), in a quiet circuit. The first run of `clock_edges` on the drawn clock buffer stopped the same way at slow_cold, where the clock's first falling edge begins (166.25 ns, step 2.5e-23 s, "trouble with node vavdd#branch"), in a deck with no XSPICE device and no other timed source.

## Cause

Both clocks were pulse sources, which plant a breakpoint at each edge. The saved points of the `clock_edges` run show what happens at one:

| Time point (s) | Step before it (s) |
|---|---|
| 1.66229999999983563e-07 | 2.0e-11 |
| 1.66249999999983559e-07 | 2.0e-11 |
| 1.66250000000000023e-07 (the breakpoint) | 1.6e-20 |
| 1.66250000000032951e-07 | 3.3e-20 |

ngspice marches at its largest step (20 ps here) from the clock's previous breakpoint, and the sum of the steps drifts from the exact times by rounding, so the last point before the edge lands a rounding error (1.6e-20 s) short of the breakpoint. ngspice takes that error as a step, the next step may be at most twice the last, and at steps of a few 1e-20 s the Newton iteration fails on the capacitor currents and the step is cut below delmin. The circuit plays no part. This was confirmed by rerunning that deck (9 s a run) with one change at a time:

| Change | Result |
|---|---|
| none | stops at 166.25 ns |
| `.option delmin=1e-15` or `1e-16` | stops at the same point; the analysis sets delmin from the largest step |
| `.option minbreak=1e-15` or `1e-13` | stops at the same point |
| clock delay 10 ns to 10.00037 ns | stops at 166.25037 ns: the march starts at the clock's own breakpoint and moves with it |
| clock delay 10 ns to 10.0037 ns | passes, by chance of the step history |
| smooth clock without breakpoints (below) | passes |

The converter meets a stop of the same look in the current tree. The long record at tt (`make long-record`) stopped after 60 conversions at 302.1975 us, the start of a rising edge, with a step of 1.25e-20 s and "cause unrecorded". Its saved points, rerun from the same deck and netlists, end differently from the `clock_edges` case:

| Time point (s) | Step before it (s) |
|---|---|
| 3.02178016181670701e-04 | 1.0e-08 |
| 3.02188016181670696e-04 | 1.0e-08 |
| 3.02197499999999988e-04 (the edge) | 9.484e-09 |

The last point lies on the breakpoint itself, within a rounding error, reached by a step cut to it. After a breakpoint ngspice limits the next step to a tenth of the gap to the following breakpoint, so a step of 1e-20 s there means a second breakpoint a rounding error after the edge. Which source plants it (the clock's own second computation of that edge, or an event of the co-simulation) was not found in the time; the clock's edge of `clock_edges` and this one share the pulse source and its breakpoints, and neither changes with the tolerance.

## Fix so far

`benches/clock_edges.sp` takes its clock from a smooth square wave, `vdd/2·(1 + tanh(137·sin(2π(t − 10.5 ns)/period)))`, which plants no breakpoint. Its edges take 0.8 ns from 10% to 90%, as the 1 ns ramps did, and cross half supply at the same instants.

The converter decks keep the pulse clock. With the smooth clock the eight conversions of `adc_run` at tt stopped at the first rising edge at 30.63 us (step 1.25e-20 s, "cause unrecorded"), after the step control had grown to 4 ns in front of the edge, so it is no mend for the co-simulated converter. Instead `benches/adc_run.sp`, `benches/long_record.sp` and the held-input run of `honsar/converter_bench.py` repeat a stopped analysis once at reltol 1e-4 with steps of at most 2 ns, which is another step history, and print that they did; a run that stops twice fails. A deck run by signoff still fails on the first stop, since signoff voids any run whose log holds "Timestep too small": the repeat there gives the complete table and shows the failure, it does not pass the run.

`benches/comparator_fixture.inc` and the deck of `benches/offset_equation.py` have the same pulse clock, and the comparator session's own repeat at reltol 1e-4 ("ngspice now and then gives up at a clock edge") is likely this stop. If you change the step settings of a bench with a pulse clock, run it at all three corners, since the stop depends on the step history and not on the tolerance. The mend of the converter's stop at its source is still open: rerun the saved deck of the tt record up to 302.1975 us with each timed source in turn (the reset ramp, the bridges' edges, the co-simulation's delay) given other times, and see which one moves the stop.

## A lead not yet tried

Besides the pulse clock, one source in the converter decks plants breakpoints of its own: the co-simulation `d_cosim`. When the logic's output comes more than the model's `delay` (1 ns by default, none set here) before the end of the step in which ngspice reports it, the code model cuts the step with a temporary breakpoint, and where that breakpoint is refused as too early it walks forward in small increments until one is taken, which can put it just after the last accepted point. That was read in the code model's source, not seen in these runs (its trace messages are compiled out), and no run with a `delay` above the largest step (10 ns) has been made. Such a run moves every output of the logic later by that delay, so it changes the aperture and the DAC's settling window, and a stop that comes and goes with the step history would need all three corners and more than one record to judge.
