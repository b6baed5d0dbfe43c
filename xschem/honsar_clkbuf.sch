v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -900 -760 0 0 0.5 0.5 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -900 -320 0 0 {name=p2 lab=clk_comp}
C {opin.sym} -900 -240 0 0 {name=p3 lab=clk_logic}
C {iopin.sym} -900 -160 0 0 {name=p4 lab=avdd}
C {iopin.sym} -900 -80 0 0 {name=p5 lab=vss}
T {Two inversions to each output, so clk_comp and clk_logic follow clk.} -900 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=Minput_pmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -280 -230 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} -280 -200 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} -280 -170 0 1 {name=l4 lab=clk_bar}
T {Minput_pmos: small pin load, drives two stages} -230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 40 0 0 {name=Minput_nmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 40 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -280 10 0 1 {name=l6 lab=clk_bar}
C {lab_pin.sym} -280 40 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 70 0 1 {name=l8 lab=vss}
T {Minput_nmos: small pin load, drives two stages} -230 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mcomp_pmos l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l9 lab=clk_bar}
C {lab_pin.sym} 520 -230 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} 520 -200 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 520 -170 0 1 {name=l12 lab=clk_comp}
T {Mcomp_pmos: drives about 10 fF of gates in 0.1 ns} 570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=Mcomp_nmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l13 lab=clk_bar}
C {lab_pin.sym} 520 10 0 1 {name=l14 lab=clk_comp}
C {lab_pin.sym} 520 40 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l16 lab=vss}
T {Mcomp_nmos: drives about 10 fF of gates in 0.1 ns} 570 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=Mlogic_pmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l17 lab=clk_bar}
C {lab_pin.sym} 1320 -230 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} 1320 -200 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 1320 -170 0 1 {name=l20 lab=clk_logic}
T {Mlogic_pmos: the logic's clock-tree input, about 4 fF} 1370 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=Mlogic_nmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 40 0 0 {name=l21 lab=clk_bar}
C {lab_pin.sym} 1320 10 0 1 {name=l22 lab=clk_logic}
C {lab_pin.sym} 1320 40 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 70 0 1 {name=l24 lab=vss}
T {Mlogic_nmos: the logic's clock-tree input, about 4 fF} 1370 30 0 0 0.2 0.2 {}
