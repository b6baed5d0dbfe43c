* Honsar comparator bench fixture

* Supplies
vavdd avdd 0 {vdd}

* Bias sink, 1 uA with 10 Mohm in parallel
ibias ibias 0 1u
rbias ibias 0 10meg

* Clock from 50 ohm with 1 ns edges, through the macro's clock buffer
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclock clock_source clk 50
xclock clk clk_comp clk_logic avdd 0 honsar_clkbuf

* Trim code as static levels through 1 kohm
vtrim0 trim_source0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim_source1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim_source2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim_source3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim_source4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k
rtrim4 trim_source4 trim4 1k

* Input from 500 ohm a side onto DAC-sized top plates
* One kit MIM of the DAC's 1022 units stands for each held top plate.
rinputp input_sourcep inp 500
rinputn input_sourcen inn 500
xplatep inp 0 cap_cmim w=161.6u l=161.6u
xplaten inn 0 cap_cmim w=161.6u l=161.6u

* Comparator
xcomparator inp inn clk_comp trim4 trim3 trim2 trim1 trim0 ibias comp valid avdd 0 honsar_comparator

* Logic input as the load
* The bridge also makes ngspice cut trtol to 1 for the whole deck, which the decisions need: with capacitors
* in its place and trtol at its default of 7, a 0.1 mV staircase on the extracted comparator at slow_cold turned
* back from 1 to 0 at one level and moved the trip by 0.2 mV, in 0.55 times the run time.
alogic_in [clk_logic comp] [clock_bit comp_bit] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
