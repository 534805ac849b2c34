outread model block: RBL charge and the receiver's threshold in the extracted column, every row unselected
* column_rbl.spice is the extracted column with RBL brought out as its last port, written by the model
.include column_rbl.spice
.param t_ramp=2n t_sweep=10n

* supplies; every wordline off and the holder released, as through a read, so that only
* charge flows
vvdd vdd 0 {vdd}
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
venr enr 0 {vdd}
vd d 0 0
vdb db 0 0

vrbl rbl 0 pwl(0 0 {t_ramp} 0 {t_ramp+t_sweep} {vdd})
xcol d db enr
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb
+ rxo vdd vdd 0 rbl outread_column_rbl

* half the cells store each value
.ic v(xcol.xcell0_q)=0 v(xcol.xcell1_q)={vdd} v(xcol.xcell2_q)=0 v(xcol.xcell3_q)={vdd}
+ v(xcol.xcell4_q)=0 v(xcol.xcell5_q)={vdd} v(xcol.xcell6_q)=0 v(xcol.xcell7_q)={vdd}
+ v(xcol.xcell8_q)=0 v(xcol.xcell9_q)={vdd} v(xcol.xcell10_q)=0 v(xcol.xcell11_q)={vdd}
+ v(xcol.xcell12_q)=0 v(xcol.xcell13_q)={vdd} v(xcol.xcell14_q)=0 v(xcol.xcell15_q)={vdd}
.csparam stop_time={t_ramp+t_sweep}
.csparam supply={vdd}
.save v(rbl) i(vrbl) v(rxo)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrbl 0 $&supply 4m
wrdata threshold.waves v(rxo)
tran 10p $&stop_time 0 50p
wrdata rblcap.waves v(rbl) i(vrbl)
quit
.endc
.end
