PALCAP read static noise margin
.include cells/palcap_cell.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* cell in read, wordline and both bitlines at VDD
xcell vdd vdd vdd vdd vss palcap_cell

* diagonal offset d = q - qb, swept over -vdd to vdd
vsweep sweep vss dc 0
eoffset offset vss sweep vss {vdd}

* forcing paths for q and qb
* Each holds q - qb at the offset while the other node follows its own half cell.
* The series resistors switch a path on (1 mohm) or off (1 Tohm) with alter, so both
* halves of the butterfly come from the same instance in the same run.
eforce_q force_q offset xcell.qb vss 1
rforce_q force_q xcell.q 1e-3
eforce_qb force_qb vss xcell.q offset 1
rforce_qb force_qb xcell.qb 1e12

.control
set num_threads=1

* half cell driving qb, q forced
save xcell.q xcell.qb
dc vsweep -1 1 0.002
let sum_a = v(xcell.q) + v(xcell.qb)
set plot_a = $curplot

* half cell driving q, qb forced
alter rforce_q = 1e12
alter rforce_qb = 1e-3
save xcell.q xcell.qb
dc vsweep -1 1 0.002
let sum_b = v(xcell.q) + v(xcell.qb)

* side of the square on each 45 degree line between the curves
* Along a line of constant q - qb the gap between the curves is a square's
* diagonal. Its sign is + in the lobe on the q = 0 side and - in the other one.
* Beyond the two stable points the sign turns again, so only the stretch between
* the first and the last - to + change is searched. Where the curves run close
* together near the metastable point they may cross more than once, which
* leaves that search unchanged.
let side = ({$plot_a}.sum_a - sum_b) / 2
let points = length(side)
let position = vector(points - 1)
let positive = side gt 0
let rising = positive[1,points - 1] gt positive[0,points - 2]
let rises = floor(mean(rising) * (points - 1) + 0.5)
if rises >= 2
  let first = vecmin(position + (1 - rising) * points)
  let final = vecmax(position * rising)
  let between = vector(points) ge first
  let between = between * (vector(points) le final)
  let lobe_q0 = vecmax(side * between)
  let lobe_q1 = vecmax(-side * between)
  print lobe_q0 lobe_q1
  if lobe_q0 < lobe_q1
    let read_snm_mv = lobe_q0 * 1000
  else
    let read_snm_mv = lobe_q1 * 1000
  end
else
  echo "snm: one stable point only, the cell does not hold data in read"
  let read_snm_mv = 0
end
print read_snm_mv
.endc
.end
