outread model block: clock to ENR, and ENR to the far read wordline of row 15
.option klu
.include $ROOT/spice/outread_ctrl.spice
.include $ROOT/spice/outread_rowdec.spice

* wires of row 15 and of ENR, set by the model from the extracted column
.param c_rwl=36f c_rwlb=36f c_enr=18.75f
.param t_ramp=2n t_clock=4n t_edge=0.1n t_stop=6.5n

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* clock through a kit buffer, as the access bench drives it; a read of row 15 is latched
vsrc_clk clk_src 0 pwl(0 0 {t_clock} 0 {t_clock+t_edge} {vdd})
xclock clk clk_src vddb 0 sg13g2_buf_8
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

xctrl clk high low high high high high
+ low low low low low low low low low low low low low low low low
+ al0 al1 al2 al3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ enr enw vdd 0 outread_ctrl
xrowdec al0 al1 al2 al3 enr enw
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 outread_rowdec

* row 15: 16 columns of cell gates and the wire across them
xrowload wwl15 rwl15 rwlb15 vdd 0 outread_wlload
xrowcell wwl15 rwl15 rwlb15 vdd 0 outread_wlcap
xcrwl rwl15 0 cparasitic c={c_rwl}
xcrwlb rwlb15 0 cparasitic c={c_rwlb}

* ENR: 16 receivers and output latches and the wire across them
xrx rbl enr rxo vdd 0 outread_rx
xolat rxo enr q vdd 0 outread_olat
xenrload enr vdd 0 outread_enrload
xcenr enr 0 cparasitic c={c_enr}
xcrbl rbl 0 cparasitic c=15f

.csparam stop_time={t_stop}
.save v(clk) v(enr) v(rwl15) v(rwlb15)
.control
set num_threads=1
tran 20p $&stop_time
set wr_singlescale
set wr_vecnames
wrdata periphery.waves v(clk) v(enr) v(rwl15) v(rwlb15)
quit
.endc
.end
