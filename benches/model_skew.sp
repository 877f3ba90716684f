PALCAP model deck, replica amplifier skew
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vss vss 0 0

* sense enable
vsae saein 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
xsaebuf saein sae vdd vss palcap_buf

* replica bitlines, BL lowered by a positive split and BLB by a negative one
* 10 kohm holds each bitline at its source against the pass devices' leakage.
vrtop rtop 0 {vdd}
vrsplit rtop rblsrc dc 0
vrsplitb rtop rblbsrc dc 0
rrbl rblsrc rbl 10k
rrblb rblbsrc rblb 10k
crbl rbl 0 20f
crblb rblb 0 20f
* pass devices on SAE and precharge off, as in a read
xreplica rbl rblb sae sae vdd ok vdd vss palcap_sense_replica
cok ok 0 10f

.control
save v(ok) v(vdd)

* bisect over both signs, so a skew the wrong way shows as negative
let lo = -0.3
let hi = 0.3
repeat 13
  let mid = (lo + hi) / 2
  let down = mid * (mid gt 0)
  let downb = -mid * (mid lt 0)
  alter vrsplit dc = $&down
  alter vrsplitb dc = $&downb
  tran 20p 3n
  let n = length(v(ok)) - 1
  let okhigh = v(ok)[n] gt 0.5*v(vdd)[n]
  set okhigh = "$&okhigh"
  setplot const
  if $okhigh
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end

* the bracket must have closed inside the search
let skew_mv = 1000 * (lo + hi) / 2
if hi - lo lt 0.001
  echo skew_mv = $&skew_mv
end
.endc
.end
