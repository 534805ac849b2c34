outread fight: a selected cell's read path against the bus holder with RBL at the receiver threshold
.option klu
.include $ROOT/spice/outread_column.spice

.param t_ramp=2n
.param t_edge=50p
.param rbl_start=0
.param rbl_stop={vdd}
.param t_data_lead=0.1n
.param t_data_lag=0.3n
* the clamp on RXO is a source behind this resistor: 1e15 ohm leaves RXO to the receiver while
* the threshold is found, and 1 ohm holds the holder's gates at the held level while currents are read
.param r_clamp=1e15

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* sources behind the pin drivers
* D and DB stay low but in a write, and the line for the written value rises just ahead of WWL
* and falls after it, as the control block gates them
vsrc_d d_src 0 pwl(0 0 {3n-t_data_lead} 0 {3n-t_data_lead+t_edge} {vdd}
+ {6n+t_data_lag} {vdd} {6n+t_data_lag+t_edge} 0)
vsrc_db db_src 0 pwl(0 0 {25n-t_data_lead} 0 {25n-t_data_lead+t_edge} {vdd}
+ {28n+t_data_lag} {vdd} {28n+t_data_lag+t_edge} 0)
vsrc_wwl wwl_src 0 pwl(0 0 3n 0 {3n+t_edge} {vdd} 6n {vdd} {6n+t_edge} 0
+ 25n 0 {25n+t_edge} {vdd} 28n {vdd} {28n+t_edge} 0)
vsrc_rwl rwl_src 0 pwl(0 0 12n 0 {12n+t_edge} {vdd} 20n {vdd} {20n+t_edge} 0
+ 34n 0 {34n+t_edge} {vdd} 42n {vdd} {42n+t_edge} 0)
vsrc_rwlb rwlb_src 0 pwl(0 0 {t_ramp} {vdd} 12n {vdd} {12n+t_edge} 0 20n 0 {20n+t_edge} {vdd}
+ 34n {vdd} {34n+t_edge} 0 42n 0 {42n+t_edge} {vdd})
vsrc_enr enr_src 0 pwl(0 0 16n 0 {16n+t_edge} {vdd} 24n {vdd} {24n+t_edge} 0
+ 38n 0 {38n+t_edge} {vdd} 46n {vdd})

* pin drivers
xdrive_d d d_src vddb 0 sg13g2_buf_1
xdrive_db db db_src vddb 0 sg13g2_buf_1
xdrive_wwl wwl wwl_src vddb 0 sg13g2_buf_8
xdrive_rwl rwl15 rwl_src vddb 0 sg13g2_buf_4
xdrive_rwlb rwlb15 rwlb_src vddb 0 sg13g2_buf_4
xdrive_enr enr enr_src vddb 0 sg13g2_buf_1
xlow low vddb 0 sg13g2_tielo
xhigh high vddb 0 sg13g2_tiehi

* every row is written at once, and row 15 is read
xdut d db enr
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ low low low low low low low low low low low low low low low rwl15
+ high high high high high high high high high high high high high high high rwlb15
+ rxo vdd vdda 0 outread_column

* instruments on RBL and RXO
vforce_rbl xdut.rbl 0 pwl(0 0 {t_ramp} {rbl_start} 3n {rbl_start} 23n {rbl_stop})
vclamp_rxo rxo_clamp 0 pwl(0 0 {t_ramp} {vdd} 24n {vdd} 25n 0)
rclamp_rxo rxo_clamp rxo {r_clamp}

* holder load: a lone receiver in the read state against two devices of the receiver's sizes
xload load_rbl high load_rxo vdd 0 outread_rx
xreference_p reference_out reference_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xreference_n reference_out reference_in 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
vramp_load load_rbl 0 pwl(0 0 4n 0 6n {vdd} 10n {vdd} 12n 0)
vramp_reference reference_in 0 pwl(0 0 4n 0 6n {vdd} 10n {vdd} 12n 0)

.csparam half={vdd/2}
.save i(vforce_rbl) i(vramp_load) i(vramp_reference) v(xdut.rbl) v(rxo) v(xdut.xcell15.q)
.control
set num_threads=1

