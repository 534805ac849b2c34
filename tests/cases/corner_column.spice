* a column fragment as make pex writes it, every capacitor scaled by the cap corner
.subckt outread_column D ENR WWL15 RWL15 RWLB15 RXO VDD VDDA VSS
X0 rbl RWL15 xcell15_rd VSS sg13_lv_nmos w=0.4u l=0.13u
X1 VDD ENR xrx_enrb VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 rbl VSS 10f m={cap_cpara}
Cw1 RWL15 rbl 0.5f m={cap_cpara}
Cw2 rbl VDDA 2f m={cap_cpara}
Cw3 RWL15 VSS 1.5f m={cap_cpara}
Cw4 RWLB15 VSS 2f m={cap_cpara}
Cw5 WWL15 VSS 3f m={cap_cpara}
Cw6 ENR VSS 0.5f m={cap_cpara}
Cw7 ENR xrx_enrb 1f m={cap_cpara}
Cw8 ENR RXO 0.25f m={cap_cpara}
.ends outread_column
