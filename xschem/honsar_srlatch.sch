v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch} -900 -760 0 0 0.5 0.5 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=s}
C {ipin.sym} -900 -320 0 0 {name=p2 lab=r}
C {opin.sym} -900 -240 0 0 {name=p3 lab=q}
C {opin.sym} -900 -160 0 0 {name=p4 lab=qb}
C {opin.sym} -900 -80 0 0 {name=p5 lab=valid}
C {iopin.sym} -900 0 0 0 {name=p6 lab=avdd}
C {iopin.sym} -900 80 0 0 {name=p7 lab=vss}
T {NAND latch, active-low inputs: s low sets q, r low resets q, both high hold.} -900 -680 0 0 0.2 0.2 {}
T {valid = NAND(s, r) rises as soon as either input falls.} -900 -650 0 0 0.2 0.2 {}
T {Each input sees one inverter, whose output is low in every reset, so the StrongARM load does not follow the} -900 -620 0 0 0.2 0.2 {}
T {state of q. A NAND gate on the pins loads them by its output state and gave the StrongARM a hysteresis.} -900 -590 0 0 0.2 0.2 {}
T {The input inverters trip near 0.45 V, below the common-mode dip of both StrongARM outputs.} -900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=Mset_input_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l1 lab=s}
C {lab_pin.sym} -280 -230 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} -280 -200 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} -280 -170 0 1 {name=l4 lab=s_inverted}
T {Mset_input_pmos: weak pull-up, low threshold} -230 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=Mset_input_nmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l5 lab=s}
C {lab_pin.sym} -280 -30 0 1 {name=l6 lab=s_inverted}
C {lab_pin.sym} -280 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 30 0 1 {name=l8 lab=vss}
T {Mset_input_nmos: strong pull-down, trips near 0.45 V} -230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=Mset_buffer_pmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l9 lab=s_inverted}
C {lab_pin.sym} 520 -230 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} 520 -200 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 520 -170 0 1 {name=l12 lab=s_buffered}
T {Mset_buffer_pmos: drives two NAND inputs} 570 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mset_buffer_nmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=s_inverted}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=s_buffered}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l16 lab=vss}
T {Mset_buffer_nmos: drives two NAND inputs} 570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 240 0 0 {name=Mreset_input_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 240 0 0 {name=l17 lab=r}
C {lab_pin.sym} -280 210 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} -280 240 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} -280 270 0 1 {name=l20 lab=r_inverted}
T {Mreset_input_pmos: weak pull-up, low threshold} -230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 440 0 0 {name=Mreset_input_nmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 440 0 0 {name=l21 lab=r}
C {lab_pin.sym} -280 410 0 1 {name=l22 lab=r_inverted}
C {lab_pin.sym} -280 440 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 470 0 1 {name=l24 lab=vss}
T {Mreset_input_nmos: strong pull-down, trips near 0.45 V} -230 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 240 0 0 {name=Mreset_buffer_pmos l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 240 0 0 {name=l25 lab=r_inverted}
C {lab_pin.sym} 520 210 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 520 240 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 520 270 0 1 {name=l28 lab=r_buffered}
T {Mreset_buffer_pmos: drives two NAND inputs} 570 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=Mreset_buffer_nmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 440 0 0 {name=l29 lab=r_inverted}
C {lab_pin.sym} 520 410 0 1 {name=l30 lab=r_buffered}
C {lab_pin.sym} 520 440 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 470 0 1 {name=l32 lab=vss}
T {Mreset_buffer_nmos: drives two NAND inputs} 570 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=Mset_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l33 lab=s_buffered}
C {lab_pin.sym} 1320 -230 0 1 {name=l34 lab=avdd}
C {lab_pin.sym} 1320 -200 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 1320 -170 0 1 {name=l36 lab=q}
T {Mset_pmos: min length, rise into a few fF} 1370 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=Mset_hold_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 2120 -230 0 1 {name=l38 lab=avdd}
C {lab_pin.sym} 2120 -200 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 2120 -170 0 1 {name=l40 lab=q}
T {Mset_hold_pmos: min length, rise into a few fF} 2170 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mset_nmos l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l41 lab=s_buffered}
C {lab_pin.sym} 1320 -30 0 1 {name=l42 lab=q}
C {lab_pin.sym} 1320 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 30 0 1 {name=l44 lab=stack_q}
T {Mset_nmos: series pair, 0.6 um for equal fall} 1370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=Mset_hold_nmos l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 160 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1320 130 0 1 {name=l46 lab=stack_q}
C {lab_pin.sym} 1320 160 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 190 0 1 {name=l48 lab=vss}
T {Mset_hold_nmos: series pair, 0.6 um for equal fall} 1370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=Mreset_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 240 0 0 {name=l49 lab=r_buffered}
C {lab_pin.sym} 1320 210 0 1 {name=l50 lab=avdd}
C {lab_pin.sym} 1320 240 0 1 {name=l51 lab=avdd}
C {lab_pin.sym} 1320 270 0 1 {name=l52 lab=qb}
T {Mreset_pmos: min length, rise into a few fF} 1370 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 240 0 0 {name=Mreset_hold_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 240 0 0 {name=l53 lab=q}
C {lab_pin.sym} 2120 210 0 1 {name=l54 lab=avdd}
C {lab_pin.sym} 2120 240 0 1 {name=l55 lab=avdd}
C {lab_pin.sym} 2120 270 0 1 {name=l56 lab=qb}
T {Mreset_hold_pmos: min length, rise into a few fF} 2170 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=Mreset_nmos l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 0 {name=l57 lab=r_buffered}
C {lab_pin.sym} 1320 410 0 1 {name=l58 lab=qb}
C {lab_pin.sym} 1320 440 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 470 0 1 {name=l60 lab=stack_qb}
T {Mreset_nmos: series pair, 0.6 um for equal fall} 1370 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mreset_hold_nmos l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1320 570 0 1 {name=l62 lab=stack_qb}
C {lab_pin.sym} 1320 600 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 630 0 1 {name=l64 lab=vss}
T {Mreset_hold_nmos: series pair, 0.6 um for equal fall} 1370 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -200 0 0 {name=Mvalid_set_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -200 0 0 {name=l65 lab=s_buffered}
C {lab_pin.sym} 2920 -230 0 1 {name=l66 lab=avdd}
C {lab_pin.sym} 2920 -200 0 1 {name=l67 lab=avdd}
C {lab_pin.sym} 2920 -170 0 1 {name=l68 lab=valid}
T {Mvalid_set_pmos: min length, rise into a few fF} 2970 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -200 0 0 {name=Mvalid_reset_pmos l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -200 0 0 {name=l69 lab=r_buffered}
C {lab_pin.sym} 3720 -230 0 1 {name=l70 lab=avdd}
C {lab_pin.sym} 3720 -200 0 1 {name=l71 lab=avdd}
C {lab_pin.sym} 3720 -170 0 1 {name=l72 lab=valid}
T {Mvalid_reset_pmos: min length, rise into a few fF} 3770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=Mvalid_set_nmos l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l73 lab=s_buffered}
C {lab_pin.sym} 2920 -30 0 1 {name=l74 lab=valid}
C {lab_pin.sym} 2920 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2920 30 0 1 {name=l76 lab=stack_valid}
T {Mvalid_set_nmos: series pair, 0.6 um for equal fall} 2970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 160 0 0 {name=Mvalid_reset_nmos l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 160 0 0 {name=l77 lab=r_buffered}
C {lab_pin.sym} 2920 130 0 1 {name=l78 lab=stack_valid}
C {lab_pin.sym} 2920 160 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2920 190 0 1 {name=l80 lab=vss}
T {Mvalid_reset_nmos: series pair, 0.6 um for equal fall} 2970 150 0 0 0.2 0.2 {}
C {capa.sym} 2100 760 0 0 {name=Cw_q value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 2100 730 0 1 {name=l81 lab=q}
C {lab_pin.sym} 2100 790 0 1 {name=l82 lab=vss}
T {Cw_q: estimated wire load, 6 um} 2130 750 0 0 0.2 0.2 {}
C {capa.sym} 2900 760 0 0 {name=Cw_qb value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 2900 730 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 2900 790 0 1 {name=l84 lab=vss}
T {Cw_qb: estimated wire load, 6 um} 2930 750 0 0 0.2 0.2 {}
C {capa.sym} 3700 760 0 0 {name=Cw_valid value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 3700 730 0 1 {name=l85 lab=valid}
C {lab_pin.sym} 3700 790 0 1 {name=l86 lab=vss}
T {Cw_valid: estimated wire load, 6 um} 3730 750 0 0 0.2 0.2 {}
C {capa.sym} 500 760 0 0 {name=Cw_s_buffered value=0.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 500 730 0 1 {name=l87 lab=s_buffered}
C {lab_pin.sym} 500 790 0 1 {name=l88 lab=vss}
T {Cw_s_buffered: estimated wire load, 3 um} 530 750 0 0 0.2 0.2 {}
C {capa.sym} 1300 760 0 0 {name=Cw_r_buffered value=0.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1300 730 0 1 {name=l89 lab=r_buffered}
C {lab_pin.sym} 1300 790 0 1 {name=l90 lab=vss}
T {Cw_r_buffered: estimated wire load, 3 um} 1330 750 0 0 0.2 0.2 {}
