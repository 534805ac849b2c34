* a slice in the form that the generator writes, with two wires on ENR and one elsewhere
.subckt outread_slice CLK CE WE A0 A1 A2 A3 D15 Q VDD VDDA VSS
xctrl CLK CE WE A0 A1 A2 A3 D15 AL0 AL1 AL2 AL3 DL15 ENR ENW VDD VSS outread_ctrl
xrowdec AL0 AL1 AL2 AL3 ENR ENW WWL15 RWL15 RWLB15 VDD VSS outread_rowdec
xcol DL15 ENR WWL15 RWL15 RWLB15 RXO VDD VDDA VSS outread_column
xolat RXO ENR Q VDD VSS outread_olat
xwlload15 WWL15 RWL15 RWLB15 VDDA VSS outread_wlload
xenrload ENR VDD VSS outread_enrload
xcenrcolumns ENR VSS cparasitic c=30f
xcrwl15 RWL15 VSS cparasitic c=5f
xcenr ENR VSS cparasitic c=40f
.ends outread_slice
