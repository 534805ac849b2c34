outread cell n-curve

vdda vdda 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
vrbl rbl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}

xcell wbl wblb rbl wwl rwl rwlb vdda 0 outread_cell

vqb xcell.qb 0 0

.csparam vdd={vdd}

.control
set wr_singlescale
set wr_vecnames

dc vqb 0 $&vdd 1m

* current that the source drives into QB
let qb_current = -i(vqb)
wrdata ncurve.txt v(xcell.qb) qb_current

quit
.endc

.end
