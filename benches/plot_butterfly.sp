PALCAP read butterfly of the bitcell
.include cells/palcap_cell.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* cell in read, wordline and both bitlines at VDD
xcell vdd vdd vdd vdd vss palcap_cell

* forced node voltage, a fraction of VDD swept a little past both rails
* The sweep runs past the rails so that both stable points lie inside it.
vsweep sweep vss dc 0
eforce force vss sweep vss {vdd}

* forcing paths for q and qb
* The series resistors switch a path on (1 mohm) or off (1 Tohm) with alter, so both
* transfer curves come from the same instance in the same run.
rforce_q force xcell.q 1e-3
rforce_qb force xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* qb against q, q forced
save xcell.q xcell.qb
dc vsweep -0.1 1.1 0.002
wrdata butterfly_q_forced.txt v(xcell.q) v(xcell.qb)
let points_q = length(v(xcell.q))
echo points_q = $&points_q

* q against qb, qb forced
alter rforce_q = 1e12
alter rforce_qb = 1e-3
save xcell.q xcell.qb
dc vsweep -0.1 1.1 0.002
wrdata butterfly_qb_forced.txt v(xcell.q) v(xcell.qb)
let points_qb = length(v(xcell.q))
echo points_qb = $&points_qb
.endc
.end
