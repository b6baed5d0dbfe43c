Honsar preamplifier and trim DAC: operating point, gain, trim step and input capacitance

* supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* bias: 1 uA sink out of ibias, 10 Mohm in parallel
ibias ibias vss 1u
rbias ibias vss 10meg

* differential input at 0.45 V common mode, 500 ohm a side
vcm cm vss 0.45
vdiff diff vss dc 0 ac 1 pwl(0 -0.9 100n -0.9 2.1u 0.9 2.5u 0.9)
eplus sourcep cm diff vss 0.5
eminus sourcen cm diff vss -0.5
rsourcep sourcep topp 500
rsourcen sourcen topn 500

* capacitor DAC top plates, 39 pF a side
cdacp topp vss 39p
cdacn topn vss 39p

* zero-volt sensors for the input charge
vsensep topp inp 0
vsensen topn inn 0

* trim code through 1 kohm a pin
.param code=15
vtrim0 trimsource0 vss {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trimsource1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trimsource2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trimsource3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trimsource4 vss {vdd*(floor(code/16)-2*floor(code/32))}
rtrim0 trimsource0 t0 1k
rtrim1 trimsource1 t1 1k
rtrim2 trimsource2 t2 1k
rtrim3 trimsource3 t3 1k
rtrim4 trimsource4 t4 1k

* device under test
* The comparator is drawn and its configurations list it whole, so this block bench reads the schematics
* of its two cells, with their estimated wire loads.
.include ../build/netlists/honsar_preamp.spice
.include ../build/netlists/honsar_trimdac.spice
xpreamp inp inn outp outn ibias bias avdd vss honsar_preamp
xtrim outp outn t4 t3 t2 t1 t0 bias avdd vss honsar_trimdac

* StrongARM input pair as the load, W=4u L=1u, at the start of evaluation
* Drain and source sit on vss, as the tail switch holds them when evaluation starts.
xlatchp vss outp vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xlatchn vss outn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set noaskquit
echo "preamp_op: operating point at code 15"
op
let out_cm_v = (v(outp) + v(outn)) / 2
let overdrive_p = v(outp) - @n.xlatchp.nsg13_lv_nmos[vth]
let overdrive_n = v(outn) - @n.xlatchn.nsg13_lv_nmos[vth]
let latch_overdrive_mv = 1000 * (overdrive_p + overdrive_n) / 2
let tail_ua = 1e6 * (@n.xpreamp.xmtail1.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail2.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail3.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail4.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail5.nsg13_lv_pmos[ids])
let tail_vsd = v(avdd) - v(xpreamp.common)
let tail_vdsat_mv = 1000 * @n.xpreamp.xmtail1.nsg13_lv_pmos[vdss]
let tail_headroom_mv = 1000 * tail_vsd - tail_vdsat_mv
let load_ua = 1e6 * (@n.xpreamp.xmloadp.nsg13_lv_nmos[ids] + @n.xpreamp.xmloadn.nsg13_lv_nmos[ids]) / 2
let load_overdrive_mv = 1000 * (v(outp) - @n.xpreamp.xmloadp.nsg13_lv_nmos[vth])
let pair_vsg_v = v(xpreamp.common) - 0.45
echo "out_cm_v = $&out_cm_v"
echo "latch_overdrive_mv = $&latch_overdrive_mv"
echo "tail_ua = $&tail_ua"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "load_ua = $&load_ua"
echo "load_overdrive_mv = $&load_overdrive_mv"
echo "pair_vsg_v = $&pair_vsg_v"

echo "preamp_op: differential gain at code 15"
ac dec 20 1k 1g
let gain_vector = mag(v(outp) - v(outn))
let gain = gain_vector[0]
let corner_level = gain / sqrt(2)
meas ac bandwidth_hz when gain_vector=corner_level fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
echo "gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"

echo "preamp_op: input capacitance over the full-scale ramp"
tran 2n 2.5u
meas tran input_charge_c integ i(vsensep) from=100n to=2.1u
meas tran ramp_start_v find v(inp) at=100n
meas tran ramp_end_v find v(inp) at=2.1u
let input_cap_ff = 1e15 * input_charge_c / (ramp_end_v - ramp_start_v)
echo "input_cap_ff = $&input_cap_ff"

* trip points: input where outp equals outn, for four codes
foreach trimcode 0 15 16 31
  echo "preamp_op: trip point at code $trimcode"
  alterparam code = $trimcode
  reset
  dc vdiff -0.04 0.04 0.0001
  let output_difference = v(outp) - v(outn)
  meas dc trip_v when output_difference=0
  set trip_$trimcode = $&trip_v
  ac lin 1 1k 1k
  let code_gain = mag(v(outp) - v(outn))
  set gain_$trimcode = $&code_gain
end
let trim_step_mv = 1000 * abs(($trip_16) - ($trip_15))
let trim_span_mv = 1000 * abs(($trip_0) - ($trip_31)) / 2
let trip_code15_mv = 1000 * ($trip_15)
echo "trim_step_mv = $&trim_step_mv"
echo "trim_span_mv = $&trim_span_mv"
echo "trip_code15_mv = $&trip_code15_mv"

* gain at the trim ends, where one load carries all the trim current and the other none (R4)
let gain_code0 = $gain_0
let gain_code31 = $gain_31
let gain_trim_ends = (gain_code0 + gain_code31 - abs(gain_code0 - gain_code31)) / 2
echo "gain_code0 = $&gain_code0"
echo "gain_code31 = $&gain_code31"
echo "gain_trim_ends = $&gain_trim_ends"

* tail current over the supply range, at this corner's process and temperature (R5)
* The trim pins follow the supply through vdd.
alterparam code = 15
echo "preamp_op: tail current at avdd = 1.08 V"
alterparam vdd = 1.08
reset
op
let supply_tail_ua = 1e6 * (@n.xpreamp.xmtail1.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail2.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail3.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail4.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail5.nsg13_lv_pmos[ids])
set tail_low = $&supply_tail_ua
echo "preamp_op: tail current at avdd = 1.2 V"
alterparam vdd = 1.2
reset
op
let supply_tail_ua = 1e6 * (@n.xpreamp.xmtail1.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail2.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail3.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail4.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail5.nsg13_lv_pmos[ids])
set tail_nominal = $&supply_tail_ua
echo "preamp_op: tail current at avdd = 1.32 V"
alterparam vdd = 1.32
reset
op
let supply_tail_ua = 1e6 * (@n.xpreamp.xmtail1.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail2.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail3.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail4.nsg13_lv_pmos[ids] + @n.xpreamp.xmtail5.nsg13_lv_pmos[ids])
set tail_high = $&supply_tail_ua
let tail_low_supply_ua = $tail_low
let tail_nominal_supply_ua = $tail_nominal
let tail_high_supply_ua = $tail_high
let tail_supply_change_pct = 100 * abs(tail_high_supply_ua - tail_low_supply_ua) / tail_nominal_supply_ua
echo "tail_low_supply_ua = $&tail_low_supply_ua"
echo "tail_high_supply_ua = $&tail_high_supply_ua"
echo "tail_supply_change_pct = $&tail_supply_change_pct"
.endc

.end
