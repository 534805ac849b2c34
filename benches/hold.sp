outread hold: least delay after CLK rising at which CE, WE, A and D may change, and the flip-flop launch margin
* the default sparse solver spends most of a run refactoring at -40 C, so use KLU
.option klu
.include $ROOT/spice/outread_ctrl.spice
.include $ROOT/spice/outread_rowdec.spice
.include $ROOT/spice/outread_column.spice
.include $ROOT/spice/outread_slice.spice

.param t_ramp=2n
.param t_edge=100p
.param t_stop=30n
.param hold_delay=300p
.param rise_shift_ce=0 fall_shift_ce=0
.param rise_shift_we=0 fall_shift_we=0
.param rise_shift_a0=0 fall_shift_a0=0
.param rise_shift_d15=0 fall_shift_d15=0

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* clock rising at 5, 10, 15, 20 and 25 ns
vsrc_clk clk_src 0 pwl(0 0 4.95n 0 5.05n {vdd} 7.2n {vdd} 7.3n 0
+ 9.95n 0 10.05n {vdd} 12.2n {vdd} 12.3n 0 14.95n 0 15.05n {vdd} 17.2n {vdd} 17.3n 0
+ 19.95n 0 20.05n {vdd} 22.2n {vdd} 22.3n 0 24.95n 0 25.05n {vdd} 27.2n {vdd} 27.3n 0)

* cycles: write 0 to row 15, read it, write 1 to it, no operation, read it; every input
* changes hold_delay after the edge that takes it, as from a flip-flop on the same clock
vsrc_ce ce_src 0 pwl(0 {vdd}
+ {15n+hold_delay+fall_shift_ce-t_edge/2} {vdd} {15n+hold_delay+fall_shift_ce+t_edge/2} 0
+ {20n+hold_delay+rise_shift_ce-t_edge/2} 0 {20n+hold_delay+rise_shift_ce+t_edge/2} {vdd}
+ {25n+hold_delay+fall_shift_ce-t_edge/2} {vdd} {25n+hold_delay+fall_shift_ce+t_edge/2} 0)
vsrc_we we_src 0 pwl(0 {vdd}
+ {5n+hold_delay+fall_shift_we-t_edge/2} {vdd} {5n+hold_delay+fall_shift_we+t_edge/2} 0
+ {10n+hold_delay+rise_shift_we-t_edge/2} 0 {10n+hold_delay+rise_shift_we+t_edge/2} {vdd}
+ {15n+hold_delay+fall_shift_we-t_edge/2} {vdd} {15n+hold_delay+fall_shift_we+t_edge/2} 0
+ {25n+hold_delay+rise_shift_we-t_edge/2} 0 {25n+hold_delay+rise_shift_we+t_edge/2} {vdd})
vsrc_a a_src 0 pwl(0 {vdd}
+ {15n+hold_delay+fall_shift_a0-t_edge/2} {vdd} {15n+hold_delay+fall_shift_a0+t_edge/2} 0
+ {20n+hold_delay+rise_shift_a0-t_edge/2} 0 {20n+hold_delay+rise_shift_a0+t_edge/2} {vdd}
+ {25n+hold_delay+fall_shift_a0-t_edge/2} {vdd} {25n+hold_delay+fall_shift_a0+t_edge/2} 0)
vsrc_d d_src 0 pwl(0 0
+ {10n+hold_delay+rise_shift_d15-t_edge/2} 0 {10n+hold_delay+rise_shift_d15+t_edge/2} {vdd}
+ {15n+hold_delay+fall_shift_d15-t_edge/2} {vdd} {15n+hold_delay+fall_shift_d15+t_edge/2} 0
+ {20n+hold_delay+rise_shift_d15-t_edge/2} 0 {20n+hold_delay+rise_shift_d15+t_edge/2} {vdd}
+ {25n+hold_delay+fall_shift_d15-t_edge/2} {vdd} {25n+hold_delay+fall_shift_d15+t_edge/2} 0)

* pin drivers
xclock clk clk_src vddb 0 sg13g2_buf_8
xdrive_ce ce ce_src vddb 0 sg13g2_buf_8
xdrive_we we we_src vddb 0 sg13g2_buf_8
xdrive_a0 a0 a_src vddb 0 sg13g2_buf_8
xdrive_a1 a1 a_src vddb 0 sg13g2_buf_8
xdrive_a2 a2 a_src vddb 0 sg13g2_buf_8
xdrive_a3 a3 a_src vddb 0 sg13g2_buf_8
xdrive_d15 d15 d_src vddb 0 sg13g2_buf_8
xreset reset_b vddb 0 sg13g2_tiehi
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo

* the slice holds bit 15 only
xdut clk ce we a0 a1 a2 a3 low low low low low low low low low low low low low low low d15 q vdd vdda 0 outread_slice

* output load
xcapture qcap clk q reset_b vddb 0 sg13g2_dfrbpq_1
xwire q 0 cparasitic c=10f

* launch probe: a kit flip-flop on CLK driving one input latch, as each macro pin is driven
vsrc_launch launch_src 0 pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0)
xlaunch launch clk launch_src reset_b vddb 0 sg13g2_dfrbpq_1
xlaunch_load launch launch_latched high low vdd 0 outread_latch

.csparam half={vdd/2}
.csparam stray_limit={vdd/10}
.csparam stop_time={t_stop}
.save v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(d15) v(q) v(launch)
+ v(xdut.xctrl.cel) v(xdut.xctrl.wel) v(xdut.al0) v(xdut.al1) v(xdut.al2) v(xdut.al3) v(xdut.xctrl.dq15) v(xdut.xctrl.le)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.control
set num_threads=1

