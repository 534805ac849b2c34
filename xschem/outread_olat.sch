v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local enable complement} -420 -300 0 0 0.3 0.3 {}
T {input gate} -120 -300 0 0 0.3 0.3 {}
T {keeper} 180 -300 0 0 0.3 0.3 {}
T {output driver} 480 -300 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=RXO}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=ENR}
C {opin.sym} -600 -340 0 0 {name=p3 lab=Q}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, to keep the load on ENR near 1.5 fF a latch} -340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -250 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -220 0 0 {name=l2 lab=ENR}
C {lab_pin.sym} -360 -190 0 0 {name=l3 lab=ENRB}
C {lab_pin.sym} -360 -220 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -120 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -340 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -150 0 0 {name=l5 lab=ENRB}
C {lab_pin.sym} -400 -120 0 0 {name=l6 lab=ENR}
C {lab_pin.sym} -360 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 -120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -120 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes a falling RXO} -40 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -150 0 0 {name=l9 lab=RXO}
C {lab_pin.sym} -100 -120 0 0 {name=l10 lab=ENR}
C {lab_pin.sym} -60 -90 0 0 {name=l11 lab=X}
C {lab_pin.sym} -60 -120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -20 0 0 {name=MTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes a rising RXO} -40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -50 0 0 {name=l13 lab=RXO}
C {lab_pin.sym} -100 -20 0 0 {name=l14 lab=ENRB}
C {lab_pin.sym} -60 10 0 0 {name=l15 lab=X}
C {lab_pin.sym} -60 -20 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 0 {name=MFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, drives only the keeper gates} 260 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -250 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 200 -220 0 0 {name=l18 lab=X}
C {lab_pin.sym} 240 -190 0 0 {name=l19 lab=QI}
C {lab_pin.sym} 240 -220 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=MFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 260 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -150 0 0 {name=l21 lab=QI}
C {lab_pin.sym} 200 -120 0 0 {name=l22 lab=X}
C {lab_pin.sym} 240 -90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 240 -120 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MKP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked keeper, off while ENR is high so it never fights RXO} 260 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l26 lab=QI}
C {lab_pin.sym} 240 30 0 0 {name=l27 lab=K1}
C {lab_pin.sym} 240 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 80 0 0 {name=MKP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 260 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 50 0 0 {name=l29 lab=K1}
C {lab_pin.sym} 200 80 0 0 {name=l30 lab=ENR}
C {lab_pin.sym} 240 110 0 0 {name=l31 lab=X}
C {lab_pin.sym} 240 80 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 180 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 260 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 150 0 0 {name=l33 lab=X}
C {lab_pin.sym} 200 180 0 0 {name=l34 lab=ENRB}
C {lab_pin.sym} 240 210 0 0 {name=l35 lab=K2}
C {lab_pin.sym} 240 180 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 260 0 0 {name=MKN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 260 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 230 0 0 {name=l37 lab=K2}
C {lab_pin.sym} 200 260 0 0 {name=l38 lab=QI}
C {lab_pin.sym} 240 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 240 260 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -220 0 0 {name=MQP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for a kit flip-flop input and 10 fF} 560 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -250 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 500 -220 0 0 {name=l42 lab=X}
C {lab_pin.sym} 540 -190 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 540 -220 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MQN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MQP, half the width for equal edges} 560 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -150 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 500 -120 0 0 {name=l46 lab=X}
C {lab_pin.sym} 540 -90 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 540 -120 0 0 {name=l48 lab=VSS}
