outread cell hold snm butterfly

vdda vdda 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
vrbl rbl 0 0

* bitlines as the write driver holds them after D=0
vwbl wbl 0 0
vwblb wblb 0 {vdd}

xcell wbl wblb rbl wwl rwl rwlb vdda 0 outread_cell

* each storage node is forced through its own resistor, which alter switches between
* 1e-3 and 1e12 ohm, so both curves come from one instance and one mismatch draw
vq qforce 0 0
rq qforce xcell.q 1e12
vqb qbforce 0 0
rqb qbforce xcell.qb 1e12

.csparam vdd={vdd}

.control
set wr_singlescale
set wr_vecnames

* inverter from q to qb
alter rq 1e-3
dc vq 0 $&vdd 1m
wrdata hsnm_q.txt v(xcell.q) v(xcell.qb)

* inverter from qb to q
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $&vdd 1m
wrdata hsnm_qb.txt v(xcell.qb) v(xcell.q)

quit
.endc

.end
