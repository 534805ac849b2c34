v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write bitline drivers} -420 -300 0 0 0.3 0.3 {}
T {each drives 16 access drains and 48 um of wire, about 12 fF} -420 -270 0 0 0.15 0.15 {}
T {D and DB are gated data, both low between writes, so both bitlines then stay high} -420 -240 0 0 0.15 0.15 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -370 0 0 {name=p6 lab=DB}
C {opin.sym} -600 -340 0 0 {name=p2 lab=WBL}
C {opin.sym} -600 -310 0 0 {name=p3 lab=WBLB}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -220 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for about 12 fF: WBL falls 0.13 ns after DB rises at ss_cold} -40 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -250 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -100 -220 0 0 {name=l10 lab=DB}
C {lab_pin.sym} -60 -190 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} -60 -220 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -120 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls WBL low through the access against a pull-up eight times weaker} -40 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -60 -150 0 0 {name=l13 lab=WBL}
C {lab_pin.sym} -100 -120 0 0 {name=l14 lab=DB}
C {lab_pin.sym} -60 -90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -60 -120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP2} 260 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -250 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 200 -220 0 0 {name=l18 lab=D}
C {lab_pin.sym} 240 -190 0 0 {name=l19 lab=WBLB}
C {lab_pin.sym} 240 -220 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN2} 260 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -150 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} 200 -120 0 0 {name=l22 lab=D}
C {lab_pin.sym} 240 -90 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 240 -120 0 0 {name=l24 lab=VSS}
