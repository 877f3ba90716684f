* palcap delay line

* supplies, the delay line on its own
vdd vdd 0 {vdd}
vdddly vdddly 0 {vdd}
vss vss 0 0

* sixteen input pulses, the code counts up while IN is low
vin ins 0 pulse(0 {vdd} 1n 100p 100p 3.9n 16n)
xinbuf ins in vdd vss palcap_buf
vc0 c0s 0 pulse(0 {vdd} 13n 100p 100p 15.9n 32n)
vc1 c1s 0 pulse(0 {vdd} 29n 100p 100p 31.9n 64n)
vc2 c2s 0 pulse(0 {vdd} 61n 100p 100p 63.9n 128n)
vc3 c3s 0 pulse(0 {vdd} 125n 100p 100p 127.9n 256n)
xc0buf c0s c0 vdd vss palcap_buf
xc1buf c1s c1 vdd vss palcap_buf
xc2buf c2s c2 vdd vss palcap_buf
xc3buf c3s c3 vdd vss palcap_buf

xdelay in c0 c1 c2 c3 out vdddly vss palcap_delay
* estimated load of the control block's gating
cout out 0 10f

.control
set num_threads=1
save v(in) v(out) v(vdd) i(vdddly)
tran 5p 257n

* time every code on both edges
let half = v(vdd)[0] / 2
let rise = vector(16)
let fall = vector(16)
let energy = vector(16)
let rest = vector(16)
let k = 0
repeat 16
  let m = k + 1
  meas tran tr trig v(in) val=$&half rise=$&m targ v(out) val=$&half rise=$&m
  meas tran tf trig v(in) val=$&half fall=$&m targ v(out) val=$&half fall=$&m
  let rise[k] = tr
  let fall[k] = tf

  * take each read's charge before its code changes, and the rest current just ahead of that
  let read_from = k * 16e-9 + 0.5e-9
  let read_to = k * 16e-9 + 12.5e-9
  let rest_from = k * 16e-9 + 10.5e-9
  meas tran charge integ i(vdddly) from=$&read_from to=$&read_to
  meas tran idle avg i(vdddly) from=$&rest_from to=$&read_to
  let energy[k] = -charge * v(vdd)[0] * 1e12
  let rest[k] = -idle * 1e9
  let k = k + 1
end

* count output edges, so a glitch or a missing edge shows
let high = v(out) gt half
let n = length(high)
let edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1)

let delay_code0_ps = rise[0] * 1e12
let delay_code15_ps = rise[15] * 1e12
let step_ps = (rise[15] - rise[0]) / 15 * 1e12
let steps = (rise[1,15] - rise[0,14]) * 1e12
let step_min_ps = vecmin(steps)
let step_max_ps = vecmax(steps)
let fall_code0_ps = fall[0] * 1e12
let fall_code15_ps = fall[15] * 1e12
let energy_code0_pj = energy[0]
let energy_code8_pj = energy[8]
let energy_code15_pj = energy[15]
let rest_max_na = vecmax(rest)
print edges step_min_ps step_max_ps fall_code0_ps fall_code15_ps
print delay_code0_ps delay_code15_ps step_ps
print energy_code0_pj energy_code8_pj energy_code15_pj rest_max_na
.endc
