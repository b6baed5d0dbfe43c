Honsar comparator offset, one input staircase

.param period=312.5n
.param trim_code=15
.param lowest=-10m
.param step=0.25m
.param levels=81
.param first_change={10n+period/2+5n}
.param stop={10n+(levels-0.5)*period+20n}

.include ../spice/honsar_comparator.spice
.include comparator_fixture.inc

* Staircase about 0.45 V, one level a period
* Each level is applied just after a falling clock edge and held through the next evaluation.
binputp input_sourcep 0 v=0.45+0.5*({lowest}+{step}*max(0,min({levels}-1,floor((time-{first_change})/{period})+1)))
binputn input_sourcen 0 v=0.45-0.5*({lowest}+{step}*max(0,min({levels}-1,floor((time-{first_change})/{period})+1)))

.tran 2n {stop}

.control
set wr_singlescale
set wr_vecnames
run
let input_difference = v(input_sourcep) - v(input_sourcen)
wrdata comparator_offset.dat input_difference v(comp) v(clk)
.endc
.end
