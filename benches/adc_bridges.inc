* Honsar logic and bridges

* Leakage to ground at every node
* The logic holds sample low in reset, so the top plates float at the operating point, and without a path to
* ground ngspice finds it only through its transient fallback. 1 Tohm moves a held top plate by under 0.1 uV
* over a conversion.
.option rshunt=1e12

* Bridges between the SAR logic and the analog macro
* Each bridge stands for the logic's own input or output stage, with a 150 ps edge.
alogic_in [clk_logic reset_level comp gain3 gain2 gain1 gain0]
+ [clock_bit reset_bit comp_bit gain3_bit gain2_bit gain1_bit gain0_bit] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

asar [clock_bit reset_bit comp_bit gain3_bit gain2_bit gain1_bit gain0_bit]
+ [pa8_bit pa7_bit pa6_bit pa5_bit pa4_bit pa3_bit pa2_bit pa1_bit pa0_bit
+  pb8_bit pb7_bit pb6_bit pb5_bit pb4_bit pb3_bit pb2_bit pb1_bit pb0_bit
+  na8_bit na7_bit na6_bit na5_bit na4_bit na3_bit na2_bit na1_bit na0_bit
+  nb8_bit nb7_bit nb6_bit nb5_bit nb4_bit nb3_bit nb2_bit nb1_bit nb0_bit
+  sample_bit track3_bit track2_bit track1_bit track0_bit eoc_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/honsar_sar_cosim.vvp"]

alogic_out [sample_bit track3_bit track2_bit track1_bit track0_bit
+  pa8_bit pa7_bit pa6_bit pa5_bit pa4_bit pa3_bit pa2_bit pa1_bit pa0_bit
+  pb8_bit pb7_bit pb6_bit pb5_bit pb4_bit pb3_bit pb2_bit pb1_bit pb0_bit
+  na8_bit na7_bit na6_bit na5_bit na4_bit na3_bit na2_bit na1_bit na0_bit
+  nb8_bit nb7_bit nb6_bit nb5_bit nb4_bit nb3_bit nb2_bit nb1_bit nb0_bit
+  eoc_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ [sample track3 track2 track1 track0 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb8 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0
+  na8 na7 na6 na5 na4 na3 na2 na1 na0 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+  eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
