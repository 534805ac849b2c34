outread model block: clock to ENR and back, and ENR to the far read wordline of row 15, at each supply of a sweep
.option klu
.include $ROOT/spice/outread_ctrl.spice
.include $ROOT/spice/outread_rowdec.spice

* wires at the corner's cap factor, set by the model from the extracted column and the
* slice's generated netlist; LE and LEB carry the generated control block's own
.param c_rwl=0 c_rwlb=0 c_enr=0 c_rbl=0
* 200 MHz reads, of which the read after the first cycles is measured. The input latches power
* up near mid-rail, and at 0.9 V and -40 C LE is too slow to write them in the first cycle, so
* two reads go ahead
.param t_ramp=0.5n t_clock=1n t_period=5n t_edge=0.1n t_high=2.5n cycles=2
* the reads ahead select row 0 and the measured one row 15, with the address switched about
* t_su ahead of its edge as in the access bench, so that the measured read reaches row 15 only
* through input latches that LE has written
.param t_su=0.4n

* supplies and clock scale with vlevel, which the loop below alters, so the circuit is parsed once
vlevel level 0 {vdd}
vramp ramp 0 pwl(0 0 {t_ramp} 1)
vphase phase 0 pulse(0 1 {t_clock} {t_edge} {t_edge} {t_high-t_edge} {t_period})
bvdd vdd 0 v = v(level) * v(ramp)
bvddb vddb 0 v = v(level) * v(ramp)
bclock clk_src 0 v = v(level) * v(phase)

* clock through a kit buffer, as the access bench drives it; a read of row 15 is latched
xclock clk clk_src vddb 0 sg13g2_buf_8
xhigh high vddb 0 sg13g2_tiehi
xlow low vddb 0 sg13g2_tielo
vaddress address_phase 0 pwl(0 0 {t_clock+cycles*t_period-t_su-t_edge/2} 0 {t_clock+cycles*t_period-t_su+t_edge/2} 1)
baddress address_src 0 v = v(level) * v(address_phase)
xaddress address address_src vddb 0 sg13g2_buf_8

xctrl clk high low address address address address
+ low low low low low low low low low low low low low low low low
+ al0 al1 al2 al3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 dlb8 dlb9 dlb10 dlb11 dlb12 dlb13 dlb14 dlb15
+ enr enw vdd 0 outread_ctrl
xrowdec al0 al1 al2 al3 enr enw
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 outread_rowdec

* row 15: 16 columns of cell gates and the wire across them
xrowload wwl15 rwl15 rwlb15 vdd 0 outread_wlload
xrowcell wwl15 rwl15 rwlb15 vdd 0 outread_wlcap
crwl rwl15 0 {c_rwl}
crwlb rwlb15 0 {c_rwlb}

* ENR: 16 receivers and output latches, their columns' ENR wire and the wire across them
xrx rbl enr rxo vdd 0 outread_rx
xolat rxo enr q vdd 0 outread_olat
xenrload enr vdd 0 outread_enrload
cenr enr 0 {c_enr}
crbl rbl 0 {c_rbl}

.csparam measured_edge={t_clock+cycles*t_period}
.csparam fall_time={t_clock+cycles*t_period+t_high}
.csparam stop_time={t_clock+(cycles+1)*t_period}
.save v(clk) v(enr) v(rwl15) v(rwlb15)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the model writes the supplies into this line, from the top down. A lower supply only slows
* the gates, so the sweep stops after the first supply at which the measured read does not
* complete: ENR never rises after its clock edge, it has not fallen by the next one, or the
* far row's pass gate is never driven to within 5 % of the supply
foreach supply $SUPPLIES
  alter vlevel dc = $supply
  * a cycle ends once ENR has fallen after the clock; ngspice warns that the breakpoint on
  * time lies in the past from the second supply on, and still honours the condition
  let settled = $supply / 10
  stop when time > $&fall_time when v(enr) < $&settled
  tran 20p $&stop_time 0 200p
  wrdata periphery_{$supply}.waves v(clk) v(enr) v(rwl15) v(rwlb15)

  let supply_level = $supply
  let measured = time ge measured_edge
  let enr_peak = vecmax(v(enr) * measured)
  let enr_end = v(enr)[length(time) - 1]
  * the lower of RWL15 and the supply less RWLB15
  let pass_gap = v(rwl15) - supply_level + v(rwlb15)
  let drive = (v(rwl15) + supply_level - v(rwlb15) - abs(pass_gap)) / 2
  let drive_peak = vecmax(drive * measured)
  if enr_peak < supply_level / 2
    break
  end
  if enr_end > supply_level / 2
    break
  end
  if drive_peak < 0.95 * supply_level
    break
  end
  delete all
  destroy all
end
quit
.endc
.end
