* palcap sense offset

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* sense enable
vsae saein 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
xsaebuf saein sae vdd vss palcap_buf

* data bitlines 50 mV under VDD, split set by alter
vcm cm 0 {vdd-0.05}
vhalf blsrc cm dc 0
vhalfb cm blbsrc dc 0
* The amplifier samples the bitlines at the SAE edge and its pass devices leak into them before,
* so 10 kohm holds each bitline at its source (0.2 ns settling) and keeps the leakage drop negligible.
rbl blsrc bl 10k
rblb blbsrc blb 10k
* estimated bitline wire load
cbl bl 0 22f
cblb blb 0 22f
* pass devices on SAE and precharge off, as in a read
xsense bl blb sae sae vdd q vdd vss palcap_sense
* estimated output load
cq q 0 20f

* replica bitlines, BL lowered by a positive split and BLB by a negative one
* The search spans both signs, so a skew that points the wrong way is measured, not lost.
vrtop rtop 0 {vdd}
vrsplit rtop rblsrc dc 0
vrsplitb rtop rblbsrc dc 0
rrbl rblsrc rbl 10k
rrblb rblbsrc rblb 10k
* estimated bitline wire load
crbl rbl 0 22f
crblb rblb 0 22f
xreplica rbl rblb sae sae vdd ok vdd vss palcap_sense_replica
* estimated output load
cok ok 0 10f

.control
set num_threads=1
save v(q) v(ok) v(vdd)

* check that the bracket ends resolve as expected
let bad = 0
alter vhalf dc = -0.075
alter vhalfb dc = -0.075
alter vrsplit dc = 0
alter vrsplitb dc = 0.3
tran 20p 3n
let n = length(v(q)) - 1
let bad = bad + (v(q)[n] gt 0.1*v(vdd)[n]) + (v(ok)[n] gt 0.1*v(vdd)[n])
set bad = "$&bad"
destroy all
alter vhalf dc = 0.075
alter vhalfb dc = 0.075
alter vrsplit dc = 0.3
alter vrsplitb dc = 0
tran 20p 3n
let n = length(v(q)) - 1
let bad = $bad + (v(q)[n] lt 0.9*v(vdd)[n]) + (v(ok)[n] lt 0.9*v(vdd)[n])
set bad = "$&bad"
destroy all
echo bracket_failures = $bad

* bisect both amplifiers together
let lo = -0.15
let hi = 0.15
let rlo = -0.3
let rhi = 0.3
repeat 13
  let mid = (lo + hi) / 2
  let rmid = (rlo + rhi) / 2
  let half = mid / 2
  let rdown = rmid * (rmid gt 0)
  let rdownb = -rmid * (rmid lt 0)
  alter vhalf dc = $&half
  alter vhalfb dc = $&half
  alter vrsplit dc = $&rdown
  alter vrsplitb dc = $&rdownb
  tran 20p 3n
  let n = length(v(q)) - 1
  let qhigh = v(q)[n] gt 0.5*v(vdd)[n]
  let okhigh = v(ok)[n] gt 0.5*v(vdd)[n]
  set qhigh = "$&qhigh"
  set okhigh = "$&okhigh"
  setplot const
  if $qhigh
    let hi = mid
  else
    let lo = mid
  end
  if $okhigh
    let rhi = rmid
  else
    let rlo = rmid
  end
  destroy all
end
* print the figures only when both brackets held
let offset_mv = 1000 * (lo + hi) / 2
let skew_mv = 1000 * (rlo + rhi) / 2
if $bad = 0
  print offset_mv skew_mv
end
.endc
