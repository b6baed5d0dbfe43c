Honsar whole converter, consecutive conversions of a sine at 200 kS/s

.param period=312.5n
.param trim_code=15
.param amplitude=0.85
.param frequency=21.875k

.include macro_cells.inc
.include adc_source.inc
.include adc_bridges.inc

* Tolerance
* With the extracted comparator, reltol 1e-3 and steps of up to 10 ns gave the same eight codes of the held
* inputs at tt as reltol 1e-4 and 2 ns steps, in a third of the time. A stopped analysis is repeated once at
* the latter.
.option reltol=1e-3

* Sine, differential about 0.45 V
vinputp input_sourcep 0 sin(0.45 {amplitude/2} {frequency} 0 0 0)
vinputn input_sourcen 0 sin(0.45 {-amplitude/2} {frequency} 0 0 0)

.control
* Eight conversions after reset
let period = 312.5e-9
let conversions = 8
let start = 4 * period
let stop = start + 16 * period * conversions + 2 * period
let short = stop - 1e-12
tran 2n $&stop 0 10n

* Repeat a stopped analysis once
* The table and the figures come only from an analysis that reached the stop time.
let reached = time[length(time) - 1]
if reached lt short
  echo "adc_run: the analysis at reltol 1e-3 stopped at $&reached s; repeating it at reltol 1e-4 with steps of at most 2 ns"
  option reltol=1e-4
  tran 2n $&stop 0 2n
  let reached = time[length(time) - 1]
end
if reached lt short
  echo "adc_run: the analysis stopped again, at $&reached s; no table is written"
  quit 1
end

* Codes and currents
set wr_singlescale
set wr_vecnames
let input_difference = v(input_sourcep) - v(input_sourcen)
wrdata adc_run.dat input_difference v(sample) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
meas tran avdd_current avg i(vavdd) from=$&start to=$&stop
meas tran reference_current avg i(vreference_sense) from=$&start to=$&stop
let analog_ua = -1e6 * avdd_current + 1e6 * reference_current
echo "analog_ua = $&analog_ua"
.endc
.end
