v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input latch, transparent while LE is high} -420 -340 0 0 0.3 0.3 {}
T {four minimum gates on LE and LEB, about 1.2 fF of clocked load} -420 -310 0 0 0.15 0.15 {}
T {input buffer} -420 -270 0 0 0.2 0.2 {}
T {clocked pass gate} -120 -270 0 0 0.2 0.2 {}
T {output inverter} 180 -270 0 0 0.2 0.2 {}
T {clocked feedback (C2MOS)} 480 -270 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=D}
C {opin.sym} -600 -370 0 0 {name=p2 lab=Q}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=LE}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=LEB}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -180 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, twice the NMOS for equal edges} -340 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -180 0 0 {name=l2 lab=D}
C {lab_pin.sym} -360 -150 0 0 {name=l3 lab=DB}
C {lab_pin.sym} -360 -180 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -80 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -340 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -110 0 0 {name=l5 lab=DB}
C {lab_pin.sym} -400 -80 0 0 {name=l6 lab=D}
C {lab_pin.sym} -360 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 -80 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -180 0 0 {name=MTN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, clocked} -40 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -210 0 0 {name=l9 lab=DB}
C {lab_pin.sym} -100 -180 0 0 {name=l10 lab=LE}
C {lab_pin.sym} -60 -150 0 0 {name=l11 lab=X}
C {lab_pin.sym} -60 -180 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -80 0 0 {name=MTP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, clocked, passes the high level that MTN degrades} -40 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -110 0 0 {name=l13 lab=DB}
C {lab_pin.sym} -100 -80 0 0 {name=l14 lab=LEB}
C {lab_pin.sym} -60 -50 0 0 {name=l15 lab=X}
C {lab_pin.sym} -60 -80 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -180 0 0 {name=MOP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for a predecoder input or a write driver and 12 fF of wire} 260 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -210 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 200 -180 0 0 {name=l18 lab=X}
C {lab_pin.sym} 240 -150 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 240 -180 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -80 0 0 {name=MON l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MOP for equal edges} 260 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -110 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 200 -80 0 0 {name=l22 lab=X}
C {lab_pin.sym} 240 -50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 240 -80 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=MKP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, only holds X while the latch is closed} 560 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -210 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 500 -180 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 540 -150 0 0 {name=l27 lab=K1}
C {lab_pin.sym} 540 -180 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MKP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, clocked, off while the latch is transparent} 560 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -130 0 0 {name=l29 lab=K1}
C {lab_pin.sym} 500 -100 0 0 {name=l30 lab=LE}
C {lab_pin.sym} 540 -70 0 0 {name=l31 lab=X}
C {lab_pin.sym} 540 -100 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, clocked} 560 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l33 lab=X}
C {lab_pin.sym} 500 0 0 0 {name=l34 lab=LEB}
C {lab_pin.sym} 540 30 0 0 {name=l35 lab=K2}
C {lab_pin.sym} 540 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 80 0 0 {name=MKN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 560 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 50 0 0 {name=l37 lab=K2}
C {lab_pin.sym} 500 80 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 540 110 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 80 0 0 {name=l40 lab=VSS}
