Honsar common-mode divider under the load of both T-switches sampling a full-scale sine at 200 kS/s

* The clock rises once at 10 ns and stays high, so the comparator loads the top plates as it does while
* tracking. The DAC inputs sit at their reset levels, so the held top plates stay at the sampled input for the
* whole hold, where the outer switches leak most into the middle nodes and so into vcm.
.param period=1
.param trim_code=15
* Gain code 0: the gain units draw nothing from vcm at any code
.param gain_code=0
.param amplitude=0.9
.param frequency=21.875k
.param conversion=5u
.param track=1.5625u

.include macro_cells.inc
.include adc_source.inc
.include track_from_sample.inc

* Sine, differential about 0.45 V, 7/64 of the sample rate
vinputp input_sourcep 0 sin(0.45 {amplitude/2} {frequency} 0 0 0)
vinputn input_sourcen 0 sin(0.45 {-amplitude/2} {frequency} 0 0 0)

* Sample through 1 kohm: tracking for 5 clock cycles of 16, 150 ps edges
vsample sample_source 0 pulse({vdd} 0 {track} 150p 150p {conversion-track-150p} {conversion})
rsample sample_source sample 1k

* DAC inputs at reset through 1 kohm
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

.save v(xadc.vcm) v(vref) v(sample) v(input_sourcep) v(input_sourcen)

.control
let conversions = 16
let conversion = 5e-6
let track = 1.5625e-6
let stop = conversions * conversion
let error_worst = 0

* Sixteen conversions from tracking, about 1.75 periods of the sine
* Steps of at most 50 ns read 2.2315 mV at slow_cold against 2.2367 mV with 10 ns, in 0.56 of the time.
echo "vcm_load: 16 conversions of a full-scale sine"
tran 1n $&stop 0 50n

* Level at each sampling instant, where sample falls
let k = 0
while k < conversions
  let instant = track + k * conversion
  meas tran vcm_held find v(xadc.vcm) at=$&instant
  meas tran vref_held find v(vref) at=$&instant
  meas tran input_held find v(input_sourcep) at=$&instant
  let error = vcm_held - vref_held / 2
  let error_mv_k = error / 1m
  let input_v = input_held
  echo "vcm_load: instant $&k, input $&input_v V, vcm error $&error_mv_k mV"
  if abs(error) > error_worst
    let error_worst = abs(error)
  end
  let k = k + 1
end
let error_mv = error_worst / 1m
echo "error_mv = $&error_mv"
.endc
.end
