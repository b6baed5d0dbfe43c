v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {honsar_trimdac: 5-bit binary current steering into the preamp outputs} -900 -1100 0 0 0.4 0.4 {}
C {opin.sym} -800 -900 0 0 {name=p1 lab=outp}
C {opin.sym} -800 -840 0 0 {name=p2 lab=outn}
C {ipin.sym} -800 -780 0 0 {name=p3 lab=t[4:0]}
C {ipin.sym} -800 -720 0 0 {name=p4 lab=bias}
C {iopin.sym} -800 -660 0 0 {name=p5 lab=avdd}
C {iopin.sym} -800 -600 0 0 {name=p6 lab=vss}
T {t[k]=1 steers group k into outp: I(outp)-I(outn) = (2*code-31)*Iu, Iu about 34 nA} -800 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Minverterp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l1 lab=t[0]}
C {lab_pin.sym} 20 -930 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 20 -900 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -870 0 1 {name=l4 lab=complement0}
T {static inverter, minimum size} 130 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=Minvertern0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -650 0 0 {name=l5 lab=t[0]}
C {lab_pin.sym} 20 -680 0 1 {name=l6 lab=complement0}
C {lab_pin.sym} 20 -650 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -620 0 1 {name=l8 lab=vss}
T {static inverter, minimum size} 130 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=Msteerp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l9 lab=complement0}
C {lab_pin.sym} 20 -380 0 1 {name=l10 lab=group0}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 20 -320 0 1 {name=l12 lab=outp}
T {on when t high; tiny current, short L} 130 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Msteern0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=t[0]}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=group0}
C {lab_pin.sym} 20 -100 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 20 -70 0 1 {name=l16 lab=outn}
T {on when t low; matched to Msteerp} 130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Munit0 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=group0}
T {unit 1 of 1, Iu about Ibias/29} 130 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 0 {name=Minverterp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -900 0 0 {name=l21 lab=t[1]}
C {lab_pin.sym} 720 -930 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 720 -900 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 720 -870 0 1 {name=l24 lab=complement1}
T {static inverter, minimum size} 830 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -650 0 0 {name=Minvertern1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -650 0 0 {name=l25 lab=t[1]}
C {lab_pin.sym} 720 -680 0 1 {name=l26 lab=complement1}
C {lab_pin.sym} 720 -650 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 -620 0 1 {name=l28 lab=vss}
T {static inverter, minimum size} 830 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=Msteerp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -350 0 0 {name=l29 lab=complement1}
C {lab_pin.sym} 720 -380 0 1 {name=l30 lab=group1}
C {lab_pin.sym} 720 -350 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 720 -320 0 1 {name=l32 lab=outp}
T {on when t high; tiny current, short L} 830 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=Msteern1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l33 lab=t[1]}
C {lab_pin.sym} 720 -130 0 1 {name=l34 lab=group1}
C {lab_pin.sym} 720 -100 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 720 -70 0 1 {name=l36 lab=outn}
T {on when t low; matched to Msteerp} 830 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=Munit1 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l37 lab=bias}
C {lab_pin.sym} 720 170 0 1 {name=l38 lab=avdd}
C {lab_pin.sym} 720 200 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 720 230 0 1 {name=l40 lab=group1}
T {unit 1 of 2, Iu about Ibias/29} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 450 0 0 {name=Munit2 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l41 lab=bias}
C {lab_pin.sym} 720 420 0 1 {name=l42 lab=avdd}
C {lab_pin.sym} 720 450 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 720 480 0 1 {name=l44 lab=group1}
T {unit 2 of 2} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=Minverterp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -900 0 0 {name=l45 lab=t[2]}
C {lab_pin.sym} 1420 -930 0 1 {name=l46 lab=avdd}
C {lab_pin.sym} 1420 -900 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 1420 -870 0 1 {name=l48 lab=complement2}
T {static inverter, minimum size} 1530 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -650 0 0 {name=Minvertern2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -650 0 0 {name=l49 lab=t[2]}
C {lab_pin.sym} 1420 -680 0 1 {name=l50 lab=complement2}
C {lab_pin.sym} 1420 -650 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 -620 0 1 {name=l52 lab=vss}
T {static inverter, minimum size} 1530 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=Msteerp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -350 0 0 {name=l53 lab=complement2}
C {lab_pin.sym} 1420 -380 0 1 {name=l54 lab=group2}
C {lab_pin.sym} 1420 -350 0 1 {name=l55 lab=avdd}
C {lab_pin.sym} 1420 -320 0 1 {name=l56 lab=outp}
T {on when t high; tiny current, short L} 1530 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=Msteern2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l57 lab=t[2]}
C {lab_pin.sym} 1420 -130 0 1 {name=l58 lab=group2}
C {lab_pin.sym} 1420 -100 0 1 {name=l59 lab=avdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l60 lab=outn}
T {on when t low; matched to Msteerp} 1530 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Munit3 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l61 lab=bias}
C {lab_pin.sym} 1420 170 0 1 {name=l62 lab=avdd}
C {lab_pin.sym} 1420 200 0 1 {name=l63 lab=avdd}
C {lab_pin.sym} 1420 230 0 1 {name=l64 lab=group2}
T {unit 1 of 4, Iu about Ibias/29} 1530 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=Munit4 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=l65 lab=bias}
C {lab_pin.sym} 1420 420 0 1 {name=l66 lab=avdd}
C {lab_pin.sym} 1420 450 0 1 {name=l67 lab=avdd}
C {lab_pin.sym} 1420 480 0 1 {name=l68 lab=group2}
T {unit 2 of 4} 1530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=Munit5 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l69 lab=bias}
C {lab_pin.sym} 1420 670 0 1 {name=l70 lab=avdd}
C {lab_pin.sym} 1420 700 0 1 {name=l71 lab=avdd}
C {lab_pin.sym} 1420 730 0 1 {name=l72 lab=group2}
T {unit 3 of 4} 1530 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 950 0 0 {name=Munit6 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 950 0 0 {name=l73 lab=bias}
C {lab_pin.sym} 1420 920 0 1 {name=l74 lab=avdd}
C {lab_pin.sym} 1420 950 0 1 {name=l75 lab=avdd}
C {lab_pin.sym} 1420 980 0 1 {name=l76 lab=group2}
T {unit 4 of 4} 1530 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -900 0 0 {name=Minverterp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -900 0 0 {name=l77 lab=t[3]}
C {lab_pin.sym} 2120 -930 0 1 {name=l78 lab=avdd}
C {lab_pin.sym} 2120 -900 0 1 {name=l79 lab=avdd}
C {lab_pin.sym} 2120 -870 0 1 {name=l80 lab=complement3}
T {static inverter, minimum size} 2230 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -650 0 0 {name=Minvertern3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -650 0 0 {name=l81 lab=t[3]}
C {lab_pin.sym} 2120 -680 0 1 {name=l82 lab=complement3}
C {lab_pin.sym} 2120 -650 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2120 -620 0 1 {name=l84 lab=vss}
T {static inverter, minimum size} 2230 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -350 0 0 {name=Msteerp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -350 0 0 {name=l85 lab=complement3}
C {lab_pin.sym} 2120 -380 0 1 {name=l86 lab=group3}
C {lab_pin.sym} 2120 -350 0 1 {name=l87 lab=avdd}
C {lab_pin.sym} 2120 -320 0 1 {name=l88 lab=outp}
T {on when t high; tiny current, short L} 2230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=Msteern3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l89 lab=t[3]}
C {lab_pin.sym} 2120 -130 0 1 {name=l90 lab=group3}
C {lab_pin.sym} 2120 -100 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 2120 -70 0 1 {name=l92 lab=outn}
T {on when t low; matched to Msteerp} 2230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Munit7 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l93 lab=bias}
C {lab_pin.sym} 2120 170 0 1 {name=l94 lab=avdd}
C {lab_pin.sym} 2120 200 0 1 {name=l95 lab=avdd}
C {lab_pin.sym} 2120 230 0 1 {name=l96 lab=group3}
T {unit 1 of 8, Iu about Ibias/29} 2230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 450 0 0 {name=Munit8 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 450 0 0 {name=l97 lab=bias}
C {lab_pin.sym} 2120 420 0 1 {name=l98 lab=avdd}
C {lab_pin.sym} 2120 450 0 1 {name=l99 lab=avdd}
C {lab_pin.sym} 2120 480 0 1 {name=l100 lab=group3}
T {unit 2 of 8} 2230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=Munit9 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 700 0 0 {name=l101 lab=bias}
C {lab_pin.sym} 2120 670 0 1 {name=l102 lab=avdd}
C {lab_pin.sym} 2120 700 0 1 {name=l103 lab=avdd}
C {lab_pin.sym} 2120 730 0 1 {name=l104 lab=group3}
T {unit 3 of 8} 2230 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 950 0 0 {name=Munit10 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 950 0 0 {name=l105 lab=bias}
C {lab_pin.sym} 2120 920 0 1 {name=l106 lab=avdd}
C {lab_pin.sym} 2120 950 0 1 {name=l107 lab=avdd}
C {lab_pin.sym} 2120 980 0 1 {name=l108 lab=group3}
T {unit 4 of 8} 2230 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=Munit11 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l109 lab=bias}
C {lab_pin.sym} 2120 1170 0 1 {name=l110 lab=avdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l111 lab=avdd}
C {lab_pin.sym} 2120 1230 0 1 {name=l112 lab=group3}
T {unit 5 of 8} 2230 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1450 0 0 {name=Munit12 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1450 0 0 {name=l113 lab=bias}
C {lab_pin.sym} 2120 1420 0 1 {name=l114 lab=avdd}
C {lab_pin.sym} 2120 1450 0 1 {name=l115 lab=avdd}
C {lab_pin.sym} 2120 1480 0 1 {name=l116 lab=group3}
T {unit 6 of 8} 2230 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=Munit13 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1700 0 0 {name=l117 lab=bias}
C {lab_pin.sym} 2120 1670 0 1 {name=l118 lab=avdd}
C {lab_pin.sym} 2120 1700 0 1 {name=l119 lab=avdd}
C {lab_pin.sym} 2120 1730 0 1 {name=l120 lab=group3}
T {unit 7 of 8} 2230 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1950 0 0 {name=Munit14 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1950 0 0 {name=l121 lab=bias}
C {lab_pin.sym} 2120 1920 0 1 {name=l122 lab=avdd}
C {lab_pin.sym} 2120 1950 0 1 {name=l123 lab=avdd}
C {lab_pin.sym} 2120 1980 0 1 {name=l124 lab=group3}
T {unit 8 of 8} 2230 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -900 0 0 {name=Minverterp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -900 0 0 {name=l125 lab=t[4]}
C {lab_pin.sym} 2820 -930 0 1 {name=l126 lab=avdd}
C {lab_pin.sym} 2820 -900 0 1 {name=l127 lab=avdd}
C {lab_pin.sym} 2820 -870 0 1 {name=l128 lab=complement4}
T {static inverter, minimum size} 2930 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -650 0 0 {name=Minvertern4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -650 0 0 {name=l129 lab=t[4]}
C {lab_pin.sym} 2820 -680 0 1 {name=l130 lab=complement4}
C {lab_pin.sym} 2820 -650 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2820 -620 0 1 {name=l132 lab=vss}
T {static inverter, minimum size} 2930 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -350 0 0 {name=Msteerp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -350 0 0 {name=l133 lab=complement4}
C {lab_pin.sym} 2820 -380 0 1 {name=l134 lab=group4}
C {lab_pin.sym} 2820 -350 0 1 {name=l135 lab=avdd}
C {lab_pin.sym} 2820 -320 0 1 {name=l136 lab=outp}
T {on when t high; tiny current, short L} 2930 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=Msteern4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l137 lab=t[4]}
C {lab_pin.sym} 2820 -130 0 1 {name=l138 lab=group4}
C {lab_pin.sym} 2820 -100 0 1 {name=l139 lab=avdd}
C {lab_pin.sym} 2820 -70 0 1 {name=l140 lab=outn}
T {on when t low; matched to Msteerp} 2930 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=Munit15 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 200 0 0 {name=l141 lab=bias}
C {lab_pin.sym} 2820 170 0 1 {name=l142 lab=avdd}
C {lab_pin.sym} 2820 200 0 1 {name=l143 lab=avdd}
C {lab_pin.sym} 2820 230 0 1 {name=l144 lab=group4}
T {unit 1 of 16, Iu about Ibias/29} 2930 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 450 0 0 {name=Munit16 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 450 0 0 {name=l145 lab=bias}
C {lab_pin.sym} 2820 420 0 1 {name=l146 lab=avdd}
C {lab_pin.sym} 2820 450 0 1 {name=l147 lab=avdd}
C {lab_pin.sym} 2820 480 0 1 {name=l148 lab=group4}
T {unit 2 of 16} 2930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=Munit17 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 700 0 0 {name=l149 lab=bias}
C {lab_pin.sym} 2820 670 0 1 {name=l150 lab=avdd}
C {lab_pin.sym} 2820 700 0 1 {name=l151 lab=avdd}
C {lab_pin.sym} 2820 730 0 1 {name=l152 lab=group4}
T {unit 3 of 16} 2930 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 950 0 0 {name=Munit18 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 950 0 0 {name=l153 lab=bias}
C {lab_pin.sym} 2820 920 0 1 {name=l154 lab=avdd}
C {lab_pin.sym} 2820 950 0 1 {name=l155 lab=avdd}
C {lab_pin.sym} 2820 980 0 1 {name=l156 lab=group4}
T {unit 4 of 16} 2930 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=Munit19 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l157 lab=bias}
C {lab_pin.sym} 2820 1170 0 1 {name=l158 lab=avdd}
C {lab_pin.sym} 2820 1200 0 1 {name=l159 lab=avdd}
C {lab_pin.sym} 2820 1230 0 1 {name=l160 lab=group4}
T {unit 5 of 16} 2930 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1450 0 0 {name=Munit20 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1450 0 0 {name=l161 lab=bias}
C {lab_pin.sym} 2820 1420 0 1 {name=l162 lab=avdd}
C {lab_pin.sym} 2820 1450 0 1 {name=l163 lab=avdd}
C {lab_pin.sym} 2820 1480 0 1 {name=l164 lab=group4}
T {unit 6 of 16} 2930 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1700 0 0 {name=Munit21 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1700 0 0 {name=l165 lab=bias}
C {lab_pin.sym} 2820 1670 0 1 {name=l166 lab=avdd}
C {lab_pin.sym} 2820 1700 0 1 {name=l167 lab=avdd}
C {lab_pin.sym} 2820 1730 0 1 {name=l168 lab=group4}
T {unit 7 of 16} 2930 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1950 0 0 {name=Munit22 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1950 0 0 {name=l169 lab=bias}
C {lab_pin.sym} 2820 1920 0 1 {name=l170 lab=avdd}
C {lab_pin.sym} 2820 1950 0 1 {name=l171 lab=avdd}
C {lab_pin.sym} 2820 1980 0 1 {name=l172 lab=group4}
T {unit 8 of 16} 2930 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2200 0 0 {name=Munit23 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2200 0 0 {name=l173 lab=bias}
C {lab_pin.sym} 2820 2170 0 1 {name=l174 lab=avdd}
C {lab_pin.sym} 2820 2200 0 1 {name=l175 lab=avdd}
C {lab_pin.sym} 2820 2230 0 1 {name=l176 lab=group4}
T {unit 9 of 16} 2930 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2450 0 0 {name=Munit24 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2450 0 0 {name=l177 lab=bias}
C {lab_pin.sym} 2820 2420 0 1 {name=l178 lab=avdd}
C {lab_pin.sym} 2820 2450 0 1 {name=l179 lab=avdd}
C {lab_pin.sym} 2820 2480 0 1 {name=l180 lab=group4}
T {unit 10 of 16} 2930 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=Munit25 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2700 0 0 {name=l181 lab=bias}
C {lab_pin.sym} 2820 2670 0 1 {name=l182 lab=avdd}
C {lab_pin.sym} 2820 2700 0 1 {name=l183 lab=avdd}
C {lab_pin.sym} 2820 2730 0 1 {name=l184 lab=group4}
T {unit 11 of 16} 2930 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2950 0 0 {name=Munit26 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2950 0 0 {name=l185 lab=bias}
C {lab_pin.sym} 2820 2920 0 1 {name=l186 lab=avdd}
C {lab_pin.sym} 2820 2950 0 1 {name=l187 lab=avdd}
C {lab_pin.sym} 2820 2980 0 1 {name=l188 lab=group4}
T {unit 12 of 16} 2930 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3200 0 0 {name=Munit27 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 3200 0 0 {name=l189 lab=bias}
C {lab_pin.sym} 2820 3170 0 1 {name=l190 lab=avdd}
C {lab_pin.sym} 2820 3200 0 1 {name=l191 lab=avdd}
C {lab_pin.sym} 2820 3230 0 1 {name=l192 lab=group4}
T {unit 13 of 16} 2930 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3450 0 0 {name=Munit28 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 3450 0 0 {name=l193 lab=bias}
C {lab_pin.sym} 2820 3420 0 1 {name=l194 lab=avdd}
C {lab_pin.sym} 2820 3450 0 1 {name=l195 lab=avdd}
C {lab_pin.sym} 2820 3480 0 1 {name=l196 lab=group4}
T {unit 14 of 16} 2930 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3700 0 0 {name=Munit29 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 3700 0 0 {name=l197 lab=bias}
C {lab_pin.sym} 2820 3670 0 1 {name=l198 lab=avdd}
C {lab_pin.sym} 2820 3700 0 1 {name=l199 lab=avdd}
C {lab_pin.sym} 2820 3730 0 1 {name=l200 lab=group4}
T {unit 15 of 16} 2930 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3950 0 0 {name=Munit30 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 3950 0 0 {name=l201 lab=bias}
C {lab_pin.sym} 2820 3920 0 1 {name=l202 lab=avdd}
C {lab_pin.sym} 2820 3950 0 1 {name=l203 lab=avdd}
C {lab_pin.sym} 2820 3980 0 1 {name=l204 lab=group4}
T {unit 16 of 16} 2930 3940 0 0 0.2 0.2 {}
C {capa.sym} 3600 -900 0 0 {name=Cwoutp value=6f m=1}
C {lab_pin.sym} 3600 -930 0 0 {name=l205 lab=outp}
C {lab_pin.sym} 3600 -870 0 0 {name=l206 lab=vss}
T {estimated wire load} 3640 -910 0 0 0.2 0.2 {}
C {capa.sym} 3600 -500 0 0 {name=Cwoutn value=6f m=1}
C {lab_pin.sym} 3600 -530 0 0 {name=l207 lab=outn}
C {lab_pin.sym} 3600 -470 0 0 {name=l208 lab=vss}
T {estimated wire load} 3640 -510 0 0 0.2 0.2 {}
C {capa.sym} 3600 -100 0 0 {name=Cwbias value=8f m=1}
C {lab_pin.sym} 3600 -130 0 0 {name=l209 lab=bias}
C {lab_pin.sym} 3600 -70 0 0 {name=l210 lab=vss}
T {estimated wire load} 3640 -110 0 0 0.2 0.2 {}
