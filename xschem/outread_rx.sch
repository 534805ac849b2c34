v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {skewed receiver} -420 -300 0 0 0.3 0.3 {}
T {bus holder} 80 -300 0 0 0.3 0.3 {}
T {each holder leg is a switch in series with a long always-on device, so it stays weak without loading RXO} 80 -270 0 0 0.15 0.15 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=RBL}
C {opin.sym} -600 -370 0 0 {name=p2 lab=RXO}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: threshold near 0.42 vdd, towards the slower rising read} -340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -250 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -220 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} -360 -190 0 0 {name=l3 lab=RXO}
C {lab_pin.sym} -360 -220 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -120 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong side of the skew} -340 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -150 0 0 {name=l5 lab=RXO}
C {lab_pin.sym} -400 -120 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} -360 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 -120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -220 0 0 {name=MHP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum switch} 160 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -250 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 100 -220 0 0 {name=l10 lab=RXO}
C {lab_pin.sym} 140 -190 0 0 {name=l11 lab=HP}
C {lab_pin.sym} 140 -220 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -120 0 0 {name=MHP2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds a 1 against 16 leaking cells, yet loses to the strong falling read} 160 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -150 0 0 {name=l13 lab=HP}
C {lab_pin.sym} 100 -120 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 140 -90 0 0 {name=l15 lab=RBL}
C {lab_pin.sym} 140 -120 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MHN2 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {longest: the weaker rising read must still beat it 4x at ss_cold} 160 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -30 0 0 {name=l17 lab=RBL}
C {lab_pin.sym} 100 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 140 30 0 0 {name=l19 lab=HN}
C {lab_pin.sym} 140 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=MHN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum switch} 160 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 70 0 0 {name=l21 lab=HN}
C {lab_pin.sym} 100 100 0 0 {name=l22 lab=RXO}
C {lab_pin.sym} 140 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 140 100 0 0 {name=l24 lab=VSS}
