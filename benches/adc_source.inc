* Honsar converter bench sources

* Supplies
vavdd avdd 0 {vdd}
vreference reference_source 0 {vref}
rreference reference_source reference_filtered 20
creference reference_filtered 0 100n
rreference_pin reference_filtered reference_sensed 2
vreference_sense reference_sensed vref 0

* Bias sink, 1 uA with 10 Mohm in parallel
ibias ibias 0 1u
rbias ibias 0 10meg

* Clock from 50 ohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclock clock_source clk 50

* Reset released after two clock periods
vreset reset_level 0 pwl(0 0 {3*period} 0 {3*period+1n} {vdd})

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

* Gain code as static levels through 1 kohm, to the logic's gain pins
vgain0 gain_source0 0 {vdd*(floor(gain_code/1)-2*floor(gain_code/2))}
vgain1 gain_source1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain_source2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain_source3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
rgain0 gain_source0 gain0 1k
rgain1 gain_source1 gain1 1k
rgain2 gain_source2 gain2 1k
rgain3 gain_source3 gain3 1k

* Input from 500 ohm a side
rinputp input_sourcep vinp 500
rinputn input_sourcen vinn 500

* Analog macro
xadc vinp vinn vref ibias clk trim4 trim3 trim2 trim1 trim0 sample track3 track2 track1 track0
+ pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0
+ na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ comp valid clk_logic avdd 0 honsar_adc
