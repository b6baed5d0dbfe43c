* Honsar analog macro

.subckt honsar_adc vinp vinn vref ibias clk trim4 trim3 trim2 trim1 trim0 sample track3 track2 track1 track0
+ pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0
+ na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ comp valid clk_logic avdd vss

* Sampling
xvcm vref vcm vss honsar_vcm
xswitchp vinp topp vcm sample avdd vss honsar_tgate
xswitchn vinn topn vcm sample avdd vss honsar_tgate

* Capacitor DAC
* Each side's gain units follow its own input pin while they track.
xdacp topp pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vinp track3 track2 track1 track0
+ vref avdd vss honsar_cdac
xdacn topn na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0 vinn track3 track2 track1 track0
+ vref avdd vss honsar_cdac

* Clock and comparator
xclock clk clk_comp clk_logic avdd vss honsar_clkbuf
xcomparator topp topn clk_comp trim4 trim3 trim2 trim1 trim0 ibias comp valid avdd vss honsar_comparator

* Estimated wire loads
* Top plates to the comparator, about 40 um each at 0.15 fF/um
cwtopp topp vss 6f
cwtopn topn vss 6f
* Clock to the comparator, about 60 um
cwclock clk_comp vss 9f
* vcm to both switches, about 80 um
cwvcm vcm vss 12f

.ends honsar_adc
