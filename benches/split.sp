PALCAP bitline split bench
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies, ramped together
vvdd vdd 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vdd})
vvdrv vdrv 0 pwl(0 0 20n {vdd})
* reference for the control script
vref vref 0 {vdd}
rref vref 0 1meg

* clock, 50 MHz, high phase first
vclk clk_src 0 pulse(0 {vdd} 29.95n 100p 100p 9.9n 20n 28)
xdrv_clk clk_src clk vdrv 0 palcap_buf

* pin drivers
* every input passes a buf_2-sized driver on the bench's own supply
ven en_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 462n 0 462.1n {vdd} 542n {vdd} 542.1n 0)
xdrv_en en_src en vdrv 0 palcap_buf
vwe we_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 462n 0 462.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_we we_src we vdrv 0 palcap_buf
va0 a0_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0)
xdrv_a0 a0_src a0 vdrv 0 palcap_buf
va1 a1_src 0 pwl(0 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0)
xdrv_a1 a1_src a1 vdrv 0 palcap_buf
va2 a2_src 0 pwl(0 0)
xdrv_a2 a2_src a2 vdrv 0 palcap_buf
va3 a3_src 0 pwl(0 0)
xdrv_a3 a3_src a3 vdrv 0 palcap_buf
vd0 d0_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d0 d0_src d0 vdrv 0 palcap_buf
vd1 d1_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d1 d1_src d1 vdrv 0 palcap_buf
vd2 d2_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d2 d2_src d2 vdrv 0 palcap_buf
vd3 d3_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d3 d3_src d3 vdrv 0 palcap_buf
vd4 d4_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d4 d4_src d4 vdrv 0 palcap_buf
vd5 d5_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d5 d5_src d5 vdrv 0 palcap_buf
vd6 d6_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d6 d6_src d6 vdrv 0 palcap_buf
vd7 d7_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d7 d7_src d7 vdrv 0 palcap_buf
vd8 d8_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d8 d8_src d8 vdrv 0 palcap_buf
vd9 d9_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d9 d9_src d9 vdrv 0 palcap_buf
vd10 d10_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d10 d10_src d10 vdrv 0 palcap_buf
vd11 d11_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d11 d11_src d11 vdrv 0 palcap_buf
vd12 d12_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d12 d12_src d12 vdrv 0 palcap_buf
vd13 d13_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d13 d13_src d13 vdrv 0 palcap_buf
vd14 d14_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0)
xdrv_d14 d14_src d14 vdrv 0 palcap_buf
vd15 d15_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0)
xdrv_d15 d15_src d15 vdrv 0 palcap_buf

* macro
.include ../cells/palcap_core.spice
.include ../cells/palcap_array.spice
.include ../cells/palcap_replica.spice
xcore clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 code3 cal ok vdd 0 palcap_core
* output loads
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* calibration logic through d_cosim
.include palcap_logic.inc
vrst rst_src 0 pwl(0 0 65n 0 65.1n {vdd})
xdrv_rst rst_src rst_n vdrv 0 palcap_buf
xlogic clk rst_n ok code0 code1 code2 code3 cal ready fail vddl 0 palcap_logic

.options klu

.control
save v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) v(xcore.sae) v(xcore.rbl) v(xcore.rblb) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.bl2) v(xcore.blb2) v(xcore.bl3) v(xcore.blb3) v(xcore.bl4) v(xcore.blb4) v(xcore.bl5) v(xcore.blb5) v(xcore.bl6) v(xcore.blb6) v(xcore.bl7) v(xcore.blb7) v(xcore.bl8) v(xcore.blb8) v(xcore.bl9) v(xcore.blb9) v(xcore.bl10) v(xcore.blb10) v(xcore.bl11) v(xcore.blb11) v(xcore.bl12) v(xcore.blb12) v(xcore.bl13) v(xcore.blb13) v(xcore.bl14) v(xcore.blb14) v(xcore.bl15) v(xcore.blb15)
* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer
tran 100p 570n 0 500p
let vh = v(vref)[0] / 2
* lock at the end of the calibration window
meas tran ready_v find v(ready) at=468n
meas tran fail_v find v(fail) at=468n
meas tran code0_v find v(code0) at=468n
meas tran code1_v find v(code1) at=468n
meas tran code2_v find v(code2) at=468n
meas tran code3_v find v(code3) at=468n
let code = (code0_v gt vh) + 2 * (code1_v gt vh) + 4 * (code2_v gt vh) + 8 * (code3_v gt vh)
let locked = (ready_v gt vh) * (fail_v lt vh)
if locked lt 0.5
  echo Error: calibration did not lock, so this run is void
