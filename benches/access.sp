outread access: clock to Q on the slice with every input switched t_su ahead of the clock
* the default sparse solver spends most of a run refactoring at -40 C, so use KLU
.option klu
.include $ROOT/spice/outread_ctrl.spice
.include $ROOT/spice/outread_rowdec.spice
.include $ROOT/spice/outread_column.spice
.include $ROOT/spice/outread_slice.spice
.include $ROOT/benches/stimulus/access.spice

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* pin drivers
xclock clk clk_src vddb 0 sg13g2_buf_8
xdrive_ce ce ce_src vddb 0 sg13g2_buf_8
xdrive_we we we_src vddb 0 sg13g2_buf_8
xdrive_a0 a0 a0_src vddb 0 sg13g2_buf_8
xdrive_a1 a1 a1_src vddb 0 sg13g2_buf_8
xdrive_a2 a2 a2_src vddb 0 sg13g2_buf_8
xdrive_a3 a3 a3_src vddb 0 sg13g2_buf_8
xdrive_d15 d15 d15_src vddb 0 sg13g2_buf_8
xreset reset_b vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

* the slice holds bit 15 only
xdut clk ce we a0 a1 a2 a3 low low low low low low low low low low low low low low low d15 q vdd vdda 0 outread_slice

* output load
xcapture qcap clk q reset_b vddb 0 sg13g2_dfrbpq_1
xwire q 0 cparasitic c=10f

.csparam stop_time={t_stop}
.csparam calibrate_from={t_calibrate}
.csparam calibrate_stop={t_calibrate_stop}
.csparam setup={t_su}
.csparam half={vdd/2}
.save v(vddb) v(clk) v(q) v(qcap) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(d15) v(xdut.rwl15) v(xdut.rwlb15) v(xdut.rxo) v(xdut.enr)
.control
set num_threads=1

* The drivers' rise and fall delays differ with corner and load, so a short first run measures
* the first edge of each kind on each pin, and its source is moved to land it exactly t_su ahead.
tran 0.1n $&calibrate_stop
foreach pin ce we a0 a1 a2 a3 d15
  foreach edge rise fall
    meas tran pin_edge when v($pin)=$&half $edge=1 from=$&calibrate_from
    meas tran clock_edge when v(clk)=$&half rise=1 from=$&pin_edge
    let shift = clock_edge - pin_edge - setup
    alterparam {$edge}_shift_{$pin} = $&shift
  end
end
reset
tran 0.1n $&stop_time

set wr_singlescale
set wr_vecnames
wrdata access.waves v(vddb) v(clk) v(q) v(qcap) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(d15) v(xdut.rwl15) v(xdut.rwlb15) v(xdut.rxo) v(xdut.enr)
quit
.endc
.end
