outread skew: the far row read with RWLB on time, 50 ps late and 50 ps early against RWL
.option klu
.include $ROOT/spice/outread_column.spice

.param t_ramp=2n
.param t_edge=50p
.param skew_late=50p
.param skew_early=-50p
.param lead_shift=0
.param trail_shift=0

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* row 15: write 0 and read it, then for each skew write 1, read 1, write 0, read 0
vsrc_clk clk_src 0 pwl(0 0 4.95n 0 5.05n {vdd} 7.2n {vdd}
+ 7.3n 0 9.95n 0 10.05n {vdd} 12.2n {vdd}
+ 12.3n 0 14.95n 0 15.05n {vdd} 17.2n {vdd}
+ 17.3n 0 19.95n 0 20.05n {vdd} 22.2n {vdd}
+ 22.3n 0 24.95n 0 25.05n {vdd} 27.2n {vdd}
+ 27.3n 0 29.95n 0 30.05n {vdd} 32.2n {vdd}
+ 32.3n 0 34.95n 0 35.05n {vdd} 37.2n {vdd}
+ 37.3n 0 39.95n 0 40.05n {vdd} 42.2n {vdd}
+ 42.3n 0 44.95n 0 45.05n {vdd} 47.2n {vdd}
+ 47.3n 0 49.95n 0 50.05n {vdd} 52.2n {vdd}
+ 52.3n 0 54.95n 0 55.05n {vdd} 57.2n {vdd}
+ 57.3n 0 59.95n 0 60.05n {vdd} 62.2n {vdd}
+ 62.3n 0 64.95n 0 65.05n {vdd} 67.2n {vdd}
+ 67.3n 0 69.95n 0 70.05n {vdd} 72.2n {vdd}
+ 72.3n 0 74.95n 0 75.05n {vdd} 77.2n {vdd}
+ 77.3n 0)
* D and DB stay low but in a write, and the line for the written value rises just ahead of WWL
* and falls after it, as the control block gates them
vsrc_d d_src 0 pwl(0 0 15.2n 0 15.25n {vdd} 17.75n {vdd}
+ 17.8n 0 35.2n 0 35.25n {vdd} 37.75n {vdd}
+ 37.8n 0 55.2n 0 55.25n {vdd} 57.75n {vdd}
+ 57.8n 0)
vsrc_db db_src 0 pwl(0 0 5.2n 0 5.25n {vdd} 7.75n {vdd}
+ 7.8n 0 25.2n 0 25.25n {vdd} 27.75n {vdd}
+ 27.8n 0 45.2n 0 45.25n {vdd} 47.75n {vdd}
+ 47.8n 0 65.2n 0 65.25n {vdd} 67.75n {vdd}
+ 67.8n 0)
vsrc_wwl wwl_src 0 pwl(0 0 5.3n 0 5.35n {vdd} 7.45n {vdd}
+ 7.5n 0 15.3n 0 15.35n {vdd} 17.45n {vdd}
+ 17.5n 0 25.3n 0 25.35n {vdd} 27.45n {vdd}
+ 27.5n 0 35.3n 0 35.35n {vdd} 37.45n {vdd}
+ 37.5n 0 45.3n 0 45.35n {vdd} 47.45n {vdd}
+ 47.5n 0 55.3n 0 55.35n {vdd} 57.45n {vdd}
+ 57.5n 0 65.3n 0 65.35n {vdd} 67.45n {vdd}
+ 67.5n 0)
vsrc_enr enr_src 0 pwl(0 0 10.25n 0 10.3n {vdd} 12.45n {vdd}
+ 12.5n 0 20.25n 0 20.3n {vdd} 22.45n {vdd}
+ 22.5n 0 30.25n 0 30.3n {vdd} 32.45n {vdd}
+ 32.5n 0 40.25n 0 40.3n {vdd} 42.45n {vdd}
+ 42.5n 0 50.25n 0 50.3n {vdd} 52.45n {vdd}
+ 52.5n 0 60.25n 0 60.3n {vdd} 62.45n {vdd}
+ 62.5n 0 70.25n 0 70.3n {vdd} 72.45n {vdd}
+ 72.5n 0)
vsrc_rwl rwl_src 0 pwl(0 0 10.35n 0 10.4n {vdd} 12.6n {vdd}
+ 12.65n 0 20.35n 0 20.4n {vdd} 22.6n {vdd}
+ 22.65n 0 30.35n 0 30.4n {vdd} 32.6n {vdd}
+ 32.65n 0 40.35n 0 40.4n {vdd} 42.6n {vdd}
+ 42.65n 0 50.35n 0 50.4n {vdd} 52.6n {vdd}
+ 52.65n 0 60.35n 0 60.4n {vdd} 62.6n {vdd}
+ 62.65n 0 70.35n 0 70.4n {vdd} 72.6n {vdd}
+ 72.65n 0)
vsrc_rwlb rwlb_src 0 pwl(0 0 {t_ramp} {vdd} {10.35n+lead_shift} {vdd} {10.35n+lead_shift+t_edge} 0
+ {12.6n+trail_shift} 0 {12.6n+trail_shift+t_edge} {vdd} {20.35n+lead_shift} {vdd} {20.35n+lead_shift+t_edge} 0
+ {22.6n+trail_shift} 0 {22.6n+trail_shift+t_edge} {vdd} {30.35n+lead_shift} {vdd} {30.35n+lead_shift+t_edge} 0
+ {32.6n+trail_shift} 0 {32.6n+trail_shift+t_edge} {vdd} {40.35n+skew_late+lead_shift} {vdd} {40.35n+skew_late+lead_shift+t_edge} 0
+ {42.6n+skew_late+trail_shift} 0 {42.6n+skew_late+trail_shift+t_edge} {vdd} {50.35n+skew_late+lead_shift} {vdd} {50.35n+skew_late+lead_shift+t_edge} 0
+ {52.6n+skew_late+trail_shift} 0 {52.6n+skew_late+trail_shift+t_edge} {vdd} {60.35n+skew_early+lead_shift} {vdd} {60.35n+skew_early+lead_shift+t_edge} 0
+ {62.6n+skew_early+trail_shift} 0 {62.6n+skew_early+trail_shift+t_edge} {vdd} {70.35n+skew_early+lead_shift} {vdd} {70.35n+skew_early+lead_shift+t_edge} 0
+ {72.6n+skew_early+trail_shift} 0 {72.6n+skew_early+trail_shift+t_edge} {vdd})

