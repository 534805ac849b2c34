outread column: every row of the extracted column written and read both ways at 200 MHz
* the default sparse solver spends most of a run refactoring at -40 C, so use KLU
.option klu
.include $ROOT/benches/stimulus/column.spice
* the output latch is a load here, not part of the drawn block, so it comes from its schematic
.include $ROOT/build/netlist/outread_olat.spice

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* drivers
xreset reset_b vddb 0 sg13g2_tiehi
xclock clk clk_src vddb 0 sg13g2_buf_4
xdrive_d d d_src vddb 0 sg13g2_buf_4
xdrive_db db db_src vddb 0 sg13g2_buf_4
xdrive_enr enr enr_src vddb 0 sg13g2_buf_4

xdrive_wwl0 wwl0 wwl_src0 vddb 0 sg13g2_buf_4
xdrive_rwl0 rwl0 rwl_src0 vddb 0 sg13g2_buf_4
xdrive_rwlb0 rwlb0 rwl_src0 vddb 0 sg13g2_inv_4
xdrive_wwl1 wwl1 wwl_src1 vddb 0 sg13g2_buf_4
xdrive_rwl1 rwl1 rwl_src1 vddb 0 sg13g2_buf_4
xdrive_rwlb1 rwlb1 rwl_src1 vddb 0 sg13g2_inv_4
xdrive_wwl2 wwl2 wwl_src2 vddb 0 sg13g2_buf_4
xdrive_rwl2 rwl2 rwl_src2 vddb 0 sg13g2_buf_4
xdrive_rwlb2 rwlb2 rwl_src2 vddb 0 sg13g2_inv_4
xdrive_wwl3 wwl3 wwl_src3 vddb 0 sg13g2_buf_4
xdrive_rwl3 rwl3 rwl_src3 vddb 0 sg13g2_buf_4
xdrive_rwlb3 rwlb3 rwl_src3 vddb 0 sg13g2_inv_4
xdrive_wwl4 wwl4 wwl_src4 vddb 0 sg13g2_buf_4
xdrive_rwl4 rwl4 rwl_src4 vddb 0 sg13g2_buf_4
xdrive_rwlb4 rwlb4 rwl_src4 vddb 0 sg13g2_inv_4
xdrive_wwl5 wwl5 wwl_src5 vddb 0 sg13g2_buf_4
xdrive_rwl5 rwl5 rwl_src5 vddb 0 sg13g2_buf_4
xdrive_rwlb5 rwlb5 rwl_src5 vddb 0 sg13g2_inv_4
xdrive_wwl6 wwl6 wwl_src6 vddb 0 sg13g2_buf_4
xdrive_rwl6 rwl6 rwl_src6 vddb 0 sg13g2_buf_4
xdrive_rwlb6 rwlb6 rwl_src6 vddb 0 sg13g2_inv_4
xdrive_wwl7 wwl7 wwl_src7 vddb 0 sg13g2_buf_4
xdrive_rwl7 rwl7 rwl_src7 vddb 0 sg13g2_buf_4
xdrive_rwlb7 rwlb7 rwl_src7 vddb 0 sg13g2_inv_4
xdrive_wwl8 wwl8 wwl_src8 vddb 0 sg13g2_buf_4
xdrive_rwl8 rwl8 rwl_src8 vddb 0 sg13g2_buf_4
xdrive_rwlb8 rwlb8 rwl_src8 vddb 0 sg13g2_inv_4
xdrive_wwl9 wwl9 wwl_src9 vddb 0 sg13g2_buf_4
xdrive_rwl9 rwl9 rwl_src9 vddb 0 sg13g2_buf_4
xdrive_rwlb9 rwlb9 rwl_src9 vddb 0 sg13g2_inv_4
xdrive_wwl10 wwl10 wwl_src10 vddb 0 sg13g2_buf_4
xdrive_rwl10 rwl10 rwl_src10 vddb 0 sg13g2_buf_4
xdrive_rwlb10 rwlb10 rwl_src10 vddb 0 sg13g2_inv_4
xdrive_wwl11 wwl11 wwl_src11 vddb 0 sg13g2_buf_4
xdrive_rwl11 rwl11 rwl_src11 vddb 0 sg13g2_buf_4
xdrive_rwlb11 rwlb11 rwl_src11 vddb 0 sg13g2_inv_4
xdrive_wwl12 wwl12 wwl_src12 vddb 0 sg13g2_buf_4
xdrive_rwl12 rwl12 rwl_src12 vddb 0 sg13g2_buf_4
xdrive_rwlb12 rwlb12 rwl_src12 vddb 0 sg13g2_inv_4
xdrive_wwl13 wwl13 wwl_src13 vddb 0 sg13g2_buf_4
xdrive_rwl13 rwl13 rwl_src13 vddb 0 sg13g2_buf_4
xdrive_rwlb13 rwlb13 rwl_src13 vddb 0 sg13g2_inv_4
xdrive_wwl14 wwl14 wwl_src14 vddb 0 sg13g2_buf_4
xdrive_rwl14 rwl14 rwl_src14 vddb 0 sg13g2_buf_4
xdrive_rwlb14 rwlb14 rwl_src14 vddb 0 sg13g2_inv_4
xdrive_wwl15 wwl15 wwl_src15 vddb 0 sg13g2_buf_4
xdrive_rwl15 rwl15 rwl_src15 vddb 0 sg13g2_buf_4
xdrive_rwlb15 rwlb15 rwl_src15 vddb 0 sg13g2_inv_4

* column, output latch and capture flip-flop
xdut d db enr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ rxo vdd vdda 0 outread_column
xolat rxo enr q vdd 0 outread_olat
xcapture qcap clk q reset_b vddb 0 sg13g2_dfrbpq_1
xwire q 0 cparasitic c=10f

.csparam stop_time={t_stop}
.save v(qcap) v(q) v(rxo) v(enr) v(d) v(db) v(clk)
.control
set num_threads=1
tran 0.05n $&stop_time
quit
.endc
.end
