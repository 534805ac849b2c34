* the cell with a device that has no class
.subckt outread_cell WBL WBLB RBL WWL RWL RWLB VDDA VSS
XMPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMA1 WBL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMA2 WBLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMRP RD QB VDDA VDDA sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMRN RD QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMTN RD RWL RBL VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMTP RBL RWLB RD VDDA sg13_lv_pmos w=0.45u l=0.2u ng=1 m=1
XMKEEP QB VSS VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
.ends
