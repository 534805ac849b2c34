outread function: checkerboard, inverse and walking one on the slice from power-up
* the default sparse solver spends most of a run refactoring at -40 C, so use KLU
.option klu
.include $ROOT/spice/outread_ctrl.spice
.include $ROOT/spice/outread_rowdec.spice
.include $ROOT/spice/outread_column.spice
.include $ROOT/spice/outread_slice.spice
.include $ROOT/benches/stimulus/function.spice

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* clock and launch flip-flops
xclock clk clk_src vddb 0 sg13g2_buf_8
xreset reset_b vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo
xlaunch_ce ce clk ce_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_we we clk we_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_a0 a0 clk a0_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_a1 a1 clk a1_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_a2 a2 clk a2_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_a3 a3 clk a3_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_d15 d15 clk d15_src reset_b vddb 0 sg13g2_dfrbpq_1

* the slice holds bit 15 only
xdut clk ce we a0 a1 a2 a3 low low low low low low low low low low low low low low low d15 q vdd vdda 0 outread_slice

* output load
xcapture qcap clk q reset_b vddb 0 sg13g2_dfrbpq_1
xwire q 0 cparasitic c=10f

.csparam stop_time={t_stop}
.save v(vddb) v(qcap)
.control
set num_threads=1
tran 0.2n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata function.waves v(vddb) v(qcap)
quit
.endc
.end
