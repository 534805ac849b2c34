* a two-row column fragment in the form Magic extracts, capacitors to ground and coupling
.subckt outread_column D ENR RWL15 RWLB15 RXO VDD VDDA VSS
X0 rbl RWL15 xcell15_rd VSS sg13_lv_nmos w=0.4u l=0.13u
X1 rbl RWLB15 xcell15_rd VDDA sg13_lv_pmos w=0.45u l=0.2u
C0 rbl VSS 10f
C1 RWL15 rbl 0.5fF
C2 RWL15 VSS 1.5e-15
C3 RWLB15 VSS 2f
C4 ENR rbl 250a
.ends outread_column
.subckt outread_cell WBL WBLB RBL WWL RWL RWLB VDDA VSS
C9 rbl VSS 1p
.ends
