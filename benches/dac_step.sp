Honsar DAC step on the held top plates, with the switches and the comparator attached

.param period=312.5n
.param trim_code=15
.param hold_start=1.6u
.param switch_time=2.0u

.include macro_cells.inc
.include adc_source.inc

* Inputs at the common mode
vinputp input_sourcep 0 0.45
vinputn input_sourcen 0 0.45

* Logic levels with 150 ps edges
* sample falls to hold both top plates, then bit 8 moves P's a half to vss and N's b half to vref.
vsample sample 0 pwl(0 {vdd} {hold_start} {vdd} {hold_start+150p} 0)
vpa8 pa8 0 pwl(0 0 {switch_time} 0 {switch_time+150p} {vdd})
vnb8 nb8 0 pwl(0 {vdd} {switch_time} {vdd} {switch_time+150p} 0)
vpa7 pa7 0 0
vpa6 pa6 0 0
vpa5 pa5 0 0
vpa4 pa4 0 0
vpa3 pa3 0 0
vpa2 pa2 0 0
vpa1 pa1 0 0
vpa0 pa0 0 0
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
vnb7 nb7 0 {vdd}
vnb6 nb6 0 {vdd}
vnb5 nb5 0 {vdd}
vnb4 nb4 0 {vdd}
vnb3 nb3 0 {vdd}
vnb2 nb2 0 {vdd}
vnb1 nb1 0 {vdd}
vnb0 nb0 0 {vdd}

.control
tran 1n 2.3u
* Read both sides just before the clock rises, at the end of a reset phase
let difference = v(xadc.topp) - v(xadc.topn)
meas tran before find difference at=1.88u
meas tran after find difference at=2.19u
let step_v = before - after
* Ideal bit-8 step, vref * 2^9 / 1024
let gain_error_pct = 100 * (step_v / (0.9 * 512 / 1024) - 1)
let parasitic_units = 2 * 0.9 * 256 / step_v - 1022
echo "gain_error_pct = $&gain_error_pct"
echo "parasitic_units = $&parasitic_units"
.endc
.end