* threshold and holder load, RXO free
tran 20p 24n
meas tran threshold find v(xdut.rbl) when v(rxo)=v(xdut.rbl) from=3n to=23n
meas tran load_up integ i(vramp_load) from=3.5n to=8n
meas tran load_down integ i(vramp_load) from=8n to=13n
meas tran reference_up integ i(vramp_reference) from=3.5n to=8n
meas tran reference_down integ i(vramp_reference) from=8n to=13n

* charging the pin draws current out of the source, so the up ramp reads negative; the mean of
* the two ramps cancels what leaks at a level
let holder_load_ff = ((reference_up - load_up) + (load_down - reference_down))/(2*$&half*2)*1e15
let rx_threshold_mv = threshold*1e3
set threshold_text = "$&rx_threshold_mv"
set load_text = "$&holder_load_ff"

* currents, RBL forced at the threshold and RXO clamped to the held level
alterparam rbl_start = $&threshold
alterparam rbl_stop = $&threshold
alterparam r_clamp = 1
reset
tran 20p 46n

* cell storing 1 against a holder holding 0, then 0 against 1; each window
* a: row off, holder engaged; b: row on, engaged; c: row on, released; d: row off, released
meas tran up_a avg i(vforce_rbl) from=11n to=12n
meas tran up_b avg i(vforce_rbl) from=15n to=16n
meas tran up_c avg i(vforce_rbl) from=19n to=20n
meas tran up_d avg i(vforce_rbl) from=23n to=24n
meas tran down_a avg i(vforce_rbl) from=33n to=34n
meas tran down_b avg i(vforce_rbl) from=37n to=38n
meas tran down_c avg i(vforce_rbl) from=41n to=42n
meas tran down_d avg i(vforce_rbl) from=45n to=46n
meas tran stored_up find v(xdut.xcell15.q) at=12n
meas tran stored_down find v(xdut.xcell15.q) at=34n
meas tran rxo_up find v(rxo) at=12n
meas tran rxo_down find v(rxo) at=34n

let cell_up = up_c - up_d
let holder_up = up_d - up_a
let cell_down = down_d - down_c
let holder_down = down_a - down_d
let ratio_up = cell_up/holder_up
let ratio_down = cell_down/holder_down
let released_up = cell_up/abs(up_d)
let released_down = cell_down/abs(down_d)
let fight_ratio = ratio_up
if ratio_down < ratio_up
  let fight_ratio = ratio_down
end
let fight_ratio_released = released_up
if released_down < released_up
  let fight_ratio_released = released_down
end

* a write that did not take, or a clamp that did not hold, makes the currents meaningless
let wrong = 0
if stored_up < $&half
  let wrong = wrong + 1
end
if stored_down > $&half
  let wrong = wrong + 1
end
if rxo_up < 0.95*2*$&half
  let wrong = wrong + 1
end
if rxo_down > 0.05*2*$&half
  let wrong = wrong + 1
end
if wrong > 0
  echo "fight: $&wrong of the stored values and clamps are wrong, so the ratios are set to 0"
  let fight_ratio = 0
  let fight_ratio_released = 0
end

let cell_up_ua = cell_up*1e6
let cell_down_ua = cell_down*1e6
let holder_up_ua = holder_up*1e6
let holder_down_ua = holder_down*1e6
let rbl_open_up_na = up_d*1e9
let rbl_open_down_na = down_d*1e9
echo "rx_threshold_mv = $threshold_text"
echo "holder_load_ff = $load_text"
echo "cell_up_ua = $&cell_up_ua"
echo "holder_up_ua = $&holder_up_ua"
echo "cell_down_ua = $&cell_down_ua"
echo "holder_down_ua = $&holder_down_ua"
echo "released_up_na = $&rbl_open_up_na"
echo "released_down_na = $&rbl_open_down_na"
echo "fight_ratio_up = $&ratio_up"
echo "fight_ratio_down = $&ratio_down"
echo "fight_ratio = $&fight_ratio"
echo "fight_ratio_released = $&fight_ratio_released"
quit
.endc
.end
