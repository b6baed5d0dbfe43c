v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling T-switch} -640 -560 0 0 0.4 0.4 {}
T {sample high = track. The inner gate (middle to top) opens first and sets the sampling instant.} -640 -520 0 0 0.2 0.2 {}
T {While sample is low the middle node sits at vcm, so the open inner gate has almost no drain-source voltage.} -640 -500 0 0 0.2 0.2 {}
T {Both PMOS wells sit on middle to remove their body effect. In hold a well junction toward the top plate is forward biased by up to 0.45 V, which is in the droop at fast_hot.} -640 -480 0 0 0.2 0.2 {}
T {ng gives the drawn fingers: the kit model of a single PMOS finger wider than 12u conducts far too little.} -640 -460 0 0 0.2 0.2 {}
T {drive: small, light gate load} -340 -470 0 0 0.15 0.15 {}
T {drive: inner PMOS gate} -140 -470 0 0 0.15 0.15 {}
T {slow on purpose: long channel} 60 -470 0 0 0.15 0.15 {}
T {delays the outer gate past inner} 60 -455 0 0 0.15 0.15 {}
T {drive: 45u outer NMOS, vcm PMOS} 260 -470 0 0 0.15 0.15 {}
T {outer NMOS: L=0.3u for low VT,} -340 -80 0 0 0.15 0.15 {}
T {45u: flat R_on, charge never reaches top} -340 -65 0 0 0.15 0.15 {}
T {inner NMOS 10u, L=0.2u: halo leaks less} -140 -80 0 0 0.15 0.15 {}
T {than 0.3u for its R_on; sets fast_hot droop} -140 -65 0 0 0.15 0.15 {}
T {vcm NMOS: small, only} 60 -80 0 0 0.15 0.15 {}
T {charges the middle node} 60 -65 0 0 0.15 0.15 {}
T {outer PMOS: well on middle, no body effect} -340 210 0 0 0.15 0.15 {}
T {42u as 7 fingers} -340 225 0 0 0.15 0.15 {}
T {inner PMOS: well on middle, mid-range R_on;} -140 210 0 0 0.15 0.15 {}
T {16u against hold error at fast_hot} -140 225 0 0 0.15 0.15 {}
T {vcm PMOS: small} 60 210 0 0 0.15 0.15 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=top}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vcm}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=sample}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=avdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=l1 lab=sample}
C {lab_pin.sym} -280 -430 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} -280 -400 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} -280 -370 0 1 {name=l4 lab=sample_bar_early}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l5 lab=sample}
C {lab_pin.sym} -280 -330 0 1 {name=l6 lab=sample_bar_early}
C {lab_pin.sym} -280 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -270 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -400 0 0 {name=l9 lab=sample_bar_early}
C {lab_pin.sym} -80 -430 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} -80 -400 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} -80 -370 0 1 {name=l12 lab=sample_early}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l13 lab=sample_bar_early}
C {lab_pin.sym} -80 -330 0 1 {name=l14 lab=sample_early}
C {lab_pin.sym} -80 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 -270 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l17 lab=sample_early}
C {lab_pin.sym} 120 -430 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} 120 -400 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 120 -370 0 1 {name=l20 lab=sample_bar_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l21 lab=sample_early}
C {lab_pin.sym} 120 -330 0 1 {name=l22 lab=sample_bar_late}
C {lab_pin.sym} 120 -300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 -270 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l25 lab=sample_bar_late}
C {lab_pin.sym} 320 -430 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 320 -400 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 320 -370 0 1 {name=l28 lab=sample_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l29 lab=sample_bar_late}
C {lab_pin.sym} 320 -330 0 1 {name=l30 lab=sample_late}
C {lab_pin.sym} 320 -300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 -270 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M9 l=0.3u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l33 lab=sample_late}
C {lab_pin.sym} -280 -30 0 1 {name=l34 lab=in}
C {lab_pin.sym} -280 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -280 30 0 1 {name=l36 lab=middle}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 150 0 0 {name=M10 l=0.3u w=42u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 150 0 0 {name=l37 lab=sample_bar_late}
C {lab_pin.sym} -280 120 0 1 {name=l38 lab=in}
C {lab_pin.sym} -280 150 0 1 {name=l39 lab=middle}
C {lab_pin.sym} -280 180 0 1 {name=l40 lab=middle}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M11 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l41 lab=sample_early}
C {lab_pin.sym} -80 -30 0 1 {name=l42 lab=middle}
C {lab_pin.sym} -80 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -80 30 0 1 {name=l44 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 150 0 0 {name=M12 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 150 0 0 {name=l45 lab=sample_bar_early}
C {lab_pin.sym} -80 120 0 1 {name=l46 lab=middle}
C {lab_pin.sym} -80 150 0 1 {name=l47 lab=middle}
C {lab_pin.sym} -80 180 0 1 {name=l48 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M13 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l49 lab=sample_bar_late}
C {lab_pin.sym} 120 -30 0 1 {name=l50 lab=middle}
C {lab_pin.sym} 120 0 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l52 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M14 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l53 lab=sample_late}
C {lab_pin.sym} 120 120 0 1 {name=l54 lab=middle}
C {lab_pin.sym} 120 150 0 1 {name=l55 lab=avdd}
C {lab_pin.sym} 120 180 0 1 {name=l56 lab=vcm}