end
let split = 10
let replica = 10
meas tran sae_t when v(xcore.sae)=$&vh rise=1 td=510n
meas tran bl_v find v(xcore.bl0) at=$&sae_t
meas tran blb_v find v(xcore.blb0) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl1) at=$&sae_t
meas tran blb_v find v(xcore.blb1) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl2) at=$&sae_t
meas tran blb_v find v(xcore.blb2) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl3) at=$&sae_t
meas tran blb_v find v(xcore.blb3) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl4) at=$&sae_t
meas tran blb_v find v(xcore.blb4) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl5) at=$&sae_t
meas tran blb_v find v(xcore.blb5) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl6) at=$&sae_t
meas tran blb_v find v(xcore.blb6) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl7) at=$&sae_t
meas tran blb_v find v(xcore.blb7) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl8) at=$&sae_t
meas tran blb_v find v(xcore.blb8) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl9) at=$&sae_t
meas tran blb_v find v(xcore.blb9) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl10) at=$&sae_t
meas tran blb_v find v(xcore.blb10) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl11) at=$&sae_t
meas tran blb_v find v(xcore.blb11) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl12) at=$&sae_t
meas tran blb_v find v(xcore.blb12) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl13) at=$&sae_t
meas tran blb_v find v(xcore.blb13) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl14) at=$&sae_t
meas tran blb_v find v(xcore.blb14) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl15) at=$&sae_t
meas tran blb_v find v(xcore.blb15) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran rbl_v find v(xcore.rbl) at=$&sae_t
meas tran rblb_v find v(xcore.rblb) at=$&sae_t
if rblb_v - rbl_v lt replica
  let replica = rblb_v - rbl_v
end
meas tran sae_t when v(xcore.sae)=$&vh rise=1 td=530n
meas tran bl_v find v(xcore.bl0) at=$&sae_t
meas tran blb_v find v(xcore.blb0) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl1) at=$&sae_t
meas tran blb_v find v(xcore.blb1) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl2) at=$&sae_t
meas tran blb_v find v(xcore.blb2) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl3) at=$&sae_t
meas tran blb_v find v(xcore.blb3) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl4) at=$&sae_t
meas tran blb_v find v(xcore.blb4) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl5) at=$&sae_t
meas tran blb_v find v(xcore.blb5) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl6) at=$&sae_t
meas tran blb_v find v(xcore.blb6) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl7) at=$&sae_t
meas tran blb_v find v(xcore.blb7) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl8) at=$&sae_t
meas tran blb_v find v(xcore.blb8) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl9) at=$&sae_t
meas tran blb_v find v(xcore.blb9) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl10) at=$&sae_t
meas tran blb_v find v(xcore.blb10) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl11) at=$&sae_t
meas tran blb_v find v(xcore.blb11) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl12) at=$&sae_t
meas tran blb_v find v(xcore.blb12) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl13) at=$&sae_t
meas tran blb_v find v(xcore.blb13) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl14) at=$&sae_t
meas tran blb_v find v(xcore.blb14) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran bl_v find v(xcore.bl15) at=$&sae_t
meas tran blb_v find v(xcore.blb15) at=$&sae_t
if abs(bl_v - blb_v) lt split
  let split = abs(bl_v - blb_v)
end
meas tran rbl_v find v(xcore.rbl) at=$&sae_t
meas tran rblb_v find v(xcore.rblb) at=$&sae_t
if rblb_v - rbl_v lt replica
  let replica = rblb_v - rbl_v
end
let split_mv = split * 1000
let replica_split_mv = replica * 1000
echo code = $&code
echo split_mv = $&split_mv
echo replica_split_mv = $&replica_split_mv
.endc
.end
