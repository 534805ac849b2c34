outread neighbour: the middle column's held RBL while both neighbours write toggling data
* the default sparse solver spends most of a run refactoring at -40 C, so use KLU
.option klu
.include $ROOT/benches/stimulus/neighbour.spice
.include $ROOT/build/netlist/outread_olat.spice

* supplies
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vvddb vddb 0 pwl(0 0 {t_ramp} {vdd})

* drivers
xdrive_d0 d0 d0_src vddb 0 sg13g2_buf_4
xdrive_d1 d1 d1_src vddb 0 sg13g2_buf_4
xdrive_d2 d2 d2_src vddb 0 sg13g2_buf_4
xdrive_db0 db0 db0_src vddb 0 sg13g2_buf_4
xdrive_db1 db1 db1_src vddb 0 sg13g2_buf_4
xdrive_db2 db2 db2_src vddb 0 sg13g2_buf_4
xdrive_enr enr enr_src vddb 0 sg13g2_buf_8
xdrive_rwl15 rwl15 rwl_src15 vddb 0 sg13g2_buf_4
xdrive_rwlb15 rwlb15 rwl_src15 vddb 0 sg13g2_inv_4
xlow low vddb 0 sg13g2_tielo
xhigh high vddb 0 sg13g2_tiehi
xdrive_wwl0 wwl0 wwl_src0 vddb 0 sg13g2_buf_4
xdrive_wwl1 wwl1 wwl_src1 vddb 0 sg13g2_buf_4
xdrive_wwl2 wwl2 wwl_src2 vddb 0 sg13g2_buf_4
xdrive_wwl3 wwl3 wwl_src3 vddb 0 sg13g2_buf_4
xdrive_wwl4 wwl4 wwl_src4 vddb 0 sg13g2_buf_4
xdrive_wwl5 wwl5 wwl_src5 vddb 0 sg13g2_buf_4
xdrive_wwl6 wwl6 wwl_src6 vddb 0 sg13g2_buf_4
xdrive_wwl7 wwl7 wwl_src7 vddb 0 sg13g2_buf_4
xdrive_wwl8 wwl8 wwl_src8 vddb 0 sg13g2_buf_4
xdrive_wwl9 wwl9 wwl_src9 vddb 0 sg13g2_buf_4
xdrive_wwl10 wwl10 wwl_src10 vddb 0 sg13g2_buf_4
xdrive_wwl11 wwl11 wwl_src11 vddb 0 sg13g2_buf_4
xdrive_wwl12 wwl12 wwl_src12 vddb 0 sg13g2_buf_4
xdrive_wwl13 wwl13 wwl_src13 vddb 0 sg13g2_buf_4
xdrive_wwl14 wwl14 wwl_src14 vddb 0 sg13g2_buf_4
xdrive_wwl15 wwl15 wwl_src15 vddb 0 sg13g2_buf_4

* three abutted columns, the middle one's receiver loaded by its output latch
xdut d0 d1 d2 db0 db1 db2 enr enr enr
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ low low low low low low low low low low low low low low low rwl15
+ high high high high high high high high high high high high high high high rwlb15
+ rxo0 rxo1 rxo2 vdd vdda 0 outread_three_columns
xolat rxo1 enr q vdd 0 outread_olat

.csparam half={vdd/2}
.csparam one_from={t_one_from}
.csparam one_to={t_one_to}
.csparam zero_from={t_zero_from}
.csparam zero_to={t_zero_to}
.csparam stop_time={t_stop}
.csparam toggles={toggles}
.save v(xdut.xcol1_rbl) v(rxo1) v(xdut.xcol1_xcell0_q) v(xdut.xcol1_xcell15_q) v(vdd)
.save v(xdut.xcol0_wbl) v(xdut.xcol0_wblb) v(xdut.xcol2_wbl) v(xdut.xcol2_wblb)
.control
set num_threads=1
tran 0.05n $&stop_time

meas tran supply find v(vdd) at=$&one_from
meas tran one_lowest min v(xdut.xcol1_rbl) from=$&one_from to=$&one_to
meas tran one_highest max v(xdut.xcol1_rbl) from=$&one_from to=$&one_to
meas tran zero_lowest min v(xdut.xcol1_rbl) from=$&zero_from to=$&zero_to
meas tran zero_highest max v(xdut.xcol1_rbl) from=$&zero_from to=$&zero_to
meas tran one_start find v(xdut.xcol1_rbl) at=$&one_from
meas tran zero_start find v(xdut.xcol1_rbl) at=$&zero_from
meas tran one_cells find v(xdut.xcol1_xcell0_q) at=$&one_from
meas tran zero_cells find v(xdut.xcol1_xcell0_q) at=$&zero_from
* a kick past the rail counts as well as one towards the other rail
let kick_one_mv = max(supply - one_lowest, one_highest - supply)*1e3
let kick_zero_mv = max(zero_highest, -zero_lowest)*1e3
let kick_mv = kick_one_mv
if kick_zero_mv > kick_one_mv
  let kick_mv = kick_zero_mv
end

* crossings of VDD/2 by the middle receiver's output inside either hold
let level = v(rxo1) gt half
let points = length(level)
let holding = (time ge one_from)*(time le one_to) + (time ge zero_from)*(time le zero_to)
let steps = abs(level[1,points-1] - level[0,points-2])*holding[1,points-1]
let flips = floor(mean(steps)*length(steps) + 0.5)

* crossings of VDD/2 by both neighbours' WBL and WBLB inside either hold
* every write pulls one line of each pair low and restores it, which gives four crossings a
* write, so a lower count shows a neighbour that did not drive its bitlines every time
let toggled = 0
foreach line xcol0_wbl xcol0_wblb xcol2_wbl xcol2_wblb
  let wbl_level = v(xdut.$line) gt half
  let wbl_steps = abs(wbl_level[1,points-1] - wbl_level[0,points-2])*holding[1,points-1]
  let toggled = toggled + floor(mean(wbl_steps)*length(wbl_steps) + 0.5)
end

* a hold that did not start from the read level against the opposite stored value proves nothing
if one_start < half
  echo "neighbour: RBL was not read to 1 before the hold of 1"
  let flips = flips + 1000
end
if zero_start > half
  echo "neighbour: RBL was not read to 0 before the hold of 0"
  let flips = flips + 1000
end
if one_cells > half
  echo "neighbour: the middle cells did not store 0 during the hold of 1"
  let flips = flips + 1000
end
if zero_cells < half
  echo "neighbour: the middle cells did not store 1 during the hold of 0"
  let flips = flips + 1000
end
if toggled < 2*4*toggles
  echo "neighbour: the neighbours' write bitlines did not move on every write"
  let flips = flips + 1000
end

echo "rbl_kick_one_mv = $&kick_one_mv"
echo "rbl_kick_zero_mv = $&kick_zero_mv"
echo "rbl_kick_mv = $&kick_mv"
echo "wbl_toggles = $&toggled"
echo "rxo_flips = $&flips"
quit
.endc
.end
