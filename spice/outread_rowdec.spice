.subckt outread_rowdec A0 A1 A2 A3 ENR ENW
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ VDD VSS

* predecoders
xlow A0 A1 PL0 PL1 PL2 PL3 VDD VSS outread_predec
xhigh A2 A3 PH0 PH1 PH2 PH3 VDD VSS outread_predec

* row drivers, row = 4 A[3:2] + A[1:0]
xrow0 PL0 PH0 ENR ENW WWL0 RWL0 RWLB0 VDD VSS outread_rowdrv
xrow1 PL1 PH0 ENR ENW WWL1 RWL1 RWLB1 VDD VSS outread_rowdrv
xrow2 PL2 PH0 ENR ENW WWL2 RWL2 RWLB2 VDD VSS outread_rowdrv
xrow3 PL3 PH0 ENR ENW WWL3 RWL3 RWLB3 VDD VSS outread_rowdrv
xrow4 PL0 PH1 ENR ENW WWL4 RWL4 RWLB4 VDD VSS outread_rowdrv
xrow5 PL1 PH1 ENR ENW WWL5 RWL5 RWLB5 VDD VSS outread_rowdrv
xrow6 PL2 PH1 ENR ENW WWL6 RWL6 RWLB6 VDD VSS outread_rowdrv
xrow7 PL3 PH1 ENR ENW WWL7 RWL7 RWLB7 VDD VSS outread_rowdrv
xrow8 PL0 PH2 ENR ENW WWL8 RWL8 RWLB8 VDD VSS outread_rowdrv
xrow9 PL1 PH2 ENR ENW WWL9 RWL9 RWLB9 VDD VSS outread_rowdrv
xrow10 PL2 PH2 ENR ENW WWL10 RWL10 RWLB10 VDD VSS outread_rowdrv
xrow11 PL3 PH2 ENR ENW WWL11 RWL11 RWLB11 VDD VSS outread_rowdrv
xrow12 PL0 PH3 ENR ENW WWL12 RWL12 RWLB12 VDD VSS outread_rowdrv
xrow13 PL1 PH3 ENR ENW WWL13 RWL13 RWLB13 VDD VSS outread_rowdrv
xrow14 PL2 PH3 ENR ENW WWL14 RWL14 RWLB14 VDD VSS outread_rowdrv
xrow15 PL3 PH3 ENR ENW WWL15 RWL15 RWLB15 VDD VSS outread_rowdrv

* lines along the 16 row drivers, 48 um at 0.2 fF/um
xcpl0 PL0 VSS cparasitic c=9.6f
xcpl1 PL1 VSS cparasitic c=9.6f
xcpl2 PL2 VSS cparasitic c=9.6f
xcpl3 PL3 VSS cparasitic c=9.6f
xcph0 PH0 VSS cparasitic c=9.6f
xcph1 PH1 VSS cparasitic c=9.6f
xcph2 PH2 VSS cparasitic c=9.6f
xcph3 PH3 VSS cparasitic c=9.6f
xcenr ENR VSS cparasitic c=9.6f
xcenw ENW VSS cparasitic c=9.6f
.ends outread_rowdec