* The first run, at the upper bound, also measures each driver's delay for each edge and moves
* its source, so that every later run switches the pins exactly hold_delay after CLK at the pins.
* Seven halvings follow. A run fails when a latched input crosses VDD/2 while CLK is high, when
* a wordline that must stay low passes VDD/10, or when a read returns the wrong value.

* vectors made after the first tran belong to that run's plot, so those that outlive a run start here
let lower_ps = -100
let upper_ps = 300
let step = 0
let seen_pass = 0
let seen_fail = 0
let broken = 0
let residual_ps = 0
let launch_rise_ps = 0
let launch_fall_ps = 0
let le_fall_ps = 0

repeat 8
  let delay_ps = upper_ps
  if step > 0
    let delay_ps = (lower_ps + upper_ps)/2
  end
  let delay = delay_ps*1e-12
  alterparam hold_delay = $&delay
  reset
  tran 0.1n $&stop_time

  * latched inputs through each high phase, from before the earliest change
  let latched = 0
  foreach edge 5 10 15 20 25
    let window = (time ge ($edge - 0.5)*1e-9)*(time le ($edge + 2)*1e-9)
    foreach node xdut.xctrl.cel xdut.xctrl.wel xdut.al0 xdut.al1 xdut.al2 xdut.al3 xdut.xctrl.dq15
      let top = vecmax(v($node)*window - 10*(1 - window))
      let bottom = vecmin(v($node)*window + 10*(1 - window))
      let latched = latched + (top gt half)*(bottom lt half)
    end
  end

  * rows 0 to 14 are never addressed, row 15 only in its own cycles
  let stray = 0
  let after_ramp = time ge 3e-9
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let stray = stray + (vecmax(v(xdut.wwl$row)*after_ramp) gt stray_limit)
    let stray = stray + (vecmax(v(xdut.rwl$row)*after_ramp) gt stray_limit)
  end
  let no_write = (time ge 10e-9)*(time le 15e-9) + (time ge 20e-9)
  let no_read = (time ge 3e-9)*(time le 10e-9) + (time ge 15e-9)*(time le 25e-9)
  let stray = stray + (vecmax(v(xdut.wwl15)*no_write) gt stray_limit)
  let stray = stray + (vecmax(v(xdut.rwl15)*no_read) gt stray_limit)

  * row 15 read back 0, then 1
  let zero_window = (time ge 14e-9)*(time le 14.9e-9)
  let one_window = (time ge 29e-9)*(time le 29.9e-9)
  let readback = (vecmax(v(q)*zero_window) gt stray_limit)
  let readback = readback + (vecmin(v(q)*one_window + 10*(1 - one_window)) lt 2*half - stray_limit)

  let violations = latched + stray + readback
  echo "hold step $&step at $&delay_ps ps: $&latched latched, $&stray wordline, $&readback readback violations"

  if step = 0
    if violations > 0
      let broken = 1
    end

    * each pin edge against the clock edge before it, to move its source
    foreach pin ce we a0 d15
      foreach direction rise fall
        meas tran pin_edge when v($pin)=$&half $direction=1 from=3n
        let clock_from = pin_edge - 1.5e-9
        meas tran clock_edge when v(clk)=$&half rise=1 from=$&clock_from
        let shift = delay - (pin_edge - clock_edge)
        alterparam {$direction}_shift_{$pin} = $&shift
      end
    end

    * flip-flop launch at the pin, rising at 20 ns and falling at 15 ns
    meas tran clock_fifteen when v(clk)=$&half rise=1 from=14.5n
    meas tran clock_twenty when v(clk)=$&half rise=1 from=19.5n
    meas tran launch_fall when v(launch)=$&half fall=1 from=14.5n
    meas tran launch_rise when v(launch)=$&half rise=1 from=19.5n
    meas tran le_fall when v(xdut.xctrl.le)=$&half fall=1 from=14.5n
    let launch_fall_ps = (launch_fall - clock_fifteen)*1e12
    let launch_rise_ps = (launch_rise - clock_twenty)*1e12
    let le_fall_ps = (le_fall - clock_fifteen)*1e12
  else
    if violations > 0
      let lower_ps = delay_ps
      let seen_fail = 1
    else
      let upper_ps = delay_ps
      let seen_pass = 1
    end
  end

  * the first moved run checks the calibration on the first edges of CE and D
  if step = 1
    meas tran ce_change when v(ce)=$&half fall=1 from=3n
    meas tran ce_clock when v(clk)=$&half rise=1 from=14.5n
    meas tran d_change when v(d15)=$&half rise=1 from=3n
    meas tran d_clock when v(clk)=$&half rise=1 from=9.5n
    let residual_ps = abs(ce_change - ce_clock - delay)*1e12
    if abs(d_change - d_clock - delay)*1e12 > residual_ps
      let residual_ps = abs(d_change - d_clock - delay)*1e12
    end
  end

  let step = step + 1
end

* a bound that no run crossed is no answer
let launch_ps = launch_rise_ps
if launch_fall_ps < launch_rise_ps
  let launch_ps = launch_fall_ps
end
echo "launch_rise_ps = $&launch_rise_ps"
echo "launch_fall_ps = $&launch_fall_ps"
echo "le_fall_ps = $&le_fall_ps"
echo "pin_delay_error_ps = $&residual_ps"
if broken > 0
  echo "hold: the run at the upper bound failed, so the bench itself is wrong or the hold time is longer"
else
  if seen_pass*seen_fail = 0
    echo "hold: the search never saw both a pass and a failure, so the bounds do not hold the hold time"
  else
    let hold_margin_ps = launch_ps - upper_ps
    echo "t_hold_ps = $&upper_ps"
    echo "hold_margin_ps = $&hold_margin_ps"
  end
end
quit
.endc
.end
