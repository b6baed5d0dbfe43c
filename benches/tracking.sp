Honsar sampling switches tracking a full-scale 10 kHz sine onto the DAC

* The clock rises once at 10 ns and stays high, so the latch holds one decision and the preamplifier
* loads the top plates as it does while tracking. The DAC inputs sit at their reset levels.
.param period=1
.param trim_code=15
* Gain code 0 loads the switches with the whole DAC, the most that any code gives
.param gain_code=0
.param amplitude=0.9
.param frequency=10k

.include macro_cells.inc
.include adc_source.inc
.include track_from_sample.inc

* Sine, differential about 0.45 V
vinputp input_sourcep 0 sin(0.45 {amplitude/2} {frequency} 0 0 0)
vinputn input_sourcen 0 sin(0.45 {-amplitude/2} {frequency} 0 0 0)

* Logic levels through 1 kohm: tracking, DAC at reset
vsample sample_source 0 {vdd}
rsample sample_source sample 1k
vreset_a reset_a 0 0
vreset_b reset_b 0 {vdd}
rpa8 reset_a pa8 1k
rpa7 reset_a pa7 1k
rpa6 reset_a pa6 1k
rpa5 reset_a pa5 1k
rpa4 reset_a pa4 1k
rpa3 reset_a pa3 1k
rpa2 reset_a pa2 1k
rpa1 reset_a pa1 1k
rpa0 reset_a pa0 1k
rna8 reset_a na8 1k
rna7 reset_a na7 1k
rna6 reset_a na6 1k
rna5 reset_a na5 1k
rna4 reset_a na4 1k
rna3 reset_a na3 1k
rna2 reset_a na2 1k
rna1 reset_a na1 1k
rna0 reset_a na0 1k
rpb8 reset_b pb8 1k
rpb7 reset_b pb7 1k
rpb6 reset_b pb6 1k
rpb5 reset_b pb5 1k
rpb4 reset_b pb4 1k
rpb3 reset_b pb3 1k
rpb2 reset_b pb2 1k
rpb1 reset_b pb1 1k
rpb0 reset_b pb0 1k
rnb8 reset_b nb8 1k
rnb7 reset_b nb7 1k
rnb6 reset_b nb6 1k
rnb5 reset_b nb5 1k
rnb4 reset_b nb4 1k
rnb3 reset_b nb3 1k
rnb2 reset_b nb2 1k
rnb1 reset_b nb1 1k
rnb0 reset_b nb0 1k

.save v(xadc.topp) v(xadc.topn)

.control
* One period after 10 us of start-up
* Steps of at most 50 ns keep the solver's error well under the 0.3 mV of harmonics judged: against 10 ns at
* slow_cold they read 0.24481 mV against 0.24479 mV, in 0.28 of the time.
tran 50n 112u 0 50n
set wr_singlescale
set wr_vecnames
let top_difference = v(xadc.topp) - v(xadc.topn)
wrdata tracking.dat top_difference
.endc
.end
