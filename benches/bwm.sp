outread cell bitline write margin

vdda vdda 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
vrbl rbl 0 0

xcell wbl wblb rbl wwl rwl rwlb vdda 0 outread_cell

* one ramp drives both bitlines: below zero WBLB rises from 0 to vdd with WBL high, above
* zero WBL falls from vdd to 0 with WBLB high. A dc point starts from the one before it, so
* the sweep up writes a 1 and then measures write 0, and the sweep down writes a 0 and then
* measures write 1, with no .nodeset.
vramp ramp 0 0
bwbl wbl 0 v = {vdd} * min(1, 1 - v(ramp))
bwblb wblb 0 v = {vdd} * min(1, 1 + v(ramp))

.control
set wr_singlescale
set wr_vecnames

dc vramp -1 1 1m
wrdata bwm_write0.txt v(wbl) v(wblb) v(xcell.q) v(xcell.qb)

dc vramp 1 -1 -1m
wrdata bwm_write1.txt v(wbl) v(wblb) v(xcell.q) v(xcell.qb)

quit
.endc

.end
