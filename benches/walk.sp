outread walk: walking one on the whole macro, all 16 outputs
* the default sparse solver spends most of a run refactoring at -40 C, so use KLU
.option klu
.include $ROOT/spice/outread_ctrl.spice
.include $ROOT/spice/outread_rowdec.spice
.include $ROOT/spice/outread_column.spice
.include $ROOT/spice/outread_macro.spice
.include $ROOT/benches/stimulus/walk.spice

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* clock and input buffers
xclock clk clk_src vddb 0 sg13g2_buf_8
xreset reset_b vddb 0 sg13g2_tiehi
xdrive_ce ce ce_src vddb 0 sg13g2_buf_1
xdrive_we we we_src vddb 0 sg13g2_buf_1
xdrive_a0 a0 a0_src vddb 0 sg13g2_buf_1
xdrive_a1 a1 a1_src vddb 0 sg13g2_buf_1
xdrive_a2 a2 a2_src vddb 0 sg13g2_buf_1
xdrive_a3 a3 a3_src vddb 0 sg13g2_buf_1
xdrive_d0 d0 d0_src vddb 0 sg13g2_buf_1
xdrive_d1 d1 d1_src vddb 0 sg13g2_buf_1
xdrive_d2 d2 d2_src vddb 0 sg13g2_buf_1
xdrive_d3 d3 d3_src vddb 0 sg13g2_buf_1
xdrive_d4 d4 d4_src vddb 0 sg13g2_buf_1
xdrive_d5 d5 d5_src vddb 0 sg13g2_buf_1
xdrive_d6 d6 d6_src vddb 0 sg13g2_buf_1
xdrive_d7 d7 d7_src vddb 0 sg13g2_buf_1
xdrive_d8 d8 d8_src vddb 0 sg13g2_buf_1
xdrive_d9 d9 d9_src vddb 0 sg13g2_buf_1
xdrive_d10 d10 d10_src vddb 0 sg13g2_buf_1
xdrive_d11 d11 d11_src vddb 0 sg13g2_buf_1
xdrive_d12 d12 d12_src vddb 0 sg13g2_buf_1
xdrive_d13 d13 d13_src vddb 0 sg13g2_buf_1
xdrive_d14 d14 d14_src vddb 0 sg13g2_buf_1
xdrive_d15 d15 d15_src vddb 0 sg13g2_buf_1

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda 0 outread_macro

* output loads
xcapture0 qcap0 clk q0 reset_b vddb 0 sg13g2_dfrbpq_1
xwire0 q0 0 cparasitic c=10f
xcapture1 qcap1 clk q1 reset_b vddb 0 sg13g2_dfrbpq_1
xwire1 q1 0 cparasitic c=10f
xcapture2 qcap2 clk q2 reset_b vddb 0 sg13g2_dfrbpq_1
xwire2 q2 0 cparasitic c=10f
xcapture3 qcap3 clk q3 reset_b vddb 0 sg13g2_dfrbpq_1
xwire3 q3 0 cparasitic c=10f
xcapture4 qcap4 clk q4 reset_b vddb 0 sg13g2_dfrbpq_1
xwire4 q4 0 cparasitic c=10f
xcapture5 qcap5 clk q5 reset_b vddb 0 sg13g2_dfrbpq_1
xwire5 q5 0 cparasitic c=10f
xcapture6 qcap6 clk q6 reset_b vddb 0 sg13g2_dfrbpq_1
xwire6 q6 0 cparasitic c=10f
xcapture7 qcap7 clk q7 reset_b vddb 0 sg13g2_dfrbpq_1
xwire7 q7 0 cparasitic c=10f
xcapture8 qcap8 clk q8 reset_b vddb 0 sg13g2_dfrbpq_1
xwire8 q8 0 cparasitic c=10f
xcapture9 qcap9 clk q9 reset_b vddb 0 sg13g2_dfrbpq_1
xwire9 q9 0 cparasitic c=10f
xcapture10 qcap10 clk q10 reset_b vddb 0 sg13g2_dfrbpq_1
xwire10 q10 0 cparasitic c=10f
xcapture11 qcap11 clk q11 reset_b vddb 0 sg13g2_dfrbpq_1
xwire11 q11 0 cparasitic c=10f
xcapture12 qcap12 clk q12 reset_b vddb 0 sg13g2_dfrbpq_1
xwire12 q12 0 cparasitic c=10f
xcapture13 qcap13 clk q13 reset_b vddb 0 sg13g2_dfrbpq_1
xwire13 q13 0 cparasitic c=10f
xcapture14 qcap14 clk q14 reset_b vddb 0 sg13g2_dfrbpq_1
xwire14 q14 0 cparasitic c=10f
xcapture15 qcap15 clk q15 reset_b vddb 0 sg13g2_dfrbpq_1
xwire15 q15 0 cparasitic c=10f

.csparam stop_time={t_stop}
.save v(vddb) v(qcap0) v(qcap1) v(qcap2) v(qcap3) v(qcap4) v(qcap5) v(qcap6) v(qcap7) v(qcap8) v(qcap9) v(qcap10) v(qcap11) v(qcap12) v(qcap13) v(qcap14) v(qcap15)
.control
set num_threads=1
* a 0.2 ns step stopped at fs_hot on 'timestep too small' 166 ns in, with the write data gated
tran 0.1n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata walk.waves v(vddb) v(qcap0) v(qcap1) v(qcap2) v(qcap3) v(qcap4) v(qcap5) v(qcap6) v(qcap7) v(qcap8) v(qcap9) v(qcap10) v(qcap11) v(qcap12) v(qcap13) v(qcap14) v(qcap15)
quit
.endc
.end
