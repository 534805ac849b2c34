* outread_column, extracted by Magic (a fragment: two rows' wires and the receiver's enables)
.subckt outread_column D ENR WWL15 RWL15 RWLB15 RXO VDD VDDA VSS
X0 rbl RWL15 xcell15_rd VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 WWL15 VSS 1.5e-15
Cw1 WWL15 RWL15 1e-15
Cw2 RWL15 VSS 0.5f
Cw3 RWLB15 VSS 2f
Cw4 ENR xrx_enrb 1.0e-15
Cw5 ENR VSS 250a
Cw6 ENR RXO 0.75e-15
.ends outread_column
