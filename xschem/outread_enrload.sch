v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable gates of 15 receivers and output latches} -420 -300 0 0 0.3 0.3 {}
T {the other 15 columns on ENR: each device carries the kit's m, and the terminals off ENR sit where an idle column holds them} -420 -270 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ENR}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 0 {name=MREP l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
T {receiver's release inverter} -340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -250 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -220 0 0 {name=l2 lab=ENR}
C {lab_pin.sym} -360 -190 0 0 {name=l3 lab=ENRBR}
C {lab_pin.sym} -360 -220 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -120 0 0 {name=MREN l=0.13u w=0.15u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -150 0 0 {name=l5 lab=ENRBR}
C {lab_pin.sym} -400 -120 0 0 {name=l6 lab=ENR}
C {lab_pin.sym} -360 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 -120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -220 0 0 {name=MHTP l=0.13u w=0.15u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
T {holder transmission gates, RBL and HOLD at 0} -40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -250 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -100 -220 0 0 {name=l10 lab=ENR}
C {lab_pin.sym} -60 -190 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -60 -220 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -120 0 0 {name=MHTN l=0.13u w=0.15u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -150 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -100 -120 0 0 {name=l14 lab=ENRBR}
C {lab_pin.sym} -60 -90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -60 -120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 0 {name=MOEP l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
T {output latch's enable inverter} 260 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -250 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 200 -220 0 0 {name=l18 lab=ENR}
C {lab_pin.sym} 240 -190 0 0 {name=l19 lab=ENRBO}
C {lab_pin.sym} 240 -220 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=MOEN l=0.13u w=0.15u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -150 0 0 {name=l21 lab=ENRBO}
C {lab_pin.sym} 200 -120 0 0 {name=l22 lab=ENR}
C {lab_pin.sym} 240 -90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 240 -120 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -220 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
T {latch gates, input and state at 0} 560 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -250 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 500 -220 0 0 {name=l26 lab=ENR}
C {lab_pin.sym} 540 -190 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 540 -220 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -120 0 0 {name=MTP l=0.13u w=0.3u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 500 -120 0 0 {name=l30 lab=ENRBO}
C {lab_pin.sym} 540 -90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 -120 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -220 0 0 {name=MKP2 l=0.13u w=0.15u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -250 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 800 -220 0 0 {name=l34 lab=ENR}
C {lab_pin.sym} 840 -190 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 840 -220 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -120 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -150 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 800 -120 0 0 {name=l38 lab=ENRBO}
C {lab_pin.sym} 840 -90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 840 -120 0 0 {name=l40 lab=VSS}
