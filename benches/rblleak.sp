outread rblleak: the bus holder holding RBL against 16 cells that store the opposite value
.option klu
* at the default tolerance 8 of 300 mismatch samples at ff_hot stopped in the supply ramp with a
* time step too small at a kit buffer's inner node
.option reltol=1e-4
.include $ROOT/spice/outread_column.spice

.param t_ramp=2n
.param t_edge=50p
.param t_hold=1u
.param t_pull=5n
.param rx_threshold=0
* every instrument on RBL and RXO is a source behind its own resistor, 1 ohm while it measures
* and 1e15 ohm (about a femtoamp) while the column runs on its own
.param r_sweep=1e15
.param r_pull=1e15
.param r_clamp=1e15
.param t_data_lead=0.1n
.param t_data_lag=0.3n

* hold of 1 ends at hold_one, hold of 0 at hold_zero
.param hold_one={15n+t_hold}
.param hold_zero={hold_one+22n+t_hold}
.param t_stop={hold_zero+13n}

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* write 1 everywhere, read row 15, write 0 everywhere, hold; then the opposite
* D and DB stay low but in a write, and the line for the written value rises just ahead of WWL
* and falls after it, as the control block gates them
vsrc_d d_src 0 pwl(0 0 {3n-t_data_lead} 0 {3n-t_data_lead+t_edge} {vdd}
+ {6n+t_data_lag} {vdd} {6n+t_data_lag+t_edge} 0
+ {hold_one+18n-t_data_lead} 0 {hold_one+18n-t_data_lead+t_edge} {vdd}
+ {hold_one+21n+t_data_lag} {vdd} {hold_one+21n+t_data_lag+t_edge} 0)
vsrc_db db_src 0 pwl(0 0 {11n-t_data_lead} 0 {11n-t_data_lead+t_edge} {vdd}
+ {14n+t_data_lag} {vdd} {14n+t_data_lag+t_edge} 0)
vsrc_wwl wwl_src 0 pwl(0 0 3n 0 {3n+t_edge} {vdd} 6n {vdd} {6n+t_edge} 0
+ 11n 0 {11n+t_edge} {vdd} 14n {vdd} {14n+t_edge} 0
+ {hold_one+18n} 0 {hold_one+18n+t_edge} {vdd} {hold_one+21n} {vdd} {hold_one+21n+t_edge} 0)
vsrc_rwl rwl_src 0 pwl(0 0 7.2n 0 {7.2n+t_edge} {vdd} 9.7n {vdd} {9.7n+t_edge} 0
+ {hold_one+14.2n} 0 {hold_one+14.2n+t_edge} {vdd} {hold_one+16.7n} {vdd} {hold_one+16.7n+t_edge} 0)
vsrc_rwlb rwlb_src 0 pwl(0 0 {t_ramp} {vdd} 7.2n {vdd} {7.2n+t_edge} 0 9.7n 0 {9.7n+t_edge} {vdd}
+ {hold_one+14.2n} {vdd} {hold_one+14.2n+t_edge} 0 {hold_one+16.7n} 0 {hold_one+16.7n+t_edge} {vdd})
vsrc_enr enr_src 0 pwl(0 0 7n 0 {7n+t_edge} {vdd} 9.5n {vdd} {9.5n+t_edge} 0
+ {hold_one+9n} 0 {hold_one+9n+t_edge} {vdd} {hold_one+13n} {vdd} {hold_one+13n+t_edge} 0
+ {hold_one+14n} 0 {hold_one+14n+t_edge} {vdd} {hold_one+16.5n} {vdd} {hold_one+16.5n+t_edge} 0
+ {hold_zero+9n} 0 {hold_zero+9n+t_edge} {vdd})

* pin drivers
xdrive_d d d_src vddb 0 sg13g2_buf_1
xdrive_db db db_src vddb 0 sg13g2_buf_1
xdrive_wwl wwl wwl_src vddb 0 sg13g2_buf_8
xdrive_rwl rwl15 rwl_src vddb 0 sg13g2_buf_4
xdrive_rwlb rwlb15 rwlb_src vddb 0 sg13g2_buf_4
xdrive_enr enr enr_src vddb 0 sg13g2_buf_1
xlow low vddb 0 sg13g2_tielo
xhigh high vddb 0 sg13g2_tiehi

xdut d db enr
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ low low low low low low low low low low low low low low low rwl15
+ high high high high high high high high high high high high high high high rwlb15
+ rxo vdd vdda 0 outread_column

* instruments: a sweep of RBL for the threshold, a pull of RBL from its rail to the threshold,
* and a clamp that holds the holder's gates at the held level
vsweep sweep_src 0 pwl(0 0 3n 0 23n {vdd})
rsweep sweep_src xdut.rbl {r_sweep}
vpull pull_src 0 pwl(0 0 {t_ramp} {vdd} {hold_one} {vdd} {hold_one+t_pull} {rx_threshold}
+ {hold_one+13n} {rx_threshold} {hold_one+14n} 0 {hold_zero} 0 {hold_zero+t_pull} {rx_threshold})
rpull pull_src xdut.rbl {r_pull}
vclamp clamp_src 0 pwl(0 0 {hold_one+13n} 0 {hold_one+13n+t_edge} {vdd})
rclamp clamp_src rxo {r_clamp}

