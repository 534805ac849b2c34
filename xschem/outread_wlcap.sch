v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline gates of one cell} -420 -300 0 0 0.3 0.3 {}
T {held nodes as in a cell storing 0 with its bitlines at the same levels} -420 -270 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=WWL}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=RWL}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=RWLB}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -120 0 0 {name=MA1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the cell's MA1, storing 0} -340 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -150 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -400 -120 0 0 {name=l2 lab=WWL}
C {lab_pin.sym} -360 -90 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -360 -120 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -120 0 0 {name=MA2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the cell's MA2, on the side at VDDA} -40 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -150 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -100 -120 0 0 {name=l6 lab=WWL}
C {lab_pin.sym} -60 -90 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} -60 -120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the cell's MTN} 260 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -150 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 200 -120 0 0 {name=l10 lab=RWL}
C {lab_pin.sym} 240 -90 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 240 -120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MTP l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the cell's MTP} 260 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 200 0 0 0 {name=l14 lab=RWLB}
C {lab_pin.sym} 240 30 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l16 lab=VDDA}
