outread model block: the drawn receiver and the output latch driven by a constant current into RBL
* column_rbl.spice is the extracted column with RBL brought out as its last port, written by the model
.include column_rbl.spice
.param t_start=0.5n
* current into RBL (negative pulls it down), and the level RBL starts from
.param i_drive=20u rbl_start=0

* supplies; every wordline off and the holder released, so only the source moves RBL
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
vd d 0 0
vdb db 0 0
venr_src enr_src 0 {vdd}
xdrive_enr enr enr_src vddb 0 sg13g2_buf_8
xhigh reset_b vddb 0 sg13g2_tiehi
xlow clk_low vddb 0 sg13g2_tielo

* RBL starts from a rail set by .ic and floats until the current starts
idrive 0 rbl pwl(0 0 {t_start} 0 {t_start+1p} {i_drive})
.ic v(rbl)={rbl_start}

xcol d db enr
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb
+ rxo vdd vdd 0 rbl outread_column_rbl
xolat rxo enr q vdd 0 outread_olat
xcapture qcap clk_low q reset_b vddb 0 sg13g2_dfrbpq_1
xwire q 0 cparasitic c=10f

.csparam start_time={t_start}
.csparam supply={vdd}
.save v(rbl) v(rxo) v(q)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each current pulls RBL both ways, for long enough to charge 40 fF past the threshold and for
* the output latch to follow; the model reads every file that this writes
foreach drive 5 10 20 40 80 160
  let stop_time = start_time + 1.6 * 40f * supply / 2 / ($drive * 1u) + 1.2n
  alterparam rbl_start = 0
  alterparam i_drive = {$drive}u
  reset
  tran 10p $&stop_time 0 20p
  wrdata receiver_rise_{$drive}.waves v(rbl) v(rxo) v(q)
  alterparam rbl_start = $&supply
  alterparam i_drive = -{$drive}u
  reset
  tran 10p $&stop_time 0 20p
  wrdata receiver_fall_{$drive}.waves v(rbl) v(rxo) v(q)
end
quit
.endc
.end