.csparam half={vdd/2}
.csparam hold_one={hold_one}
.csparam hold_zero={hold_zero}
.csparam hold_time={t_hold}
.csparam stop_time={t_stop}
.save v(xdut.rbl) v(rxo) i(vpull) v(xdut.xcell0.q) v(xdut.xcell15.q)
.control
set num_threads=1

* threshold, RBL swept with RXO free
alterparam t_hold=2n
alterparam r_sweep=1
reset
tran 20p 24n
meas tran threshold find v(xdut.rbl) when v(rxo)=v(xdut.rbl) from=3n to=23n
let rx_threshold_mv = threshold*1e3
set threshold_text = "$&rx_threshold_mv"
set threshold_volts = "$&threshold"

* currents, RBL pulled to the threshold and RXO clamped at the held level; each polarity has
* an engaged window, then a released one
alterparam r_sweep=1e15
alterparam r_pull=1
alterparam r_clamp=1
alterparam rx_threshold=$threshold_volts
reset
tran 20p $&stop_time
let one_engaged_from = hold_one + 8e-9
let one_released_from = hold_one + 12e-9
let zero_engaged_from = hold_zero + 8e-9
let zero_released_from = hold_zero + 12e-9
let one_engaged_to = one_engaged_from + 1e-9
let one_released_to = one_released_from + 1e-9
let zero_engaged_to = zero_engaged_from + 1e-9
let zero_released_to = zero_released_from + 1e-9
meas tran one_engaged avg i(vpull) from=$&one_engaged_from to=$&one_engaged_to
meas tran one_released avg i(vpull) from=$&one_released_from to=$&one_released_to
meas tran zero_engaged avg i(vpull) from=$&zero_engaged_from to=$&zero_engaged_to
meas tran zero_released avg i(vpull) from=$&zero_released_from to=$&zero_released_to
meas tran one_stored find v(xdut.xcell0.q) at=$&one_engaged_from
meas tran zero_stored find v(xdut.xcell0.q) at=$&zero_engaged_from

* the pull source takes what the column gives RBL, so the holder's share is the change on
* release; what is left with the holder released counts against it whatever its sign
let holder_one = one_engaged - one_released
let leak_one = -one_released
let holder_zero = zero_released - zero_engaged
let leak_zero = zero_released
let ratio_one = holder_one/abs(leak_one)
let ratio_zero = holder_zero/abs(leak_zero)
let ratio = ratio_one
if ratio_zero < ratio_one
  let ratio = ratio_zero
end
if one_stored > half
  echo "rblleak: the cells were not written 0 before the pull from 1"
  let ratio = 0
end
if zero_stored < half
  echo "rblleak: the cells were not written 1 before the pull from 0"
  let ratio = 0
end
let holder_one_ua = holder_one*1e6
let holder_zero_ua = holder_zero*1e6
let leak_one_na = leak_one*1e9
let leak_zero_na = leak_zero*1e9
set holder_one_text = "$&holder_one_ua"
set holder_zero_text = "$&holder_zero_ua"
set leak_one_text = "$&leak_one_na"
set leak_zero_text = "$&leak_zero_na"
set ratio_one_text = "$&ratio_one"
set ratio_zero_text = "$&ratio_zero"
set ratio_text = "$&ratio"

* holds of 1 us, instruments off
alterparam t_hold=1u
alterparam r_pull=1e15
alterparam r_clamp=1e15
reset
tran 1n $&stop_time
let one_at = hold_one
let zero_at = hold_zero
let one_from = 15e-9
let zero_from = hold_one + 22e-9
meas tran one_lowest min v(xdut.rbl) from=$&one_from to=$&one_at
meas tran zero_highest max v(xdut.rbl) from=$&zero_from to=$&zero_at
meas tran one_cells find v(xdut.xcell0.q) at=$&one_from
meas tran zero_cells find v(xdut.xcell0.q) at=$&zero_from
let excursion_one_mv = (2*half - one_lowest)*1e3
let excursion_zero_mv = zero_highest*1e3
let excursion_mv = excursion_one_mv
if excursion_zero_mv > excursion_one_mv
  let excursion_mv = excursion_zero_mv
end

* crossings of VDD/2 by RXO inside either hold
let level = v(rxo) gt half
let points = length(level)
let holding = (time ge one_from)*(time le one_at) + (time ge zero_from)*(time le zero_at)
let steps = abs(level[1,points-1] - level[0,points-2])*holding[1,points-1]
let flips = floor(mean(steps)*length(steps) + 0.5)

* a hold that did not start from the written opposite value proves nothing
if one_cells > half
  echo "rblleak: the cells did not store 0 at the start of the hold of 1"
  let flips = flips + 1000
end
if zero_cells < half
  echo "rblleak: the cells did not store 1 at the start of the hold of 0"
  let flips = flips + 1000
end

echo "rx_threshold_mv = $threshold_text"
echo "holder_one_ua = $holder_one_text"
echo "leak_one_na = $leak_one_text"
echo "holder_zero_ua = $holder_zero_text"
echo "leak_zero_na = $leak_zero_text"
echo "holder_to_leak_ratio_one = $ratio_one_text"
echo "holder_to_leak_ratio_zero = $ratio_zero_text"
echo "holder_to_leak_ratio = $ratio_text"
echo "rbl_excursion_one_mv = $&excursion_one_mv"
echo "rbl_excursion_zero_mv = $&excursion_zero_mv"
echo "rbl_excursion_mv = $&excursion_mv"
echo "rxo_flips = $&flips"
quit
.endc
.end