* pin drivers
xclock clk clk_src vddb 0 sg13g2_buf_4
xdrive_d d d_src vddb 0 sg13g2_buf_1
xdrive_db db db_src vddb 0 sg13g2_buf_1
xdrive_wwl wwl15 wwl_src vddb 0 sg13g2_buf_4
xdrive_enr enr enr_src vddb 0 sg13g2_buf_2
xdrive_rwl rwl15 rwl_src vddb 0 sg13g2_buf_4
xdrive_rwlb rwlb15 rwlb_src vddb 0 sg13g2_buf_4
xlow low vddb 0 sg13g2_tielo
xhigh high vddb 0 sg13g2_tiehi

xdut d db enr
+ low low low low low low low low low low low low low low low wwl15
+ low low low low low low low low low low low low low low low rwl15
+ high high high high high high high high high high high high high high high rwlb15
+ rxo vdd vdda 0 outread_column

* row 15 as it is in the slice: the other 15 columns and the wire
xrowload wwl15 rwl15 rwlb15 vdda 0 outread_wlload
xwire_wwl wwl15 0 cparasitic c=52.8f
xwire_rwl rwl15 0 cparasitic c=34.05f
xwire_rwlb rwlb15 0 cparasitic c=33.3f

* output latch and its load
xlatch rxo enr q vdd 0 outread_olat
xcapture qcap clk q high vddb 0 sg13g2_dfrbpq_1
xwire_q q 0 cparasitic c=10f

.csparam half={vdd/2}
.save v(clk) v(enr) v(rwl15) v(rwlb15) v(rxo) v(q) v(qcap) v(xdut.rbl)
.control
set num_threads=1

* the drivers' rise and fall delays differ, so a first read with no added skew measures what
* reaches the cell's pins, and the RWLB source is moved to cancel it
tran 10p 13.5n
meas tran rwl_rise when v(rwl15)=$&half rise=1 from=10n
meas tran rwlb_fall when v(rwlb15)=$&half fall=1 from=10n
meas tran rwl_fall when v(rwl15)=$&half fall=1 from=12n
meas tran rwlb_rise when v(rwlb15)=$&half rise=1 from=12n
let lead = rwl_rise - rwlb_fall
let trail = rwl_fall - rwlb_rise
alterparam lead_shift = $&lead
alterparam trail_shift = $&trail
reset
tran 10p 77n

