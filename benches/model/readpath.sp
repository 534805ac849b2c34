outread model block: currents into RBL from a selected cell and from the bus holder, released and engaged, against RBL and the read wordline, at each supply of a sweep

* supplies; RWLB mirrors RWL, so one source steps the selected row's pass gate from off to on
vvdd vdd 0 {vdd}
vrwl rwl 0 0
erwlb rwlb 0 vdd rwl 1
vwwl wwl 0 0
vwbl wbl 0 0
eenr enr 0 vdd 0 1
vhold hold 0 0

* the cell storing 1 drives RBL up and the cell storing 0 pulls it down; one receiver's holder
* is released as through a read and another's is engaged as between reads; every source
* sits at the same RBL level
vrbl rbl_one 0 0
erbl_zero rbl_zero 0 rbl_one 0 1
erbl_rx rbl_rx 0 rbl_one 0 1
erbl_hold rbl_hold 0 rbl_one 0 1
vsense_zero rbl_zero rbl_zero_cell 0
vsense_rx rbl_rx rbl_rx_in 0
vsense_hold rbl_hold rbl_hold_in 0

xone wbl wbl rbl_one wwl rwl rwlb vdd 0 outread_cell
xzero wbl wbl rbl_zero_cell wwl rwl rwlb vdd 0 outread_cell
xrx rbl_rx_in enr rxo vdd 0 outread_rx
xolat rxo enr q vdd 0 outread_olat
xholder rbl_hold_in hold rxo_hold vdd 0 outread_rx

.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}
.param rbl_points=240 wordline_points=24
.csparam rbl_points={rbl_points}
.csparam wordline_points={wordline_points}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the model writes the supplies into this line; each sweep stops half a step past the supply,
* so that rounding never drops its last point
foreach supply $SUPPLIES
  alter vvdd dc = $supply
  let rbl_step = $supply / rbl_points
  let rbl_stop = $supply * (1 + 0.5 / rbl_points)
  let wordline_step = $supply / wordline_points
  let wordline_stop = $supply * (1 + 0.5 / wordline_points)
  dc vrbl 0 $&rbl_stop $&rbl_step vrwl 0 $&wordline_stop $&wordline_step
  wrdata readpath_{$supply}.waves i(vrbl) i(vsense_zero) i(vsense_rx) i(vsense_hold) v(rwl) v(rxo) v(xone.q) v(xzero.q)
  destroy all
end
quit
.endc
.end
