Honsar clock buffer edges under the comparator and the logic's clock input

.param period=312.5n
.include macro_cells.inc

* Supply and bias
vavdd avdd 0 {vdd}
ibias ibias 0 1u
rbias ibias 0 10meg

* Clock from 50 ohm, as in the converter benches
* A pulse source stopped this bench at slow_cold, a rounding error before its first falling edge.
bclock clock_source 0 v=vdd/2*(1+tanh(137*sin(2*pi*(time-10.5n)/period)))
rclock clock_source clk 50

* Clock buffer
xclock clk clk_comp clk_logic avdd 0 honsar_clkbuf

* Comparator load, deciding 1 mV each cycle at mid trim
vinputp inp 0 0.4505
vinputn inn 0 0.4495
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xcomparator inp inn clk_comp trim4 trim3 trim2 trim1 trim0 ibias comp valid avdd 0 honsar_comparator

* Top-level wire to the comparator, as the macro's netlist estimates it (60 um)
cwire_comp clk_comp 0 9f

* Logic's clock input
* The clock port of the routed SAR logic drives the root of its clock tree, built from sg13g2_buf_2 and
* sg13g2_buf_4. This is pin A of sg13g2_buf_4, the larger: 4.34 fF, the highest of its rise and fall
* capacitance ranges in the kit's Liberty sg13g2_stdcell_typ_1p20V_25C, _slow_1p08V_125C and _fast_1p32V_m40C.
clogic clk_logic 0 4.34f

.control
* Steps of at most 200 ps
* The edges set their own steps. Against 20 ps, the slowest edge read 0.1698 ns against 0.1656 ns at slow_cold
* and 0.1139 ns against 0.1136 ns at fast_hot, a little slower, in an eighth of the time.
let stop = 3.5 * 312.5e-9
tran 10p $&stop 0 200p

* Thresholds from the supply
let supply = v(avdd)[1]
let low = 0.1 * supply
let high = 0.9 * supply

* Edges of the third cycle
meas tran comp_rise trig v(clk_comp) val=$&low rise=3 targ v(clk_comp) val=$&high rise=3
meas tran comp_fall trig v(clk_comp) val=$&high fall=3 targ v(clk_comp) val=$&low fall=3
meas tran logic_rise trig v(clk_logic) val=$&low rise=3 targ v(clk_logic) val=$&high rise=3
meas tran logic_fall trig v(clk_logic) val=$&high fall=3 targ v(clk_logic) val=$&low fall=3
compose edges values comp_rise comp_fall logic_rise logic_fall
let edge_ns = 1e9 * vecmax(edges)
echo "clock_edges: clk_comp rises in $&comp_rise s and falls in $&comp_fall s"
echo "clock_edges: clk_logic rises in $&logic_rise s and falls in $&logic_fall s"
print edge_ns
.endc
.end
