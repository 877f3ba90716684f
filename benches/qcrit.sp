PALCAP hold-state critical charge
.include cells/palcap_cell.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bitlines held at VDD by precharge devices, with the column's load
xpre1 bl vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2 blb vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbl bl vss 20f
cblb blb vss 20f

* wordline held low by its driver
xwld wl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwl wl vss 6f

xcell bl blb wl vdd vss palcap_cell

* strike sources, one per node and junction
* A node at 1 loses the charge to its n+ drain and a node at 0 gains it from its
* p+ drain. Each is a double exponential (50 ps rise, 164 ps fall) from 200 ps.
isqn xcell.q vss exp(0 0 200p 50p 200p 164p)
isqp vdd xcell.q exp(0 0 200p 50p 200p 164p)
isbn xcell.qb vss exp(0 0 200p 50p 200p 164p)
isbp vdd xcell.qb exp(0 0 200p 50p 200p 164p)

* stored state, 1 for q high
.param state=1
.ic v(xcell.q)={state*vdd} v(xcell.qb)={(1-state)*vdd}

.control
set num_threads=1

* bisection settings, charges in fC
let qmax = 256
let steps = 15
let tau_rise = 50e-12
let tau_fall = 164e-12
let strike_at = 200e-12
let result = vector(4)
let errors = 0
let index = 0
let polarity = 1
let lo = 0
let hi = 0
let mid = 0
let amp = 0
let trial = 0

* cases in order: q at 1, qb at 0, qb at 1, q at 0
foreach state 1 0
  alterparam state=$state
  reset
  if $state = 1
    let polarity = 1
    set sources = ( isqn isbp )
  else
    let polarity = -1
    set sources = ( isbn isqp )
  end

  foreach source $sources
    let lo = 0
    let hi = qmax
    let mid = qmax
    let trial = 0
    while trial <= steps
      let amp = mid * 1e-15 / (tau_fall - tau_rise)
      alter $source exp = [ 0 $&amp 200p 50p 200p 164p ]
      save xcell.q xcell.qb vdd
      tran 1p 3n 0 5p

      * check the stored state 10 ps before the strike
      let early = floor(mean(time lt (strike_at - 10e-12)) * length(time) + 0.5) - 1
      let split_before = (v(xcell.q)[early] - v(xcell.qb)[early]) * polarity
      if split_before < 0.8 * v(vdd)[0]
        echo "qcrit: state $state not held before the strike on $source"
        let errors = errors + 1
      end

      * compare the final state with the stored one
      let last = length(time) - 1
      let split_after = (v(xcell.q)[last] - v(xcell.qb)[last]) * polarity
      if trial = 0
        if split_after > 0
          echo "qcrit: $&qmax fC does not flip the cell on $source"
          let errors = errors + 1
        end
      else
        if split_after < 0
          let hi = mid
        else
          let lo = mid
        end
      end
      destroy
      let mid = (lo + hi) / 2
      let trial = trial + 1
    end
    alter $source exp = [ 0 0 200p 50p 200p 164p ]
    let result[index] = mid
    let index = index + 1
  end
end

* report each case and the worst
if errors = 0
  let qcrit_q1_fc = result[0]
  let qcrit_qb0_fc = result[1]
  let qcrit_qb1_fc = result[2]
  let qcrit_q0_fc = result[3]
  print qcrit_q1_fc qcrit_qb0_fc qcrit_qb1_fc qcrit_q0_fc
  let qcrit_fc = vecmin(result)
  print qcrit_fc
else
  echo "qcrit: $&errors check(s) failed, no figure"
end
.endc
.end
