outread model block: currents into RBL from a selected cell and from the bus holder, against RBL and the read wordline

* supplies; RWLB mirrors RWL, so one source steps the selected row's pass gate from off to on
vvdd vdd 0 {vdd}
vrwl rwl 0 0
erwlb rwlb 0 vdd rwl 1
vwwl wwl 0 0
vwbl wbl 0 0
venr enr 0 {vdd}

* the cell storing 1 drives RBL up and the cell storing 0 pulls it down, while the receiver's
* holder is released as through a read; every source sits at the same RBL level
vrbl rbl_one 0 0
erbl_zero rbl_zero 0 rbl_one 0 1
erbl_rx rbl_rx 0 rbl_one 0 1
vsense_zero rbl_zero rbl_zero_cell 0
vsense_rx rbl_rx rbl_rx_in 0

xone wbl wbl rbl_one wwl rwl rwlb vdd 0 outread_cell
xzero wbl wbl rbl_zero_cell wwl rwl rwlb vdd 0 outread_cell
xrx rbl_rx_in enr rxo vdd 0 outread_rx
xolat rxo enr q vdd 0 outread_olat

.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}
* each sweep stops half a step past the supply, so that rounding never drops its last point
.csparam rbl_step={vdd/240}
.csparam rbl_stop={vdd*(1+0.5/240)}
.csparam wordline_step={vdd/24}
.csparam wordline_stop={vdd*(1+0.5/24)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrbl 0 $&rbl_stop $&rbl_step vrwl 0 $&wordline_stop $&wordline_step
wrdata readpath.waves i(vrbl) i(vsense_zero) i(vsense_rx) v(rwl) v(xone.q) v(xzero.q)
quit
.endc
.end
