Honsar whole converter, 64 consecutive conversions of a near-full-scale sine at 200 kS/s

.param period=312.5n
.param trim_code=15
.param amplitude=0.85
.param frequency=21.875k

.include macro_cells.inc
.include adc_source.inc
.include adc_bridges.inc

* Tolerance
* As in the eight-conversion bench; a stopped analysis is repeated once at the strict setting below.
.option reltol=1e-3

* Sine, differential about 0.45 V
* 7 cycles in 64 conversions, 0.5 dB below full scale.
vinputp input_sourcep 0 sin(0.45 {amplitude/2} {frequency} 0 0 0)
vinputn input_sourcen 0 sin(0.45 {-amplitude/2} {frequency} 0 0 0)

.control
* 64 conversions after reset
let period = 312.5e-9
let conversions = 64
let start = 4 * period
let stop = start + 16 * period * conversions + 2 * period
let short = stop - 1e-12
tran 2n $&stop 0 10n

* Repeat a stopped analysis once
* The table and the figures come only from an analysis that reached the stop time.
let reached = time[length(time) - 1]
if reached lt short
  echo "long_record: the analysis at reltol 1e-3 stopped at $&reached s; repeating it at reltol 1e-4 with steps of at most 2 ns"
  option reltol=1e-4
  tran 2n $&stop 0 2n
  let reached = time[length(time) - 1]
end
if reached lt short
  echo "long_record: the analysis stopped again, at $&reached s; no table is written"
  quit 1
end

* Codes
set wr_singlescale
set wr_vecnames
let input_difference = v(input_sourcep) - v(input_sourcen)
wrdata long_record.dat input_difference v(sample) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
echo "long_record: $&conversions conversions, table long_record.dat"
.endc
.end
