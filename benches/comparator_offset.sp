Honsar comparator offset, one input staircase

* Staircase of -10 mV to +10 mV in 0.5 mV steps
* Reading each offset to 0.5 mV adds 0.14 mV rms in quadrature to a sigma near 2 mV, 0.3% of it, and halves
* the run against 0.25 mV steps on the extracted comparator.

.param period=312.5n
.param trim_code=15
.param lowest=-10m
.param step=0.5m
.param levels=41
.param first_change={10n+period/2+5n}
.param stop={10n+(levels-0.5)*period+20n}

.include ../spice/honsar_comparator.spice
.include comparator_fixture.inc

* Staircase about 0.45 V, one level a period
* Each level is applied just after a falling clock edge and held through the next evaluation.
binputp input_sourcep 0 v=0.45+0.5*({lowest}+{step}*max(0,min({levels}-1,floor((time-{first_change})/{period})+1)))
binputn input_sourcen 0 v=0.45-0.5*({lowest}+{step}*max(0,min({levels}-1,floor((time-{first_change})/{period})+1)))

* Tolerance and steps
* The decisions need no more than this. Against reltol 1e-4 and 2 ns steps, one extracted sample at tt gave
* the same offset (1.875 mV) in about half the time.
.option reltol=1e-3
.tran 2n {stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let input_difference = v(input_sourcep) - v(input_sourcen)
wrdata comparator_offset.dat input_difference v(comp) v(clk)
.endc
.end
