v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {honsar_preamp: weak-inversion PMOS pair, strong-inversion NMOS diode loads} -900 -900 0 0 0.4 0.4 {}
C {ipin.sym} -800 -700 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -640 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -580 0 0 {name=p3 lab=outp}
C {opin.sym} -800 -520 0 0 {name=p4 lab=outn}
C {iopin.sym} -800 -460 0 0 {name=p5 lab=ibias}
C {opin.sym} -800 -400 0 0 {name=p6 lab=bias}
C {iopin.sym} -800 -340 0 0 {name=p7 lab=avdd}
C {iopin.sym} -800 -280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=Mbias l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=ibias}
T {mirror unit, 1 uA: L=2u for matching, moderate inversion for low Vdsat} 130 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rlink w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 0 -170 0 0 {name=l6 lab=bias}
T {joins ibias to the bias port; carries no DC current, keeps the two ports distinct} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=Mtail1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l7 lab=bias}
C {lab_pin.sym} 1020 -630 0 1 {name=l8 lab=avdd}
C {lab_pin.sym} 1020 -600 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 1020 -570 0 1 {name=l10 lab=common}
T {tail unit 1 of 5, same as Mbias} 1130 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=Mtail2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -600 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 1720 -630 0 1 {name=l12 lab=avdd}
C {lab_pin.sym} 1720 -600 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 1720 -570 0 1 {name=l14 lab=common}
T {tail unit 2 of 5, same as Mbias} 1830 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=Mtail3 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 2420 -630 0 1 {name=l16 lab=avdd}
C {lab_pin.sym} 2420 -600 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 2420 -570 0 1 {name=l18 lab=common}
T {tail unit 3 of 5, same as Mbias} 2530 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=Mtail4 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l19 lab=bias}
C {lab_pin.sym} 1020 -380 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 1020 -350 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 1020 -320 0 1 {name=l22 lab=common}
T {tail unit 4 of 5, same as Mbias} 1130 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -350 0 0 {name=Mtail5 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -350 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 1720 -380 0 1 {name=l24 lab=avdd}
C {lab_pin.sym} 1720 -350 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 1720 -320 0 1 {name=l26 lab=common}
T {tail unit 5 of 5, same as Mbias} 1830 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Minp l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1020 -30 0 1 {name=l28 lab=common}
C {lab_pin.sym} 1020 0 0 1 {name=l29 lab=common}
C {lab_pin.sym} 1020 30 0 1 {name=l30 lab=outn}
T {IC about 0.14 at 2.5 uA; W*L=6 um2 for 1.3 mV pair sigma; L=0.3u lowers |Vth| (R5)} 1130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Minn l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 2120 -30 0 1 {name=l32 lab=common}
C {lab_pin.sym} 2120 0 0 1 {name=l33 lab=common}
C {lab_pin.sym} 2120 30 0 1 {name=l34 lab=outp}
T {matched to Minp; drain on outp so outp-outn follows inp-inn} 2230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=Mloadp l=5.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 350 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1020 320 0 1 {name=l36 lab=outp}
C {lab_pin.sym} 1020 350 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1020 380 0 1 {name=l38 lab=vss}
T {Vov 0.27 V at 3 uA (pair plus trim), W*L=7.2 um2; output CM 0.45-0.55 V at every crossing (R3, R4)} 1130 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 350 0 0 {name=Mloadn l=5.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 350 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 2120 320 0 1 {name=l40 lab=outn}
C {lab_pin.sym} 2120 350 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2120 380 0 1 {name=l42 lab=vss}
T {matched to Mloadp} 2230 340 0 0 0.2 0.2 {}
C {capa.sym} 1000 700 0 0 {name=Cwoutp value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 670 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1000 730 0 0 {name=l44 lab=vss}
T {estimated wire load} 1040 690 0 0 0.2 0.2 {}
C {capa.sym} 1400 700 0 0 {name=Cwoutn value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1400 670 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1400 730 0 0 {name=l46 lab=vss}
T {estimated wire load} 1440 690 0 0 0.2 0.2 {}
C {capa.sym} 1800 700 0 0 {name=Cwcommon value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1800 670 0 0 {name=l47 lab=common}
C {lab_pin.sym} 1800 730 0 0 {name=l48 lab=vss}
T {estimated wire load} 1840 690 0 0 0.2 0.2 {}
C {capa.sym} 2200 700 0 0 {name=Cwbias value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2200 670 0 0 {name=l49 lab=bias}
C {lab_pin.sym} 2200 730 0 0 {name=l50 lab=vss}
T {estimated wire load} 2240 690 0 0 0.2 0.2 {}
