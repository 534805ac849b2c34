v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage pair} -420 -300 0 0 0.3 0.3 {}
T {write access} -420 -20 0 0 0.3 0.3 {}
T {read port} 180 -300 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=WBL}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=WBLB}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=RBL}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=WWL}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=RWL}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=RWLB}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -220 0 0 {name=MPU1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long and narrow: ten times weaker than the access, and leaks 0.24 nA at ff_hot} -340 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -250 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -400 -220 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -360 -190 0 0 {name=l3 lab=Q}
C {lab_pin.sym} -360 -220 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -120 0 0 {name=MPD1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as wide as the access: reads never load the storage nodes, and each extra um leaks 3.7 nA at ff_hot; l minimum, as longer nmos leak more} -340 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -150 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -400 -120 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -360 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 -120 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -220 0 0 {name=MPU2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPU1} -40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -250 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -100 -220 0 0 {name=l10 lab=Q}
C {lab_pin.sym} -60 -190 0 0 {name=l11 lab=QB}
C {lab_pin.sym} -60 -220 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -120 0 0 {name=MPD2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MPD1} -40 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -150 0 0 {name=l13 lab=QB}
C {lab_pin.sym} -100 -120 0 0 {name=l14 lab=Q}
C {lab_pin.sym} -60 -90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -60 -120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 60 0 0 {name=MA1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ten times the pull-up drive, for the write margin} -340 30 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 30 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} -400 60 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} -360 90 0 0 {name=l19 lab=Q}
C {lab_pin.sym} -360 60 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 60 0 0 {name=MA2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MA1} -40 30 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 30 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} -100 60 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} -60 90 0 0 {name=l23 lab=QB}
C {lab_pin.sym} -60 60 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 0 {name=MRP l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rising read edge; 0.6/0.35 carries the extracted RBL inside the ss_cold read window, and its length keeps the leakage below the 0.4/0.25 that missed it} 260 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -250 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 200 -220 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 240 -190 0 0 {name=l27 lab=RD}
C {lab_pin.sym} 240 -220 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=MRN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {falling read edge; 0.2 um leaks 0.87 nA against 1.38 nA at ff_hot, and the falling read has the room} 260 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -150 0 0 {name=l29 lab=RD}
C {lab_pin.sym} 200 -120 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 240 -90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 240 -120 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes both edges in parallel with MTP; 0.3 um so the falling read keeps pace with the wider MRP, off (RWL low) in standby} 260 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 30 0 0 {name=l33 lab=RD}
C {lab_pin.sym} 200 60 0 0 {name=l34 lab=RWL}
C {lab_pin.sym} 240 90 0 0 {name=l35 lab=RBL}
C {lab_pin.sym} 240 60 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=MTP l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes the high level; 0.45 um follows MRP, and 0.3 um of length holds its leakage into a held RBL near that of 0.3/0.25} 260 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 130 0 0 {name=l37 lab=RD}
C {lab_pin.sym} 200 160 0 0 {name=l38 lab=RWLB}
C {lab_pin.sym} 240 190 0 0 {name=l39 lab=RBL}
C {lab_pin.sym} 240 160 0 0 {name=l40 lab=VDDA}
