Honsar DAC half bit weights on the held top plates, with the rest of the side, the switches and the comparator

* P's a half moves one bit at a time, each up and then back down, and then all nine bits at once. Each step
* is read at the end of a reset phase, just before the clock rises, as dac_step reads its step. The mean of
* the falling and the rising step cancels the top plate's droop and the direction of Cp to first order.
.param period=312.5n
.param trim_code=15
* Gain code 0: every driver stays on, and each bit's weight holds its gain units as they switch
.param gain_code=0
.param hold_start=1.6u
.param first_edge={10n+6*period}
.param first_toggle={first_edge+115n}
.param stop={first_edge+20*period+10n}
.func toggle(j) {first_toggle+j*period}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam stop={stop}

.include macro_cells.inc
.include adc_source.inc
.include track_from_sample.inc

* Inputs at the common mode
vinputp input_sourcep 0 0.45
vinputn input_sourcen 0 0.45

* Logic levels with 150 ps edges
* sample falls to hold both top plates. Bit k of P's a half goes high at toggle 2k and low at toggle 2k+1;
* all nine go high at toggle 18 and low at toggle 19.
vsample sample 0 pwl(0 {vdd} {hold_start} {vdd} {hold_start+150p} 0)
vpa8 pa8 0 pwl(0 0 {toggle(16)} 0 {toggle(16)+150p} {vdd} {toggle(17)} {vdd} {toggle(17)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa7 pa7 0 pwl(0 0 {toggle(14)} 0 {toggle(14)+150p} {vdd} {toggle(15)} {vdd} {toggle(15)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa6 pa6 0 pwl(0 0 {toggle(12)} 0 {toggle(12)+150p} {vdd} {toggle(13)} {vdd} {toggle(13)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa5 pa5 0 pwl(0 0 {toggle(10)} 0 {toggle(10)+150p} {vdd} {toggle(11)} {vdd} {toggle(11)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa4 pa4 0 pwl(0 0 {toggle(8)} 0 {toggle(8)+150p} {vdd} {toggle(9)} {vdd} {toggle(9)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa3 pa3 0 pwl(0 0 {toggle(6)} 0 {toggle(6)+150p} {vdd} {toggle(7)} {vdd} {toggle(7)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa2 pa2 0 pwl(0 0 {toggle(4)} 0 {toggle(4)+150p} {vdd} {toggle(5)} {vdd} {toggle(5)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa1 pa1 0 pwl(0 0 {toggle(2)} 0 {toggle(2)+150p} {vdd} {toggle(3)} {vdd} {toggle(3)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)
vpa0 pa0 0 pwl(0 0 {toggle(0)} 0 {toggle(0)+150p} {vdd} {toggle(1)} {vdd} {toggle(1)+150p} 0
+ {toggle(18)} 0 {toggle(18)+150p} {vdd} {toggle(19)} {vdd} {toggle(19)+150p} 0)

* Every other half at its reset level: a halves at vref, b halves at vss
vna8 na8 0 0
vna7 na7 0 0
vna6 na6 0 0
vna5 na5 0 0
vna4 na4 0 0
vna3 na3 0 0
vna2 na2 0 0
vna1 na1 0 0
vna0 na0 0 0
vpb8 pb8 0 {vdd}
vpb7 pb7 0 {vdd}
vpb6 pb6 0 {vdd}
vpb5 pb5 0 {vdd}
vpb4 pb4 0 {vdd}
vpb3 pb3 0 {vdd}
vpb2 pb2 0 {vdd}
vpb1 pb1 0 {vdd}
vpb0 pb0 0 {vdd}
vnb8 nb8 0 {vdd}
vnb7 nb7 0 {vdd}
vnb6 nb6 0 {vdd}
vnb5 nb5 0 {vdd}
vnb4 nb4 0 {vdd}
vnb3 nb3 0 {vdd}
vnb2 nb2 0 {vdd}
vnb1 nb1 0 {vdd}
vnb0 nb0 0 {vdd}

.control
save v(xadc.topp) v(xadc.topn)
tran 1n $&stop
let difference = v(xadc.topp) - v(xadc.topn)

* Top-plate difference before each of the 21 rising edges
let level = vector(21)
let j = 0
repeat 21
  let t = first_edge + j * period - 7.5n
  meas tran reading find difference at=$&t
  let level[$&j] = reading
  let j = j + 1
end

* Mean of the falling and the rising step of each bit, then of all nine
let step = vector(10)
let k = 0
repeat 10
  let before = 2 * k
  let during = 2 * k + 1
  let after = 2 * k + 2
  let step[$&k] = (level[$&before] - level[$&during] + level[$&after] - level[$&during]) / 2
  let k = k + 1
end

* Weights in unit steps, one unit step being the total over 511
let unit_step = step[9] / 511
let weight_error_lsb = 0
let k = 0
let share = 1
repeat 9
  let weight = step[$&k] / unit_step
  let error = abs(weight - share)
  echo "bit $&k: $&weight units, error $&error"
  if error > weight_error_lsb
    let weight_error_lsb = error
  end
  let k = k + 1
  let share = 2 * share
end
* Cp of the side in the half's own units: the total step is vref * 511 Cu / (1022 Cu + Cp)
let parasitic_units = 0.9 * 511 / step[9] - 1022
let total_step_mv = 1000 * step[9]
echo "total_step_mv = $&total_step_mv"
echo "parasitic_units = $&parasitic_units"
echo "weight_error_lsb = $&weight_error_lsb"
.endc
.end
