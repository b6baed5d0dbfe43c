Latch speed: clock buffer, StrongARM latch and SR latch

* Supply
Vavdd avdd 0 {vdd}

* Clock from 50 ohm, 1 ns edges, 3.2 MHz
* A 100 ns low start resets the latch before the first evaluation.
Vclk clk_source 0 PULSE(0 {vdd} 100n 1n 1n 155.25n 312.5n)
Rclk clk_source clk 50

* Inputs, switched in the middle of each low half cycle
* They stand for the preamp outputs: 40 kohm a side, +2.5 mV and -2.5 mV in alternate cycles
* (0.9 mV at the comparator input times a gain of 2.8).
.param common_mode = 0.5
.param half_step = 1.25m
Vinp inp_source 0 PULSE({common_mode + half_step} {common_mode - half_step} 306n 1n 1n 311.5n 625n)
Vinn inn_source 0 PULSE({common_mode - half_step} {common_mode + half_step} 306n 1n 1n 311.5n 625n)
Rinp inp_source inp 40k
Rinn inn_source inn 40k

* Blocks under test
* The comparator is drawn and its configurations list it whole, so this block bench reads the schematics
* of the StrongARM and SR latch, with their estimated wire loads.
.include ../build/netlists/honsar_strongarm.spice
.include ../build/netlists/honsar_srlatch.spice
xclock clk clk_comp clk_logic avdd 0 honsar_clkbuf
xlatch inp inn clk_comp outp outn avdd 0 honsar_strongarm
xsr outn outp q qb valid avdd 0 honsar_srlatch

* Next-stage loads: adc_bridge inputs of a few fF
Cload_q q 0 3f
Cload_valid valid 0 3f
Cload_clk_logic clk_logic 0 3f

* Defined start for the SR latch
.ic v(q)=0 v(qb)={vdd}

* Kickback probes
Bkick_diff kick_diff 0 V=abs(v(inp) - v(inn) - v(inp_source) + v(inn_source))
Bkick_common kick_common 0 V=abs(v(inp) + v(inn) - v(inp_source) - v(inn_source)) / 2

.save v(clk) v(clk_comp) v(outp) v(outn) v(q) v(valid) v(kick_diff) v(kick_common) i(Vavdd)
.tran 0.05n 2000n

* Clock edges at 50 %: rising near 100.5 ns + k * 312.5 ns, falling 156.25 ns later
* Resolve time, q rising (cycles 2 and 4) and falling (cycles 3 and 5)
.meas tran q_rise_cycle2_s TRIG v(clk) VAL={vdd/2} RISE=1 TD=700n TARG v(q) VAL={vdd/2} RISE=1 TD=700n
.meas tran q_fall_cycle3_s TRIG v(clk) VAL={vdd/2} RISE=1 TD=1010n TARG v(q) VAL={vdd/2} FALL=1 TD=1010n
.meas tran q_rise_cycle4_s TRIG v(clk) VAL={vdd/2} RISE=1 TD=1320n TARG v(q) VAL={vdd/2} RISE=1 TD=1320n
.meas tran q_fall_cycle5_s TRIG v(clk) VAL={vdd/2} RISE=1 TD=1640n TARG v(q) VAL={vdd/2} FALL=1 TD=1640n
.meas tran resolve_rise_ns param='max(q_rise_cycle2_s, q_rise_cycle4_s) * 1e9'
.meas tran resolve_fall_ns param='max(q_fall_cycle3_s, q_fall_cycle5_s) * 1e9'
.meas tran resolve_ns param='max(resolve_rise_ns, resolve_fall_ns)'

* Decisions at the end of each evaluation: q high for +2.5 mV, low for -2.5 mV
.meas tran q_cycle1_v FIND v(q) AT=560n
.meas tran q_cycle2_v FIND v(q) AT=873n
.meas tran q_cycle3_v FIND v(q) AT=1185n
.meas tran q_cycle4_v FIND v(q) AT=1498n
.meas tran q_cycle5_v FIND v(q) AT=1810n
.meas tran decisions_ok param='(q_cycle1_v < vdd/2) * (q_cycle2_v > vdd/2) * (q_cycle3_v < vdd/2) * (q_cycle4_v > vdd/2) * (q_cycle5_v < vdd/2)'

* Reset: both outputs above 90 % of avdd late in each low half cycle
.meas tran outp_before_cycle3_v MIN v(outp) FROM=990n TO=1035n
.meas tran outn_before_cycle3_v MIN v(outn) FROM=990n TO=1035n
.meas tran outp_before_cycle4_v MIN v(outp) FROM=1302n TO=1347n
.meas tran outn_before_cycle4_v MIN v(outn) FROM=1302n TO=1347n
.meas tran reset_ok param='(min(outp_before_cycle3_v, outp_before_cycle4_v) > 0.9 * vdd) * (min(outn_before_cycle3_v, outn_before_cycle4_v) > 0.9 * vdd)'
* Reset time after the falling edge of cycle 2 (outn was low)
.meas tran reset_s TRIG v(clk) VAL={vdd/2} FALL=1 TD=800n TARG v(outn) VAL={0.9 * vdd} RISE=1 TD=800n
.meas tran reset_ns param='reset_s * 1e9'

* Kickback at the latch inputs during evaluation of cycles 2 and 3
.meas tran kick_diff_v MAX v(kick_diff) FROM=726n TO=1190n
.meas tran kick_common_v MAX v(kick_common) FROM=726n TO=1190n
.meas tran kickback_diff_mv param='kick_diff_v * 1e3'
.meas tran kickback_common_mv param='kick_common_v * 1e3'

* Average supply current over four clock periods
.meas tran supply_average_a AVG i(Vavdd) FROM=413n TO=1663n
.meas tran supply_ua param='-supply_average_a * 1e6'

.end
