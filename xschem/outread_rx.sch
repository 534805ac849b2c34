v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {skewed receiver} -420 -300 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=RBL}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=ENR}
C {opin.sym} -600 -340 0 0 {name=p3 lab=RXO}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 0 {name=MRP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {threshold near 0.45 vdd: 0.45 um meets the rising read, the slower edge of the extracted RBL, earlier} -340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -250 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -220 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} -360 -190 0 0 {name=l3 lab=RXO}
C {lab_pin.sym} -360 -220 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -120 0 0 {name=MRN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong side of the skew; wider only loads RBL} -340 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -150 0 0 {name=l5 lab=RXO}
C {lab_pin.sym} -400 -120 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} -360 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 -120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 0 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -400 0 0 0 {name=l10 lab=ENR}
C {lab_pin.sym} -360 30 0 0 {name=l11 lab=ENRB}
C {lab_pin.sym} -360 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 70 0 0 {name=l13 lab=ENRB}
C {lab_pin.sym} -400 100 0 0 {name=l14 lab=ENR}
C {lab_pin.sym} -360 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -360 100 0 0 {name=l16 lab=VSS}
T {bus holder, released while ENR is high} 80 -300 0 0 0.3 0.3 {}
T {a weak inverter drives HOLD at all times and a transmission gate joins it to RBL between reads, so RBL sees two small drains during a read and nothing floats; the weakness sits in long devices at the rails, behind minimum devices on RXO, so RXO and HOLD carry small gates and drains} 80 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -220 0 0 {name=MHPL l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on: holds a 1 with a fourteenth of the cell pull-down at ss_cold} 160 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -190 0 0 {name=l17 lab=HP}
C {lab_pin.sym} 100 -220 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 140 -250 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 140 -220 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -120 0 0 {name=MHP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -90 0 0 {name=l21 lab=HOLD}
C {lab_pin.sym} 100 -120 0 0 {name=l22 lab=RXO}
C {lab_pin.sym} 140 -150 0 0 {name=l23 lab=HP}
C {lab_pin.sym} 140 -120 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l25 lab=HOLD}
C {lab_pin.sym} 100 0 0 0 {name=l26 lab=RXO}
C {lab_pin.sym} 140 30 0 0 {name=l27 lab=HN}
C {lab_pin.sym} 140 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=MHNL l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on: holds a 0 against the slower pull-up of the cell; 8 um keeps the fight ratio with the narrower read port} 160 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 70 0 0 {name=l29 lab=HN}
C {lab_pin.sym} 100 100 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 140 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -220 0 0 {name=MTN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release} 460 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -250 0 0 {name=l33 lab=RBL}
C {lab_pin.sym} 400 -220 0 0 {name=l34 lab=ENRB}
C {lab_pin.sym} 440 -190 0 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 440 -220 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -120 0 0 {name=MTP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release} 460 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -90 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} 400 -120 0 0 {name=l38 lab=ENR}
C {lab_pin.sym} 440 -150 0 0 {name=l39 lab=RBL}
C {lab_pin.sym} 440 -120 0 0 {name=l40 lab=VDD}
