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

## The converter's stop

The converter meets a stop of the same look, but of another cause. The long record at tt (`make long-record`) stops after 60 conversions at 302.1975 us, the start of a rising edge, with a step of 1.25e-20 s and "cause unrecorded". Its last saved points:

| Time point (s) | Step before it (s) |
|---|---|
| 3.02178016181670701e-04 | 1.0e-08 |
| 3.02188016181670696e-04 | 1.0e-08 |
| 3.02197499999999988e-04 (the edge) | 9.484e-09 |

The last point lies on the clock's breakpoint, reached by a step cut to it. The final step is not a gap between two breakpoints: 1.25e-20 s is delmin over 8, where delmin is 1e-11 of the largest step (10 ns). ngspice cuts a step whose Newton iteration fails by 8, tries once more at delmin, and gives up at the next cut, so every step from the first one after the edge down to 1e-19 s failed to converge. The review's 41 conversions at 208.4475 us ended with the same figure.

The first step after the edge was run again with one setting changed at a time, on the deck and netlists of the stopped record (about 30 minutes a run, one core each):

| Change | Result |
|---|---|
| none | stops at 302.1975 us after 172,303 accepted points |
| KLU in place of Sparse 1.3 | stops at the same point |
| `itl4=100` in place of 10 Newton iterations a step | the same 172,303 points, and the same stop |
| `minbreak=1e-13` | the same points and stop, so no breakpoint or temporary breakpoint within 0.1 ps of the edge forces a short step (XSPICE builds set minbreak to 10·delmin, 1e-18 s here) |
| steps of at most 2 ns, in a new ngspice | finishes all 64 conversions in 36 minutes (`doc/long_record.md`) |

So the stop is not the solver's pivoting, the iteration limit, the tolerance (the review saw it at 1e-4 too) or a breakpoint a rounding error away. Something at that one edge makes the Newton iteration fail at every step size, and ngspice names no node or device: the compiled PSP models report none. Which device was not found in the time.

A smooth clock, without breakpoints, doesn't mend it either. With it, `adc_run` at tt finished with the logic's co-simulation delay at its default (1 ns), and stopped at 35.9449 us, 3.1 ns before the clock's midpoint, with a logic delay of 10 ns, after steps of 2.01 ns and 4.03 ns and with no breakpoint near, ending at 1.25e-20 s again. That stop passed with KLU and with steps of at most 2 ns. The delay of 10 ns was the lead of the co-simulation's own breakpoints (a `delay` above the largest step keeps the co-simulation from ever cutting a step); it made things no better.

## Fix

`benches/clock_edges.sp` takes its clock from a smooth square wave, `vdd/2·(1 + tanh(137·sin(2π(t − 10.5 ns)/period)))`, which plants no breakpoint. Its edges take 0.8 ns from 10% to 90%, as the 1 ns ramps did, and cross half supply at the same instants.

The converter runs keep the pulse clock and repeat a stopped analysis in a new ngspice with steps of at most 2 ns (note "The converter decks' repeat could not run"): the 10 ns logic delay case above then finished `adc_run` at tt, and the long record's repeat is in `doc/long_record.md`. Under signoff a converter run that stopped once still fails, since signoff voids a run that printed the stop. `benches/comparator_fixture.inc` and the deck of `benches/offset_equation.py` have the same pulse clock, and the comparator session's own repeat at reltol 1e-4 ("ngspice now and then gives up at a clock edge") is likely this stop. If you change the step settings of a bench with a pulse clock, run it at all three corners, since the stop depends on the step history.
