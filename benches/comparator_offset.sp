Honsar comparator offset, one input staircase

* Staircase of -10 mV to +10 mV, in 0.5 mV steps within 5 mV and 1 mV steps beyond
* Reading each offset to 0.5 mV adds 0.14 mV rms in quadrature to a sigma near 2 mV, 0.3% of it. The outer
* 1 mV steps hold about 1% of the samples and save a quarter of the run.
.param period=312.5n
.param trim_code=15
.param levels=31
.param first_change={10n+period/2+5n}
.param stop={10n+(levels-0.5)*period+20n}
.func level(k) {(k<5) ? (-10m+1m*k) : ((k<26) ? (-5m+0.5m*(k-5)) : (5m+1m*(k-25)))}
.func index(t) {max(0,min(levels-1,floor((t-first_change)/period)+1))}

.include macro_cells.inc
.include comparator_fixture.inc

* Staircase about 0.45 V, one level a period
* Each level is applied just after a falling clock edge and held through the next evaluation.
binputp input_sourcep 0 v=0.45+0.5*level(index(time))
binputn input_sourcen 0 v=0.45-0.5*level(index(time))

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
