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
vclk clk_src 0 pulse(0 {vdd} 29.95n 100p 100p 9.9n 20n 23)
xdrv_clk clk_src clk vdrv 0 palcap_buf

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

* calibration logic and pin stimulus through d_cosim
* Both thresholds of the input bridge sit at VDD/2 because an unknown band between
* them would fire the state machine's negedge twice on every clock edge. The pattern
* starts in the cycle after READY, so a run spends exactly the calibration cycles that
* its logic needs.
vrst rst_src 0 pwl(0 0 65n 0 65.1n {vdd})
xdrv_rst rst_src rst_n vdrv 0 palcap_buf
alogic_in [clk rst_n ok] [clk_d rst_n_d ok_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [clk_d rst_n_d ok_d] [code0_d code1_d code2_d code3_d cal_d ready_d fail_d en_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d done_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/palcap_split_stim.vvp"] delay=300p
alogic_out [code0_d code1_d code2_d code3_d cal_d ready_d fail_d en_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d done_d] [code0_a code1_a code2_a code3_a cal_a ready_a fail_a en_a we_a a0_a a1_a a2_a a3_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a d8_a d9_a d10_a d11_a d12_a d13_a d14_a d15_a done_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* logic outputs buffered on the logic supply
xcode0 code0_a code0 vddl 0 palcap_buf
xcode1 code1_a code1 vddl 0 palcap_buf
xcode2 code2_a code2 vddl 0 palcap_buf
xcode3 code3_a code3 vddl 0 palcap_buf
xcal cal_a cal vddl 0 palcap_buf
xready ready_a ready vddl 0 palcap_buf
xfail fail_a fail vddl 0 palcap_buf
* pins buffered on the bench supply
xdrv_en en_a en vdrv 0 palcap_buf
xdrv_we we_a we vdrv 0 palcap_buf
xdrv_a0 a0_a a0 vdrv 0 palcap_buf
xdrv_a1 a1_a a1 vdrv 0 palcap_buf
xdrv_a2 a2_a a2 vdrv 0 palcap_buf
xdrv_a3 a3_a a3 vdrv 0 palcap_buf
xdrv_d0 d0_a d0 vdrv 0 palcap_buf
xdrv_d1 d1_a d1 vdrv 0 palcap_buf
xdrv_d2 d2_a d2 vdrv 0 palcap_buf
xdrv_d3 d3_a d3 vdrv 0 palcap_buf
xdrv_d4 d4_a d4 vdrv 0 palcap_buf
xdrv_d5 d5_a d5 vdrv 0 palcap_buf
xdrv_d6 d6_a d6 vdrv 0 palcap_buf
xdrv_d7 d7_a d7 vdrv 0 palcap_buf
xdrv_d8 d8_a d8 vdrv 0 palcap_buf
xdrv_d9 d9_a d9 vdrv 0 palcap_buf
xdrv_d10 d10_a d10 vdrv 0 palcap_buf
xdrv_d11 d11_a d11 vdrv 0 palcap_buf
xdrv_d12 d12_a d12 vdrv 0 palcap_buf
xdrv_d13 d13_a d13 vdrv 0 palcap_buf
xdrv_d14 d14_a d14 vdrv 0 palcap_buf
xdrv_d15 d15_a d15 vdrv 0 palcap_buf
rdone done_a 0 1meg

.options klu

.control
save v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) v(xcore.sae) v(xcore.rbl) v(xcore.rblb) v(xcore.xsar.sl) v(xcore.xsar.sr) v(xcore.pre_n) v(xcore.wl0) v(xcore.wl1) v(xcore.bl0) v(xcore.blb0) v(xcore.xsa0.sl) v(xcore.xsa0.sr) v(xcore.bl1) v(xcore.blb1) v(xcore.xsa1.sl) v(xcore.xsa1.sr) v(xcore.bl2) v(xcore.blb2) v(xcore.xsa2.sl) v(xcore.xsa2.sr) v(xcore.bl3) v(xcore.blb3) v(xcore.xsa3.sl) v(xcore.xsa3.sr) v(xcore.bl4) v(xcore.blb4) v(xcore.xsa4.sl) v(xcore.xsa4.sr) v(xcore.bl5) v(xcore.blb5) v(xcore.xsa5.sl) v(xcore.xsa5.sr) v(xcore.bl6) v(xcore.blb6) v(xcore.xsa6.sl) v(xcore.xsa6.sr) v(xcore.bl7) v(xcore.blb7) v(xcore.xsa7.sl) v(xcore.xsa7.sr) v(xcore.bl8) v(xcore.blb8) v(xcore.xsa8.sl) v(xcore.xsa8.sr) v(xcore.bl9) v(xcore.blb9) v(xcore.xsa9.sl) v(xcore.xsa9.sr) v(xcore.bl10) v(xcore.blb10) v(xcore.xsa10.sl) v(xcore.xsa10.sr) v(xcore.bl11) v(xcore.blb11) v(xcore.xsa11.sl) v(xcore.xsa11.sr) v(xcore.bl12) v(xcore.blb12) v(xcore.xsa12.sl) v(xcore.xsa12.sr) v(xcore.bl13) v(xcore.blb13) v(xcore.xsa13.sl) v(xcore.xsa13.sr) v(xcore.bl14) v(xcore.blb14) v(xcore.xsa14.sl) v(xcore.xsa14.sr) v(xcore.bl15) v(xcore.blb15) v(xcore.xsa15.sl) v(xcore.xsa15.sr) v(done_a)
* stop once the stimulus has played its last access
stop when v(done_a) > 0.5
* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer
tran 100p 470n 0 500p
let vh = v(vref)[0] / 2

* lock and pattern start
let locked = 0
let code = 0
let cal_cycles = 0
let start = 0
let ready_t = 0
meas tran ready_t when v(ready)=$&vh rise=1
if ready_t gt 0
  let t = ready_t + 5e-9
  meas tran fail_v find v(fail) at=$&t
  meas tran code0_v find v(code0) at=$&t
  meas tran code1_v find v(code1) at=$&t
  meas tran code2_v find v(code2) at=$&t
  meas tran code3_v find v(code3) at=$&t
  let code = (code0_v gt vh) + 2 * (code1_v gt vh) + 4 * (code2_v gt vh) + 8 * (code3_v gt vh)
  let locked = fail_v lt vh
  let cal_cycles = floor((ready_t - 60e-9) / 20e-9 + 0.5)
  meas tran start_t when v(clk)=$&vh rise=1 td=$&ready_t
  let start = floor((start_t - 30e-9) / 20e-9 + 0.5)
end
if locked lt 0.5
  echo Error: calibration did not lock, so this run is void
end

* The split run stops before the last read's clock falls, so it times the wordline against SAE only.
* read wordline held until SAE has isolated the sense nodes, at 90% of VDD on both,
* then under 10% of VDD soon after, and precharge kept off until the wordline is under 10%
let wordline_hold = 1
let wordline_fall = -1
let precharge_gap = 1
let margin_errors = 0
let v_high = 1.8 * vh
let v_low = 0.2 * vh
let t = 30e-9 + (start + 0) * 20e-9
let t_next = t + 20e-9
let wl_low_t = 0
meas tran wl_low_t when v(xcore.wl1)=$&v_low fall=1 td=$&t
if wl_low_t le t or wl_low_t ge t_next
  let margin_errors = margin_errors + 1
end
let sae_high_t = 0
let wl_high_t = 0
meas tran sae_high_t when v(xcore.sae)=$&v_high rise=1 td=$&t
meas tran wl_high_t when v(xcore.wl1)=$&v_high fall=1 td=$&t
if sae_high_t le t or sae_high_t ge t_next or wl_high_t le t or wl_high_t ge t_next
  let margin_errors = margin_errors + 1
end
if wl_high_t - sae_high_t lt wordline_hold
  let wordline_hold = wl_high_t - sae_high_t
end
if wl_low_t - sae_high_t gt wordline_fall
  let wordline_fall = wl_low_t - sae_high_t
end
let t = 30e-9 + (start + 1) * 20e-9
let t_next = t + 20e-9
let wl_low_t = 0
meas tran wl_low_t when v(xcore.wl0)=$&v_low fall=1 td=$&t
if wl_low_t le t or wl_low_t ge t_next
  let margin_errors = margin_errors + 1
end
let sae_high_t = 0
let wl_high_t = 0
meas tran sae_high_t when v(xcore.sae)=$&v_high rise=1 td=$&t
meas tran wl_high_t when v(xcore.wl0)=$&v_high fall=1 td=$&t
if sae_high_t le t or sae_high_t ge t_next or wl_high_t le t or wl_high_t ge t_next
  let margin_errors = margin_errors + 1
end
if wl_high_t - sae_high_t lt wordline_hold
  let wordline_hold = wl_high_t - sae_high_t
end
if wl_low_t - sae_high_t gt wordline_fall
  let wordline_fall = wl_low_t - sae_high_t
end
* a missing crossing fails every margin
if margin_errors gt 0
  let wordline_hold = -1
  let wordline_fall = 1
  let precharge_gap = -1
end
let wordline_hold_ps = wordline_hold * 1e12
let wordline_fall_ps = wordline_fall * 1e12
let precharge_gap_ps = precharge_gap * 1e12

* splits at the SAE edge of each read, on the bitlines and on the sense nodes
let split = 10
let sense = 10
let replica = 10
let replica_sense = 10
let read = 0
while read lt 2
  let t = 30e-9 + (start + read) * 20e-9
  meas tran sae_t when v(xcore.sae)=$&vh rise=1 td=$&t
  meas tran bl_v find v(xcore.bl0) at=$&sae_t
  meas tran blb_v find v(xcore.blb0) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa0.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa0.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl1) at=$&sae_t
  meas tran blb_v find v(xcore.blb1) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa1.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa1.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl2) at=$&sae_t
  meas tran blb_v find v(xcore.blb2) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa2.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa2.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl3) at=$&sae_t
  meas tran blb_v find v(xcore.blb3) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa3.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa3.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl4) at=$&sae_t
  meas tran blb_v find v(xcore.blb4) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa4.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa4.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl5) at=$&sae_t
  meas tran blb_v find v(xcore.blb5) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa5.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa5.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl6) at=$&sae_t
  meas tran blb_v find v(xcore.blb6) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa6.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa6.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl7) at=$&sae_t
  meas tran blb_v find v(xcore.blb7) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa7.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa7.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl8) at=$&sae_t
  meas tran blb_v find v(xcore.blb8) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa8.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa8.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl9) at=$&sae_t
  meas tran blb_v find v(xcore.blb9) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa9.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa9.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl10) at=$&sae_t
  meas tran blb_v find v(xcore.blb10) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa10.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa10.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl11) at=$&sae_t
  meas tran blb_v find v(xcore.blb11) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa11.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa11.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl12) at=$&sae_t
  meas tran blb_v find v(xcore.blb12) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa12.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa12.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl13) at=$&sae_t
  meas tran blb_v find v(xcore.blb13) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa13.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa13.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl14) at=$&sae_t
  meas tran blb_v find v(xcore.blb14) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa14.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa14.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran bl_v find v(xcore.bl15) at=$&sae_t
  meas tran blb_v find v(xcore.blb15) at=$&sae_t
  if abs(bl_v - blb_v) lt split
    let split = abs(bl_v - blb_v)
  end
  meas tran sl_v find v(xcore.xsa15.sl) at=$&sae_t
  meas tran sr_v find v(xcore.xsa15.sr) at=$&sae_t
  if abs(sl_v - sr_v) lt sense
    let sense = abs(sl_v - sr_v)
  end
  meas tran rbl_v find v(xcore.rbl) at=$&sae_t
  meas tran rblb_v find v(xcore.rblb) at=$&sae_t
  if rblb_v - rbl_v lt replica
    let replica = rblb_v - rbl_v
  end
  meas tran rsl_v find v(xcore.xsar.sl) at=$&sae_t
  meas tran rsr_v find v(xcore.xsar.sr) at=$&sae_t
  if rsr_v - rsl_v lt replica_sense
    let replica_sense = rsr_v - rsl_v
  end
  let read = read + 1
end
let split_mv = split * 1000
let sense_split_mv = sense * 1000
let replica_split_mv = replica * 1000
let replica_sense_mv = replica_sense * 1000
echo code = $&code
echo cal_cycles = $&cal_cycles
echo split_mv = $&split_mv
echo sense_split_mv = $&sense_split_mv
echo replica_split_mv = $&replica_split_mv
echo replica_sense_mv = $&replica_sense_mv
echo wordline_hold_ps = $&wordline_hold_ps
echo wordline_fall_ps = $&wordline_fall_ps
.endc
.end
