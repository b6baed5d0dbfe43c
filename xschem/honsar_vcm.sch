v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode divider} -440 -420 0 0 0.4 0.4 {}
T {vcm = vref/2 from eight equal rhigh segments, about 1.15 uA from vref at tt.} -440 -380 0 0 0.2 0.2 {}
T {rhigh 0.5u x 30u, about 97 kohm each at tt:} 60 -360 0 0 0.15 0.15 {}
T {195 kohm at vcm holds the switch leakage at fast_hot} 60 -345 0 0 0.15 0.15 {}
T {decoupling: absorbs the middle-node} 260 -60 0 0 0.15 0.15 {}
T {charge of both T-switches at each hold} 260 -45 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vcm}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 -300 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -330 0 1 {name=l1 lab=vref}
C {lab_pin.sym} -200 -270 0 1 {name=l2 lab=upper_1}
C {sg13g2_pr/rhigh.sym} -200 -220 0 0 {name=R2 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -250 0 1 {name=l3 lab=upper_1}
C {lab_pin.sym} -200 -190 0 1 {name=l4 lab=upper_2}
C {sg13g2_pr/rhigh.sym} -200 -140 0 0 {name=R3 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -170 0 1 {name=l5 lab=upper_2}
C {lab_pin.sym} -200 -110 0 1 {name=l6 lab=upper_3}
C {sg13g2_pr/rhigh.sym} -200 -60 0 0 {name=R4 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -90 0 1 {name=l7 lab=upper_3}
C {lab_pin.sym} -200 -30 0 1 {name=l8 lab=vcm}
C {sg13g2_pr/rhigh.sym} -40 -300 0 0 {name=R5 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -330 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} -40 -270 0 1 {name=l10 lab=lower_1}
C {sg13g2_pr/rhigh.sym} -40 -220 0 0 {name=R6 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -250 0 1 {name=l11 lab=lower_1}
C {lab_pin.sym} -40 -190 0 1 {name=l12 lab=lower_2}
C {sg13g2_pr/rhigh.sym} -40 -140 0 0 {name=R7 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -170 0 1 {name=l13 lab=lower_2}
C {lab_pin.sym} -40 -110 0 1 {name=l14 lab=lower_3}
C {sg13g2_pr/rhigh.sym} -40 -60 0 0 {name=R8 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -90 0 1 {name=l15 lab=lower_3}
C {lab_pin.sym} -40 -30 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} 280 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 400 30 0 1 {name=l20 lab=vss}
