v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row driver with WWL = PA PB ENW, RWL = PA PB ENR and RWLB its complement at matched delay} -420 -340 0 0 0.3 0.3 {}
T {WWL drives 32 access gates and 58 um of wire, RWL and RWLB 16 pass-gate halves and 58 um each, about 20 fF a line} -420 -310 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=PB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ENR}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ENW}
C {opin.sym} -600 -280 0 0 {name=p5 lab=WWL}
C {opin.sym} -600 -250 0 0 {name=p6 lab=RWL}
C {opin.sym} -600 -220 0 0 {name=p7 lab=RWLB}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
T {write select NAND3 with the enable nearest the output, since it arrives last} -420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -40 0 0 {name=MWPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, to keep the load on the predecoded lines low} -340 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -40 0 0 {name=l2 lab=PA}
C {lab_pin.sym} -360 -10 0 0 {name=l3 lab=NW}
C {lab_pin.sym} -360 -40 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 60 0 0 {name=MWPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWPA} -340 30 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -400 60 0 0 {name=l6 lab=PB}
C {lab_pin.sym} -360 90 0 0 {name=l7 lab=NW}
C {lab_pin.sym} -360 60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 160 0 0 {name=MWPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWPA} -340 130 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -400 160 0 0 {name=l10 lab=ENW}
C {lab_pin.sym} -360 190 0 0 {name=l11 lab=NW}
C {lab_pin.sym} -360 160 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 260 0 0 {name=MWNE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three at four times minimum width} -340 230 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 230 0 0 {name=l13 lab=NW}
C {lab_pin.sym} -400 260 0 0 {name=l14 lab=ENW}
C {lab_pin.sym} -360 290 0 0 {name=l15 lab=W1}
C {lab_pin.sym} -360 260 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 360 0 0 {name=MWNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MWNE} -340 330 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 330 0 0 {name=l17 lab=W1}
C {lab_pin.sym} -400 360 0 0 {name=l18 lab=PB}
C {lab_pin.sym} -360 390 0 0 {name=l19 lab=W2}
C {lab_pin.sym} -360 360 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 460 0 0 {name=MWNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MWNE} -340 430 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 430 0 0 {name=l21 lab=W2}
C {lab_pin.sym} -400 460 0 0 {name=l22 lab=PA}
C {lab_pin.sym} -360 490 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -360 460 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -40 0 0 {name=MWLP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {WWL driver sized for about 20 fF of line} -40 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -70 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -100 -40 0 0 {name=l26 lab=NW}
C {lab_pin.sym} -60 -10 0 0 {name=l27 lab=WWL}
C {lab_pin.sym} -60 -40 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 60 0 0 {name=MWLN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MWLP for equal edges} -40 30 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 30 0 0 {name=l29 lab=WWL}
C {lab_pin.sym} -100 60 0 0 {name=l30 lab=NW}
C {lab_pin.sym} -60 90 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -60 60 0 0 {name=l32 lab=VSS}
T {read select NAND3, wider NMOS than the write one} 220 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -40 0 0 {name=MRPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWPA} 260 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -70 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 200 -40 0 0 {name=l34 lab=PA}
C {lab_pin.sym} 240 -10 0 0 {name=l35 lab=NR}
C {lab_pin.sym} 240 -40 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 60 0 0 {name=MRPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWPA} 260 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 200 60 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 240 90 0 0 {name=l39 lab=NR}
C {lab_pin.sym} 240 60 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=MRPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWPA} 260 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 200 160 0 0 {name=l42 lab=ENR}
C {lab_pin.sym} 240 190 0 0 {name=l43 lab=NR}
C {lab_pin.sym} 240 160 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 260 0 0 {name=MRNE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wider than MWNE: the read NAND3 starts the read path, which has less slack than the write} 260 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 230 0 0 {name=l45 lab=NR}
C {lab_pin.sym} 200 260 0 0 {name=l46 lab=ENR}
C {lab_pin.sym} 240 290 0 0 {name=l47 lab=R1}
C {lab_pin.sym} 240 260 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 360 0 0 {name=MRNB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MRNE} 260 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 330 0 0 {name=l49 lab=R1}
C {lab_pin.sym} 200 360 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 240 390 0 0 {name=l51 lab=R2}
C {lab_pin.sym} 240 360 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 460 0 0 {name=MRNA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MRNE} 260 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 430 0 0 {name=l53 lab=R2}
C {lab_pin.sym} 200 460 0 0 {name=l54 lab=PA}
C {lab_pin.sym} 240 490 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 240 460 0 0 {name=l56 lab=VSS}
T {RWLB path: inverter then driver} 520 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MBP1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized with MBN1 to take the delay of the pass gate MGN/MGP on the RWL path} 560 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -70 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 500 -40 0 0 {name=l58 lab=NR}
C {lab_pin.sym} 540 -10 0 0 {name=l59 lab=NRB}
C {lab_pin.sym} 540 -40 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MBN1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MBP1} 560 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 30 0 0 {name=l61 lab=NRB}
C {lab_pin.sym} 500 60 0 0 {name=l62 lab=NR}
C {lab_pin.sym} 540 90 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 540 60 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MBP2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MLP, since both lines carry the same load} 560 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 130 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 500 160 0 0 {name=l66 lab=NRB}
C {lab_pin.sym} 540 190 0 0 {name=l67 lab=RWLB}
C {lab_pin.sym} 540 160 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MBN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls RWLB low at the start of a read, matched to MLP} 560 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 230 0 0 {name=l69 lab=RWLB}
C {lab_pin.sym} 500 260 0 0 {name=l70 lab=NRB}
C {lab_pin.sym} 540 290 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 540 260 0 0 {name=l72 lab=VSS}
T {RWL path: always-on pass gate then driver} 820 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -40 0 0 {name=MGN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, in place of the inverter MBP1/MBN1 so that RWL and RWLB switch together} 860 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -70 0 0 {name=l73 lab=NR}
C {lab_pin.sym} 800 -40 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 840 -10 0 0 {name=l75 lab=NRD}
C {lab_pin.sym} 840 -40 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 60 0 0 {name=MGP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on, passes the rising edge at the end of a read} 860 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 30 0 0 {name=l77 lab=NR}
C {lab_pin.sym} 800 60 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 840 90 0 0 {name=l79 lab=NRD}
C {lab_pin.sym} 840 60 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 160 0 0 {name=MLP l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {RWL driver: 3 um for the wider read gates of 16 cells on the extracted line} 860 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 130 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 800 160 0 0 {name=l82 lab=NRD}
C {lab_pin.sym} 840 190 0 0 {name=l83 lab=RWL}
C {lab_pin.sym} 840 160 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 260 0 0 {name=MLN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MLP} 860 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 230 0 0 {name=l85 lab=RWL}
C {lab_pin.sym} 800 260 0 0 {name=l86 lab=NRD}
C {lab_pin.sym} 840 290 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 840 260 0 0 {name=l88 lab=VSS}
