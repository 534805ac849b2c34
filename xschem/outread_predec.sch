v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 to 4 predecoder, P0 = !A1 !A0, P1 = !A1 A0, P2 = A1 !A0, P3 = A1 A0} -420 -340 0 0 0.3 0.3 {}
T {each line drives 8 NAND3 inputs of 4 row drivers and 48 um of wire, about 20 fF} -420 -310 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=A1}
C {opin.sym} -600 -340 0 0 {name=p3 lab=P0}
C {opin.sym} -600 -310 0 0 {name=p4 lab=P1}
C {opin.sym} -600 -280 0 0 {name=p5 lab=P2}
C {opin.sym} -600 -250 0 0 {name=p6 lab=P3}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
T {address complements} -420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -60 0 0 {name=MCP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS for equal edges} -340 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -60 0 0 {name=l2 lab=A0}
C {lab_pin.sym} -360 -30 0 0 {name=l3 lab=A0B}
C {lab_pin.sym} -360 -60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 40 0 0 {name=MCN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MCP0} -340 10 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 10 0 0 {name=l5 lab=A0B}
C {lab_pin.sym} -400 40 0 0 {name=l6 lab=A0}
C {lab_pin.sym} -360 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -360 40 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 140 0 0 {name=MCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MCP0} -340 110 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 110 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -400 140 0 0 {name=l10 lab=A1}
C {lab_pin.sym} -360 170 0 0 {name=l11 lab=A1B}
C {lab_pin.sym} -360 140 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 240 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MCN0} -340 210 0 0 0.15 0.15 {}
C {lab_pin.sym} -360 210 0 0 {name=l13 lab=A1B}
C {lab_pin.sym} -400 240 0 0 {name=l14 lab=A1}
C {lab_pin.sym} -360 270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -360 240 0 0 {name=l16 lab=VSS}
T {line P0} -80 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -60 0 0 {name=MNP0A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-ups in parallel, each as strong as the stacked pull-down} -40 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -90 0 0 {name=l001 lab=VDD}
C {lab_pin.sym} -100 -60 0 0 {name=l002 lab=A0B}
C {lab_pin.sym} -60 -30 0 0 {name=l003 lab=N0}
C {lab_pin.sym} -60 -60 0 0 {name=l004 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 40 0 0 {name=MNP0B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MNP0A} -40 10 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 10 0 0 {name=l005 lab=VDD}
C {lab_pin.sym} -100 40 0 0 {name=l006 lab=A1B}
C {lab_pin.sym} -60 70 0 0 {name=l007 lab=N0}
C {lab_pin.sym} -60 40 0 0 {name=l008 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 140 0 0 {name=MNN0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the width of a single pull-down} -40 110 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 110 0 0 {name=l009 lab=N0}
C {lab_pin.sym} -100 140 0 0 {name=l010 lab=A0B}
C {lab_pin.sym} -60 170 0 0 {name=l011 lab=S0}
C {lab_pin.sym} -60 140 0 0 {name=l012 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 240 0 0 {name=MNN0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNN0A} -40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 210 0 0 {name=l013 lab=S0}
C {lab_pin.sym} -100 240 0 0 {name=l014 lab=A1B}
C {lab_pin.sym} -60 270 0 0 {name=l015 lab=VSS}
C {lab_pin.sym} -60 240 0 0 {name=l016 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 340 0 0 {name=MDP0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {line driver sized for about 20 fF} 110 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 90 310 0 0 {name=l017 lab=VDD}
C {lab_pin.sym} 50 340 0 0 {name=l018 lab=N0}
C {lab_pin.sym} 90 370 0 0 {name=l019 lab=P0}
C {lab_pin.sym} 90 340 0 0 {name=l020 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 440 0 0 {name=MDN0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MDP0 for equal edges} 110 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 90 410 0 0 {name=l021 lab=P0}
C {lab_pin.sym} 50 440 0 0 {name=l022 lab=N0}
C {lab_pin.sym} 90 470 0 0 {name=l023 lab=VSS}
C {lab_pin.sym} 90 440 0 0 {name=l024 lab=VSS}
T {line P1} 220 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=MNP1A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-ups in parallel, each as strong as the stacked pull-down} 260 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -90 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 200 -60 0 0 {name=l102 lab=A0}
C {lab_pin.sym} 240 -30 0 0 {name=l103 lab=N1}
C {lab_pin.sym} 240 -60 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 40 0 0 {name=MNP1B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MNP1A} 260 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 10 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 200 40 0 0 {name=l106 lab=A1B}
C {lab_pin.sym} 240 70 0 0 {name=l107 lab=N1}
C {lab_pin.sym} 240 40 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 140 0 0 {name=MNN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the width of a single pull-down} 260 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 110 0 0 {name=l109 lab=N1}
C {lab_pin.sym} 200 140 0 0 {name=l110 lab=A0}
C {lab_pin.sym} 240 170 0 0 {name=l111 lab=S1}
C {lab_pin.sym} 240 140 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 240 0 0 {name=MNN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNN1A} 260 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 210 0 0 {name=l113 lab=S1}
C {lab_pin.sym} 200 240 0 0 {name=l114 lab=A1B}
C {lab_pin.sym} 240 270 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 240 240 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 340 0 0 {name=MDP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {line driver sized for about 20 fF} 410 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 390 310 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 350 340 0 0 {name=l118 lab=N1}
C {lab_pin.sym} 390 370 0 0 {name=l119 lab=P1}
C {lab_pin.sym} 390 340 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 440 0 0 {name=MDN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MDP1 for equal edges} 410 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 390 410 0 0 {name=l121 lab=P1}
C {lab_pin.sym} 350 440 0 0 {name=l122 lab=N1}
C {lab_pin.sym} 390 470 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 390 440 0 0 {name=l124 lab=VSS}
T {line P2} 520 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=MNP2A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-ups in parallel, each as strong as the stacked pull-down} 560 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -90 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 500 -60 0 0 {name=l202 lab=A0B}
C {lab_pin.sym} 540 -30 0 0 {name=l203 lab=N2}
C {lab_pin.sym} 540 -60 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=MNP2B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MNP2A} 560 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 10 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 500 40 0 0 {name=l206 lab=A1}
C {lab_pin.sym} 540 70 0 0 {name=l207 lab=N2}
C {lab_pin.sym} 540 40 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=MNN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the width of a single pull-down} 560 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 110 0 0 {name=l209 lab=N2}
C {lab_pin.sym} 500 140 0 0 {name=l210 lab=A0B}
C {lab_pin.sym} 540 170 0 0 {name=l211 lab=S2}
C {lab_pin.sym} 540 140 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MNN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNN2A} 560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 210 0 0 {name=l213 lab=S2}
C {lab_pin.sym} 500 240 0 0 {name=l214 lab=A1}
C {lab_pin.sym} 540 270 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 540 240 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 340 0 0 {name=MDP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {line driver sized for about 20 fF} 710 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 690 310 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 650 340 0 0 {name=l218 lab=N2}
C {lab_pin.sym} 690 370 0 0 {name=l219 lab=P2}
C {lab_pin.sym} 690 340 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 440 0 0 {name=MDN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MDP2 for equal edges} 710 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 690 410 0 0 {name=l221 lab=P2}
C {lab_pin.sym} 650 440 0 0 {name=l222 lab=N2}
C {lab_pin.sym} 690 470 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 690 440 0 0 {name=l224 lab=VSS}
T {line P3} 820 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -60 0 0 {name=MNP3A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-ups in parallel, each as strong as the stacked pull-down} 860 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -90 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 800 -60 0 0 {name=l302 lab=A0}
C {lab_pin.sym} 840 -30 0 0 {name=l303 lab=N3}
C {lab_pin.sym} 840 -60 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 40 0 0 {name=MNP3B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MNP3A} 860 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 10 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 800 40 0 0 {name=l306 lab=A1}
C {lab_pin.sym} 840 70 0 0 {name=l307 lab=N3}
C {lab_pin.sym} 840 40 0 0 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 140 0 0 {name=MNN3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the width of a single pull-down} 860 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 110 0 0 {name=l309 lab=N3}
C {lab_pin.sym} 800 140 0 0 {name=l310 lab=A0}
C {lab_pin.sym} 840 170 0 0 {name=l311 lab=S3}
C {lab_pin.sym} 840 140 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 240 0 0 {name=MNN3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNN3A} 860 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 210 0 0 {name=l313 lab=S3}
C {lab_pin.sym} 800 240 0 0 {name=l314 lab=A1}
C {lab_pin.sym} 840 270 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 840 240 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 340 0 0 {name=MDP3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {line driver sized for about 20 fF} 1010 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 990 310 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 950 340 0 0 {name=l318 lab=N3}
C {lab_pin.sym} 990 370 0 0 {name=l319 lab=P3}
C {lab_pin.sym} 990 340 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 440 0 0 {name=MDN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MDP3 for equal edges} 1010 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 990 410 0 0 {name=l321 lab=P3}
C {lab_pin.sym} 950 440 0 0 {name=l322 lab=N3}
C {lab_pin.sym} 990 470 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 990 440 0 0 {name=l324 lab=VSS}
