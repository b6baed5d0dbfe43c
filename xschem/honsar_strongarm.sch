v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -900 -760 0 0 0.5 0.5 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -320 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -900 -160 0 0 {name=p4 lab=outp}
C {opin.sym} -900 -80 0 0 {name=p5 lab=outn}
C {iopin.sym} -900 0 0 0 {name=p6 lab=avdd}
C {iopin.sym} -900 80 0 0 {name=p7 lab=vss}
T {Evaluates while clk is high: inp > inn pulls outn to vss and leaves outp at avdd.} -900 -680 0 0 0.2 0.2 {}
T {Resets while clk is low: outputs and input-pair drains precharge to avdd.} -900 -650 0 0 0.2 0.2 {}
T {The tail and reset devices are weak on purpose: their slow edges keep the kickback into the 40 kohm preamp outputs small.} -900 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=Mreset_drain_p l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -280 -330 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} -280 -300 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} -280 -270 0 1 {name=l4 lab=drain_p}
T {Mreset_drain_p: weak, slow edge for small kickback} -230 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mreset_outn l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 520 -330 0 1 {name=l6 lab=avdd}
C {lab_pin.sym} 520 -300 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 520 -270 0 1 {name=l8 lab=outn}
T {Mreset_outn: weak, slow edge for small kickback} 570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=Mreset_outp l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 1320 -330 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 1320 -270 0 1 {name=l12 lab=outp}
T {Mreset_outp: weak, slow edge for small kickback} 1370 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=Mreset_drain_n l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 2120 -330 0 1 {name=l14 lab=avdd}
C {lab_pin.sym} 2120 -300 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 2120 -270 0 1 {name=l16 lab=drain_n}
T {Mreset_drain_n: weak, slow edge for small kickback} 2170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=Mcross_pmos_outn l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 520 -150 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} 520 -120 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 520 -90 0 1 {name=l20 lab=outn}
T {Mcross_pmos_outn: W*L 1 um2 for matching} 570 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=Mcross_pmos_outp l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1320 -150 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 1320 -90 0 1 {name=l24 lab=outp}
T {Mcross_pmos_outp: W*L 1 um2 for matching} 1370 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Mcross_nmos_outn l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 520 30 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 520 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l28 lab=drain_p}
T {Mcross_nmos_outn: W*L 1 um2, offset share under 1 mV} 570 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=Mcross_nmos_outp l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 60 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1320 30 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1320 60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 90 0 1 {name=l32 lab=drain_n}
T {Mcross_nmos_outp: W*L 1 um2, offset share under 1 mV} 1370 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=Minp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 240 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 520 210 0 1 {name=l34 lab=drain_p}
C {lab_pin.sym} 520 240 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 270 0 1 {name=l36 lab=tail}
T {Minp: L 1 um tracks preamp loads (R3), W*L 4 um2 for offset} 570 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=Minn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 240 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 1320 210 0 1 {name=l38 lab=drain_n}
C {lab_pin.sym} 1320 240 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 270 0 1 {name=l40 lab=tail}
T {Minn: L 1 um tracks preamp loads (R3), W*L 4 um2 for offset} 1370 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=Mtail l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 420 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 520 390 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 520 420 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l44 lab=vss}
T {Mtail: weak, slow fall for small kickback} 570 410 0 0 0.2 0.2 {}
C {capa.sym} -300 160 0 0 {name=Cw_outn value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} -300 130 0 1 {name=l45 lab=outn}
C {lab_pin.sym} -300 190 0 1 {name=l46 lab=vss}
T {Cw_outn: estimated wire load, 10 um} -270 150 0 0 0.2 0.2 {}
C {capa.sym} 2100 160 0 0 {name=Cw_outp value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2100 130 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 2100 190 0 1 {name=l48 lab=vss}
T {Cw_outp: estimated wire load, 10 um} 2130 150 0 0 0.2 0.2 {}
C {capa.sym} -300 340 0 0 {name=Cw_drain_p value=0.5f m=1 lvs_ignore=open}
C {lab_pin.sym} -300 310 0 1 {name=l49 lab=drain_p}
C {lab_pin.sym} -300 370 0 1 {name=l50 lab=vss}
T {Cw_drain_p: estimated wire load, 3 um} -270 330 0 0 0.2 0.2 {}
C {capa.sym} 2100 340 0 0 {name=Cw_drain_n value=0.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2100 310 0 1 {name=l51 lab=drain_n}
C {lab_pin.sym} 2100 370 0 1 {name=l52 lab=vss}
T {Cw_drain_n: estimated wire load, 3 um} 2130 330 0 0 0.2 0.2 {}
C {capa.sym} 1300 480 0 0 {name=Cw_tail value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 1300 450 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1300 510 0 1 {name=l54 lab=vss}
T {Cw_tail: estimated wire load, 6 um} 1330 470 0 0 0.2 0.2 {}
C {capa.sym} 2100 480 0 0 {name=Cw_clk value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2100 450 0 1 {name=l55 lab=clk}
C {lab_pin.sym} 2100 510 0 1 {name=l56 lab=vss}
T {Cw_clk: estimated wire load, 15 um} 2130 470 0 0 0.2 0.2 {}
