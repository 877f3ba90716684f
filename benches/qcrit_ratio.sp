PALCAP critical charge against the plain cell
.include cells/palcap_cell.spice
.include cells/palcap_cell_plain.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bitlines held at VDD by precharge devices, with the column's load
xpre1 bl1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2 blb1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3 bl2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4 blb2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbl1 bl1 vss 20f
cblb1 blb1 vss 20f
cbl2 bl2 vss 20f
cblb2 blb2 vss 20f

* wordlines held low by their drivers
xwld1 wl1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwld2 wl2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwl1 wl1 vss 6f
cwl2 wl2 vss 6f

* cells, each searched in the same transients but on its own
xhard bl1 blb1 wl1 vdd vss palcap_cell
xplain bl2 blb2 wl2 vdd vss palcap_cell_plain

* strike sources, one per node and junction
* A node at 1 loses the charge to its n+ drain and a node at 0 gains it from its
* p+ drain. Each is a double exponential (50 ps rise, 164 ps fall) from 200 ps.
ihard_qn xhard.q vss exp(0 0 200p 50p 200p 164p)
ihard_qp vdd xhard.q exp(0 0 200p 50p 200p 164p)
ihard_bn xhard.qb vss exp(0 0 200p 50p 200p 164p)
ihard_bp vdd xhard.qb exp(0 0 200p 50p 200p 164p)
iplain_qn xplain.q vss exp(0 0 200p 50p 200p 164p)
iplain_qp vdd xplain.q exp(0 0 200p 50p 200p 164p)
iplain_bn xplain.qb vss exp(0 0 200p 50p 200p 164p)
iplain_bp vdd xplain.qb exp(0 0 200p 50p 200p 164p)

* stored state, 1 for q high
.param state=1
.ic v(xhard.q)={state*vdd} v(xhard.qb)={(1-state)*vdd}
.ic v(xplain.q)={state*vdd} v(xplain.qb)={(1-state)*vdd}

.control
set num_threads=1

* bisection settings, charges in fC
let qmax = 256
let steps = 15
let tau_rise = 50e-12
let tau_fall = 164e-12
let strike_at = 200e-12
let result_hard = vector(4)
let result_plain = vector(4)
let errors = 0
let index = 0
let polarity = 1
let lo_hard = 0
let hi_hard = 0
let mid_hard = 0
let amp_hard = 0
let lo_plain = 0
let hi_plain = 0
let mid_plain = 0
let amp_plain = 0
let trial = 0

* cases in order: q at 1, qb at 0, qb at 1, q at 0
foreach state 1 0
  alterparam state=$state
  reset
  if $state = 1
    let polarity = 1
    set sources = ( qn bp )
  else
    let polarity = -1
    set sources = ( bn qp )
  end

  foreach source $sources
    let lo_hard = 0
    let hi_hard = qmax
    let mid_hard = qmax
    let lo_plain = 0
    let hi_plain = qmax
    let mid_plain = qmax
    let trial = 0
    while trial <= steps
      let amp_hard = mid_hard * 1e-15 / (tau_fall - tau_rise)
      let amp_plain = mid_plain * 1e-15 / (tau_fall - tau_rise)
      alter ihard_$source exp = [ 0 $&amp_hard 200p 50p 200p 164p ]
      alter iplain_$source exp = [ 0 $&amp_plain 200p 50p 200p 164p ]
      save xhard.q xhard.qb xplain.q xplain.qb vdd
      tran 1p 3n 0 5p

      * check the stored states 10 ps before the strike
      let early = floor(mean(time lt (strike_at - 10e-12)) * length(time) + 0.5) - 1
      let split_hard = (v(xhard.q)[early] - v(xhard.qb)[early]) * polarity
      let split_plain = (v(xplain.q)[early] - v(xplain.qb)[early]) * polarity
      if split_hard < 0.8 * v(vdd)[0]
        echo "qcrit_ratio: palcap_cell lost state $state before the strike on $source"
        let errors = errors + 1
      end
      if split_plain < 0.8 * v(vdd)[0]
        echo "qcrit_ratio: palcap_cell_plain lost state $state before the strike on $source"
        let errors = errors + 1
      end

      * compare the final states with the stored ones
      let last = length(time) - 1
      let split_hard = (v(xhard.q)[last] - v(xhard.qb)[last]) * polarity
      let split_plain = (v(xplain.q)[last] - v(xplain.qb)[last]) * polarity
      if trial = 0
        if split_hard > 0
          echo "qcrit_ratio: $&qmax fC does not flip palcap_cell on $source"
          let errors = errors + 1
        end
        if split_plain > 0
          echo "qcrit_ratio: $&qmax fC does not flip palcap_cell_plain on $source"
          let errors = errors + 1
        end
      else
        if split_hard < 0
          let hi_hard = mid_hard
        else
          let lo_hard = mid_hard
        end
        if split_plain < 0
          let hi_plain = mid_plain
        else
          let lo_plain = mid_plain
        end
      end
      destroy
      let mid_hard = (lo_hard + hi_hard) / 2
      let mid_plain = (lo_plain + hi_plain) / 2
      let trial = trial + 1
    end
    alter ihard_$source exp = [ 0 0 200p 50p 200p 164p ]
    alter iplain_$source exp = [ 0 0 200p 50p 200p 164p ]
    let result_hard[index] = mid_hard
    let result_plain[index] = mid_plain
    let index = index + 1
  end
end

* report each case, the worst case of each cell and their ratio
if errors = 0
  let cell_q1_fc = result_hard[0]
  let cell_qb0_fc = result_hard[1]
  let cell_qb1_fc = result_hard[2]
  let cell_q0_fc = result_hard[3]
  let plain_q1_fc = result_plain[0]
  let plain_qb0_fc = result_plain[1]
  let plain_qb1_fc = result_plain[2]
  let plain_q0_fc = result_plain[3]
  print cell_q1_fc cell_qb0_fc cell_qb1_fc cell_q0_fc
  print plain_q1_fc plain_qb0_fc plain_qb1_fc plain_q0_fc
  let qcrit_cell_fc = vecmin(result_hard)
  let qcrit_plain_fc = vecmin(result_plain)
  print qcrit_cell_fc qcrit_plain_fc
  let ratio = qcrit_cell_fc / qcrit_plain_fc
  print ratio
else
  echo "qcrit_ratio: $&errors check(s) failed, no figure"
end
.endc
.end
