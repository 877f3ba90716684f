PALCAP model reference, whole macro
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
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/palcap_model_reference_stim.vvp"] delay=300p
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
save v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) i(vvdd) v(xcore.sae) v(xcore.pre_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(xcore.rbl) v(xcore.rblb) v(xcore.bl0) v(xcore.blb0) v(done_a)
* stop once the stimulus has played its last access
stop when v(done_a) > 0.5
* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer
tran 100p 470n 0 500p
let vh = v(vref)[0] / 2
let errors = 0
let access = 0
let reads_timed = 0
let wordline_hold_ps = -1
let precharge_gap_ps = -1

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

* the logic locks code p + 1 after p + 3 falling edges from release
if locked lt 0.5
  let errors = errors + 256
else
if cal_cycles ne code + 2
  let errors = errors + 256
end
let last = start + 1

* wordlines: exactly the addressed one rises in the high phase of every access
* The tables hold the addressed row of each cycle, 16 for none, and 17 where only row 0 may rise.
* compose reads a value list with negative numbers as subtractions, so the codes stay positive.
compose wl_before values 1 0
compose wl_pattern values 1 0
let cycle = 0
while cycle le last
  if cycle lt 2
    let want = wl_before[cycle]
  else
    if cycle lt start
      let want = 17
    else
      let want = wl_pattern[cycle - start]
    end
  end
  let t = 30e-9 + cycle * 20e-9
  let t_end = t + 10e-9
  let row = 0
  foreach line xcore.wl0 xcore.wl1 xcore.wl2 xcore.wl3 xcore.wl4 xcore.wl5 xcore.wl6 xcore.wl7 xcore.wl8 xcore.wl9 xcore.wl10 xcore.wl11 xcore.wl12 xcore.wl13 xcore.wl14 xcore.wl15
    meas tran wl_level max v($line) from=$&t to=$&t_end
    if row eq want
      if wl_level lt vh
        let errors = errors + 1
      end
    else
      if wl_level gt vh
        if want ne 17 or row ne 0
          let errors = errors + 1
        end
      end
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* sense enable: it fires in every read of the pattern, and never in a write or an idle cycle
compose sae_pattern values 1 1
let cycle = 0
while cycle lt 2
  let t = 30e-9 + (start + cycle) * 20e-9
  let t_end = t + 10e-9
  meas tran sae_level max v(xcore.sae) from=$&t to=$&t_end
  if (sae_level gt vh) ne sae_pattern[cycle]
    let errors = errors + 1
  end
  let cycle = cycle + 1
end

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
let pre_t = 0
meas tran pre_t when v(xcore.pre_n)=$&v_high fall=1 td=$&t
if pre_t le t or pre_t ge t_next
  let margin_errors = margin_errors + 1
end
if pre_t - wl_low_t lt precharge_gap
  let precharge_gap = pre_t - wl_low_t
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
let pre_t = 0
meas tran pre_t when v(xcore.pre_n)=$&v_high fall=1 td=$&t
if pre_t le t or pre_t ge t_next
  let margin_errors = margin_errors + 1
end
if pre_t - wl_low_t lt precharge_gap
  let precharge_gap = pre_t - wl_low_t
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

let errors = errors + margin_errors
* reads: value at the end of the cycle, and time of every bit's flip
compose read_offset values 0 1
compose q_expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let read = 0
while read lt 2
  let t = 30e-9 + (start + read_offset[read]) * 20e-9
  let t_clk = t - 2e-9
  let t_end = t + 18e-9
  meas tran clk_t when v(clk)=$&vh rise=1 td=$&t_clk
  let flipped = 0
  let bit = 0
  foreach output q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    let want = q_expect[16 * read + bit]
    meas tran q_level find v($output) at=$&t_end
    if (q_level gt vh) ne want
      let errors = errors + 1
    end
    let q_t = 1
    meas tran q_t when v($output)=$&vh cross=1 td=$&t
    if q_t - clk_t lt 10e-9
      let flipped = flipped + 1
      if q_t - clk_t gt access
        let access = q_t - clk_t
      end
    end
    let bit = bit + 1
  end
  if flipped eq 16
    let reads_timed = reads_timed + 1
  end
  let read = read + 1
end

end

let access_ns = access * 1e9

* waveforms of the run for the datasheet
set wr_singlescale
set wr_vecnames
wrdata model_reference_wave.txt v(clk) v(xcore.wl0) v(xcore.wl1) v(xcore.sae) v(xcore.rbl) v(xcore.rblb) v(xcore.bl0) v(xcore.blb0) v(q0)
echo code = $&code
echo cal_cycles = $&cal_cycles
echo wordline_hold_ps = $&wordline_hold_ps
echo wordline_fall_ps = $&wordline_fall_ps
echo precharge_gap_ps = $&precharge_gap_ps
echo reads_planned = 2
echo reads_timed = $&reads_timed
echo access_ns = $&access_ns
echo errors = $&errors
.endc
.end