* every read: the latched and the captured bit, the skew at the pins, RWL to RXO and to Q
compose wanted values 0 1 0 1 0 1 0
let delays = vector(7)*0
let q_delays = vector(7)*0
let skews = vector(7)*0
let errors = 0
let index = 0
let failed = 0
foreach k 1 3 5 7 9 11 13
  set n = "$&index"
  let start = 5e-9*($k + 1)
  let latched_at = start + 3e-9
  let captured_at = start + 6e-9
  let want = wanted[$n]
  meas tran latched find v(q) at=$&latched_at
  meas tran captured find v(qcap) at=$&captured_at
  meas tran receiver find v(rxo) at=$&latched_at
  let wrong = 0
  if abs(latched/(2*half) - want) > 0.3
    let wrong = 1
  end
  if abs(captured/(2*half) - want) > 0.3
    let wrong = 1
  end
  if abs(receiver/(2*half) - (1 - want)) > 0.3
    let wrong = 1
  end
  let errors = errors + wrong

  let rwl_edge = -1
  let rwlb_edge = -1
  meas tran rwl_edge when v(rwl15)=$&half rise=1 from=$&start
  meas tran rwlb_edge when v(rwlb15)=$&half fall=1 from=$&start
  if rwl_edge < 0
    let failed = failed + 1
  end
  if rwlb_edge < 0
    let failed = failed + 1
  end
  let skews[$n] = rwlb_edge - rwl_edge

  * the first read only sets RBL, which may already have been 0
  if index > 0
    if wrong = 0
      let rxo_edge = -1
      let q_edge = -1
      if want = 1
        meas tran rxo_edge when v(rxo)=$&half fall=1 from=$&start
        meas tran q_edge when v(q)=$&half rise=1 from=$&start
      else
        meas tran rxo_edge when v(rxo)=$&half rise=1 from=$&start
        meas tran q_edge when v(q)=$&half fall=1 from=$&start
      end
      if rxo_edge < 0
        let failed = failed + 1
      end
      if q_edge < 0
        let failed = failed + 1
      end
      let delays[$n] = rxo_edge - rwl_edge
      let q_delays[$n] = q_edge - rwl_edge
    else
      let failed = failed + 1
    end
  end
  let index = index + 1
end

* reads 1 and 2 have no added skew, 3 and 4 a late RWLB, 5 and 6 an early one
let skew_zero_ps = (skews[1] + skews[2])/2*1e12
let skew_late_ps = (skews[3] + skews[4])/2*1e12
let skew_early_ps = (skews[5] + skews[6])/2*1e12
echo "bit_errors = $&errors"
if failed = 0
  echo "rwlb_skew_zero_ps = $&skew_zero_ps"
  echo "rwlb_skew_late_ps = $&skew_late_ps"
  echo "rwlb_skew_early_ps = $&skew_early_ps"
  compose changes values delays[3]-delays[1] delays[4]-delays[2] delays[5]-delays[1] delays[6]-delays[2]
  let change = changes[0]
  foreach j 1 2 3
    if abs(changes[$j]) > abs(change)
      let change = changes[$j]
    end
  end
  let change_ps = change*1e12
  let slowdown_ps = vecmax(changes)*1e12
  let one_zero_ps = delays[1]*1e12
  let zero_zero_ps = delays[2]*1e12
  let one_late_ps = delays[3]*1e12
  let zero_late_ps = delays[4]*1e12
  let one_early_ps = delays[5]*1e12
  let zero_early_ps = delays[6]*1e12
  let q_one_zero_ps = q_delays[1]*1e12
  let q_zero_zero_ps = q_delays[2]*1e12
  echo "rwl_to_rxo_one_zero_ps = $&one_zero_ps"
  echo "rwl_to_rxo_zero_zero_ps = $&zero_zero_ps"
  echo "rwl_to_rxo_one_late_ps = $&one_late_ps"
  echo "rwl_to_rxo_zero_late_ps = $&zero_late_ps"
  echo "rwl_to_rxo_one_early_ps = $&one_early_ps"
  echo "rwl_to_rxo_zero_early_ps = $&zero_early_ps"
  echo "rwl_to_q_one_zero_ps = $&q_one_zero_ps"
  echo "rwl_to_q_zero_zero_ps = $&q_zero_zero_ps"
  echo "access_change_ps = $&change_ps"
  echo "access_slowdown_ps = $&slowdown_ps"
end
quit
.endc
.end
