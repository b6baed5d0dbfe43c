Sampling T-switch into one DAC side

* Supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* Reference through the bench network
vreference reference_source 0 {vref}
rreference_series reference_source reference_bypass 20
creference_bypass reference_bypass 0 100n
rreference_feed reference_bypass vref 2

* Input through 500 ohm, with a step for the tracking run
.param level=0.45
vinput input_level 0 {level}
vstep input_source input_level pulse(0 0 0.14u 1n 1n 10u 20u)
rinput input_source in 500

* Sample from a logic bridge: high to track, 150 ps edges
vsample sample 0 pwl(0 {vdd} 1.7u {vdd} 1.70015u 0)

* Small test current out of the top plate for R_on, zero during the transients
itest top 0 0

* Device under test
* The gain units stay off: the switch then carries the whole DAC's charge.
.include macro_cells.inc
xswitch in top vcm sample avdd vss honsar_tgate
xdivider vref vcm vss honsar_vcm
xdac top
+ dac_a8 dac_a7 dac_a6 dac_a5 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0
+ dac_b8 dac_b7 dac_b6 dac_b5 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0
+ in vss vss vss vss vref avdd vss honsar_cdac

* DAC inputs at reset: every a half at vref, every b half at vss
* Bit 8 stays at reset except in the DAC settling run.
va8 dac_a8 0 pulse(0 0 1.8u 150p 150p 1u 10u)
va7 dac_a7 0 0
va6 dac_a6 0 0
va5 dac_a5 0 0
va4 dac_a4 0 0
va3 dac_a3 0 0
va2 dac_a2 0 0
va1 dac_a1 0 0
va0 dac_a0 0 0
vb8 dac_b8 0 pulse({vdd} {vdd} 2u 150p 150p 1u 10u)
vb7 dac_b7 0 {vdd}
vb6 dac_b6 0 {vdd}
vb5 dac_b5 0 {vdd}
vb4 dac_b4 0 {vdd}
vb3 dac_b3 0 {vdd}
vb2 dac_b2 0 {vdd}
vb1 dac_b1 0 {vdd}
vb0 dac_b0 0 {vdd}

* Comparator input: gate of the preamplifier input pair and its wire, estimated
ccomparator top 0 30f

* Defined start
* Each run starts tracking, with the top plate and the middle node at the input level. Without this the
* operating point at slow_cold needed gmin stepping, and the held charge depended on how it converged.
.nodeset v(top)={level} v(xswitch.middle)={level}

.save v(top) v(in) v(vcm) v(avdd) i(vreference)

.control
let lsb = 1.8/1024
let ron_worst = 0
let droop_worst = 0
let droop_full_scale = 0
let step_high = -1
let step_low = 1
let vcm_level = 0
let divider_current = 0
let track_error = 0
let settle_worst = 0
let vdd_level = 0
option noinit

* R_on from a DC sweep with 100 nA out of the top plate
echo "switch: R_on sweep, input 0 V to 0.9 V"
alter itest dc = 100n
dc vinput 0 0.9 0.01
let ron = (v(in) - v(top)) / 100n
meas dc ron_peak_ohm max ron
let const.ron_worst = ron_peak_ohm
alter itest dc = 0

* Reference load: divider and DAC driver leakage
echo "switch: reference load"
op
let const.vcm_level = v(vcm)
let const.divider_current = -i(vreference)
let const.vdd_level = v(avdd)

* Tracking error after five clock cycles, full-scale step
echo "switch: tracking, input step 0 V to 0.9 V"
alterparam level = 0
reset
alter @vstep[pulse] = [ 0 0.9 0.14u 1n 1n 10u 20u ]
tran 2n 1.7u
meas tran top_tracked_v find v(top) at=1.699u
let const.track_error = abs(top_tracked_v - 0.9)
alter @vstep[pulse] = [ 0 0 0.14u 1n 1n 10u 20u ]

* Hold droop at the two ends of the converted range
foreach level 0.055 0.845
  echo "switch: hold droop, input $level V"
  alterparam level = $level
  reset
  tran 2n 4.8u
  meas tran top_held_v find v(top) at=1.75u
  meas tran top_late_v find v(top) at=4.75u
  let droop = abs(top_late_v - top_held_v)
  if droop > const.droop_worst
    let const.droop_worst = droop
  end
end

* Droop at full scale over the first decision
* A top plate at a rail holds there for one clock period only, until the first DAC move takes it toward
* vcm. There the inner NMOS (at 0 V) and the PMOS well junction (at 0.9 V) leak most.
foreach level 0 0.9
  echo "switch: hold droop over one period, input $level V"
  alterparam level = $level
  reset
  tran 2n 2.1u
  meas tran top_held_v find v(top) at=1.75u
  meas tran top_late_v find v(top) at=2.0625u
  let droop = abs(top_late_v - top_held_v)
  if droop > const.droop_full_scale
    let const.droop_full_scale = droop
  end
end

* Charge injection spread over inputs 0, 0.45 and 0.9 V
foreach level 0 0.45 0.9
  echo "switch: switch-off step, input $level V"
  alterparam level = $level
  reset
  tran 1n 1.8u
  meas tran top_tracking_v find v(top) at=1.69u
  meas tran top_held_v find v(top) at=1.75u
  let step = top_held_v - top_tracking_v
  if step > const.step_high
    let const.step_high = step
  end
  if step < const.step_low
    let const.step_low = step
  end
end

* DAC settling: bit 8 a half to vss at 1.8 us, b half to vref at 2 us
echo "switch: DAC bit 8 settling on the held top plate"
alterparam level = 0.45
reset
alter @va8[pulse] = [ 0 $&const.vdd_level 1.8u 150p 150p 1u 10u ]
alter @vb8[pulse] = [ $&const.vdd_level 0 2u 150p 150p 1u 10u ]
tran 1n 2.2u
meas tran top_down_v find v(top) at=1.99u
meas tran top_up_v find v(top) at=2.19u
let band_down = top_down_v + 0.25 * const.lsb
let band_up = top_up_v - 0.25 * const.lsb
meas tran down_s when v(top)=band_down td=1.8u cross=1
meas tran up_s when v(top)=band_up td=2u cross=1
let const.settle_worst = max(down_s - 1.8u, up_s - 2u)

setplot const
let ron_kohm = ron_worst / 1k
let droop_lsb = droop_worst / lsb
let injection_lsb = (step_high - step_low) / lsb
let step_high_lsb = step_high / lsb
let step_low_lsb = step_low / lsb
let vcm_v = vcm_level
let vref_load_ua = divider_current / 1u
let track_error_lsb = track_error / lsb
let dac_settle_ns = settle_worst / 1n
echo "ron_kohm = $&ron_kohm"
echo "droop_lsb = $&droop_lsb"
let full_scale_droop_lsb = droop_full_scale / lsb
echo "full_scale_droop_lsb = $&full_scale_droop_lsb"
echo "injection_lsb = $&injection_lsb"
let hold_error_lsb = droop_lsb + injection_lsb
echo "hold_error_lsb = $&hold_error_lsb"
echo "step_high_lsb = $&step_high_lsb"
echo "step_low_lsb = $&step_low_lsb"
echo "vcm_v = $&vcm_v"
echo "vref_load_ua = $&vref_load_ua"
echo "track_error_lsb = $&track_error_lsb"
echo "dac_settle_ns = $&dac_settle_ns"
.endc

.end
