.subckt outread_ctrl CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ ENR ENW VDD VSS

* clock buffer
xclkbuf CLKI CLK VDD VSS sg13g2_buf_2

* input latches, transparent while CLK is low and every wordline is low
xlce CE CEL LE LEB VDD VSS outread_latch
xlwe WE WEL LE LEB VDD VSS outread_latch
xla0 A0 AL0 LE LEB VDD VSS outread_latch
xla1 A1 AL1 LE LEB VDD VSS outread_latch
xla2 A2 AL2 LE LEB VDD VSS outread_latch
xla3 A3 AL3 LE LEB VDD VSS outread_latch
xld0 D0 DL0 LE LEB VDD VSS outread_latch
xld1 D1 DL1 LE LEB VDD VSS outread_latch
xld2 D2 DL2 LE LEB VDD VSS outread_latch
xld3 D3 DL3 LE LEB VDD VSS outread_latch
xld4 D4 DL4 LE LEB VDD VSS outread_latch
xld5 D5 DL5 LE LEB VDD VSS outread_latch
xld6 D6 DL6 LE LEB VDD VSS outread_latch
xld7 D7 DL7 LE LEB VDD VSS outread_latch
xld8 D8 DL8 LE LEB VDD VSS outread_latch
xld9 D9 DL9 LE LEB VDD VSS outread_latch
xld10 D10 DL10 LE LEB VDD VSS outread_latch
xld11 D11 DL11 LE LEB VDD VSS outread_latch
xld12 D12 DL12 LE LEB VDD VSS outread_latch
xld13 D13 DL13 LE LEB VDD VSS outread_latch
xld14 D14 DL14 LE LEB VDD VSS outread_latch
xld15 D15 DL15 LE LEB VDD VSS outread_latch

* operation select
xrd RD WEL CEL VDD VSS sg13g2_nor2b_1
xwr WR CEL WEL VDD VSS sg13g2_and2_1

* enables: CLK gated by the latched operation
xenrb ENRB CLKI RD VDD VSS sg13g2_nand2_2
xenr ENR ENRB VDD VSS sg13g2_inv_8
xenwb ENWB CLKI WR VDD VSS sg13g2_nand2_1
xenw ENW ENWB VDD VSS sg13g2_inv_4

* latch-reopen replica: a row driver always selected, loaded as the far end of a real row
* LE watches only RWLR and WWLR, so RWLBR is left unloaded and the cells' RWLB gates are
* tied off, to avoid charging a full row of them on every read.
xreplica VDD VDD ENR ENW WWLR RWLR RWLBR VDD VSS outread_rowdrv
xrload WWLR RWLR VDD VDD VSS outread_wlload
xrloadfar WWLR RWLR VDD VDD VSS outread_wlcap
* the wires of a drawn row, 16 columns of the extracted 3.52 fF (WWL) and 2.27 fF (RWL)
xcwwlr WWLR VSS cparasitic c=56.32f
xcrwlr RWLR VSS cparasitic c=36.32f

* latch enable pair
* CLK goes straight to the NOR so the latches close before the upstream flip-flops
* can change their inputs (hold), ahead of the buffered enables.
xle LE CLK RWLR WWLR VDD VSS sg13g2_nor3_2
xleb LEB LE VDD VSS sg13g2_inv_4

* LE and LEB run across the 16 drawn columns, 93.8 um at 0.2 fF/um
xcle LE VSS cparasitic c=18.76f
xcleb LEB VSS cparasitic c=18.76f
.ends outread_ctrl
