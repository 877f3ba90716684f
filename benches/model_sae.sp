PALCAP model deck, clock to sense enable and output
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

* clock, one cycle for each code
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n 16)
xdrv_clk clk_src clk vdrv 0 palcap_buf
* the input latches load the clock as in the core
xlatch0 vss clk latch0 vdd vss palcap_latch
xlatch1 vss clk latch1 vdd vss palcap_latch
xlatch2 vss clk latch2 vdd vss palcap_latch
xlatch3 vss clk latch3 vdd vss palcap_latch
xlatch4 vss clk latch4 vdd vss palcap_latch
xlatch5 vss clk latch5 vdd vss palcap_latch
xlatch6 vss clk latch6 vdd vss palcap_latch
xlatch7 vss clk latch7 vdd vss palcap_latch
xlatch8 vss clk latch8 vdd vss palcap_latch
xlatch9 vss clk latch9 vdd vss palcap_latch
xlatch10 vss clk latch10 vdd vss palcap_latch
xlatch11 vss clk latch11 vdd vss palcap_latch
xlatch12 vss clk latch12 vdd vss palcap_latch
xlatch13 vss clk latch13 vdd vss palcap_latch
xlatch14 vss clk latch14 vdd vss palcap_latch
xlatch15 vss clk latch15 vdd vss palcap_latch
xlatch16 vss clk latch16 vdd vss palcap_latch
xlatch17 vss clk latch17 vdd vss palcap_latch
xlatch18 vss clk latch18 vdd vss palcap_latch
xlatch19 vss clk latch19 vdd vss palcap_latch
xlatch20 vss clk latch20 vdd vss palcap_latch
xlatch21 vss clk latch21 vdd vss palcap_latch
vss vss 0 0

* code steps by one each cycle, in the middle of the low phase
vc0 c0s 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
xc0buf c0s code0 vdrv 0 palcap_buf
vc1 c1s 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
xc1buf c1s code1 vdrv 0 palcap_buf
vc2 c2s 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
xc2buf c2s code2 vdrv 0 palcap_buf
vc3 c3s 0 pulse(0 {vdd} 160n 100p 100p 159.9n 320n)
xc3buf c3s code3 vdrv 0 palcap_buf

* forced read, as in calibration
vhigh high 0 {vdd}
xdrv_en high en vdrv 0 palcap_buf
xdrv_we vss we vdrv 0 palcap_buf
xdrv_cal high cal vdrv 0 palcap_buf
xctrl clk en we cal dly pre_n wlen sae iso wen_i start vdd vss palcap_ctrl
xdelay start code0 code1 code2 code3 dly vdd vss palcap_delay

* precharge blocks on the 17 columns' wire load
xpre0 pbl0 pblb0 pre_n vdd palcap_precharge
xpre1 pbl1 pblb1 pre_n vdd palcap_precharge
xpre2 pbl2 pblb2 pre_n vdd palcap_precharge
xpre3 pbl3 pblb3 pre_n vdd palcap_precharge
xpre4 pbl4 pblb4 pre_n vdd palcap_precharge
xpre5 pbl5 pblb5 pre_n vdd palcap_precharge
xpre6 pbl6 pblb6 pre_n vdd palcap_precharge
xpre7 pbl7 pblb7 pre_n vdd palcap_precharge
xpre8 pbl8 pblb8 pre_n vdd palcap_precharge
xpre9 pbl9 pblb9 pre_n vdd palcap_precharge
xpre10 pbl10 pblb10 pre_n vdd palcap_precharge
xpre11 pbl11 pblb11 pre_n vdd palcap_precharge
xpre12 pbl12 pblb12 pre_n vdd palcap_precharge
xpre13 pbl13 pblb13 pre_n vdd palcap_precharge
xpre14 pbl14 pblb14 pre_n vdd palcap_precharge
xpre15 pbl15 pblb15 pre_n vdd palcap_precharge
xpre16 pbl16 pblb16 pre_n vdd palcap_precharge
cpbl0 pbl0 0 20f
cpblb0 pblb0 0 20f
cpbl1 pbl1 0 20f
cpblb1 pblb1 0 20f
cpbl2 pbl2 0 20f
cpblb2 pblb2 0 20f
cpbl3 pbl3 0 20f
cpblb3 pblb3 0 20f
cpbl4 pbl4 0 20f
cpblb4 pblb4 0 20f
cpbl5 pbl5 0 20f
cpblb5 pblb5 0 20f
cpbl6 pbl6 0 20f
cpblb6 pblb6 0 20f
cpbl7 pbl7 0 20f
cpblb7 pblb7 0 20f
cpbl8 pbl8 0 20f
cpblb8 pblb8 0 20f
cpbl9 pbl9 0 20f
cpblb9 pblb9 0 20f
cpbl10 pbl10 0 20f
cpblb10 pblb10 0 20f
cpbl11 pbl11 0 20f
cpblb11 pblb11 0 20f
cpbl12 pbl12 0 20f
cpblb12 pblb12 0 20f
cpbl13 pbl13 0 20f
cpblb13 pblb13 0 20f
cpbl14 pbl14 0 20f
cpblb14 pblb14 0 20f
cpbl15 pbl15 0 20f
cpblb15 pblb15 0 20f
cpbl16 pbl16 0 20f
cpblb16 pblb16 0 20f
* wordline enable into the decoder's 16 row gates, and write enable into 16 drivers
cwlen wlen 0 60f
cwen wen_i 0 40f

* amplifiers on bitlines 50 mV under VDD, the split turned over in every cycle
* 10 kohm sources settle each bitline within 0.2 ns, before the earliest SAE.
* The step ceiling of 20 ps keeps each delay within a few ps; 100 ps moved them by up to 30 ps.
vcm cm 0 {vdd-0.05}
vsplit cm blsrc pulse(-0.1 0.1 20n 100p 100p 19.9n 40n)
esplit blbsrc cm cm blsrc 1
rbl0 blsrc bl0 10k
rblb0 blbsrc blb0 10k
cbl0 bl0 0 20f
cblb0 blb0 0 20f
xsa0 bl0 blb0 sae iso pre_n q0 vdd vss palcap_sense
cq0 q0 0 20f
rbl1 blsrc bl1 10k
rblb1 blbsrc blb1 10k
cbl1 bl1 0 20f
cblb1 blb1 0 20f
xsa1 bl1 blb1 sae iso pre_n q1 vdd vss palcap_sense
cq1 q1 0 20f
rbl2 blsrc bl2 10k
rblb2 blbsrc blb2 10k
cbl2 bl2 0 20f
cblb2 blb2 0 20f
xsa2 bl2 blb2 sae iso pre_n q2 vdd vss palcap_sense
cq2 q2 0 20f
rbl3 blsrc bl3 10k
rblb3 blbsrc blb3 10k
cbl3 bl3 0 20f
cblb3 blb3 0 20f
xsa3 bl3 blb3 sae iso pre_n q3 vdd vss palcap_sense
cq3 q3 0 20f
rbl4 blsrc bl4 10k
rblb4 blbsrc blb4 10k
cbl4 bl4 0 20f
cblb4 blb4 0 20f
xsa4 bl4 blb4 sae iso pre_n q4 vdd vss palcap_sense
cq4 q4 0 20f
rbl5 blsrc bl5 10k
rblb5 blbsrc blb5 10k
cbl5 bl5 0 20f
cblb5 blb5 0 20f
xsa5 bl5 blb5 sae iso pre_n q5 vdd vss palcap_sense
cq5 q5 0 20f
rbl6 blsrc bl6 10k
rblb6 blbsrc blb6 10k
cbl6 bl6 0 20f
cblb6 blb6 0 20f
xsa6 bl6 blb6 sae iso pre_n q6 vdd vss palcap_sense
cq6 q6 0 20f
rbl7 blsrc bl7 10k
rblb7 blbsrc blb7 10k
cbl7 bl7 0 20f
cblb7 blb7 0 20f
xsa7 bl7 blb7 sae iso pre_n q7 vdd vss palcap_sense
cq7 q7 0 20f
rbl8 blsrc bl8 10k
rblb8 blbsrc blb8 10k
cbl8 bl8 0 20f
cblb8 blb8 0 20f
xsa8 bl8 blb8 sae iso pre_n q8 vdd vss palcap_sense
cq8 q8 0 20f
rbl9 blsrc bl9 10k
rblb9 blbsrc blb9 10k
cbl9 bl9 0 20f
cblb9 blb9 0 20f
xsa9 bl9 blb9 sae iso pre_n q9 vdd vss palcap_sense
cq9 q9 0 20f
rbl10 blsrc bl10 10k
rblb10 blbsrc blb10 10k
cbl10 bl10 0 20f
cblb10 blb10 0 20f
xsa10 bl10 blb10 sae iso pre_n q10 vdd vss palcap_sense
cq10 q10 0 20f
rbl11 blsrc bl11 10k
rblb11 blbsrc blb11 10k
cbl11 bl11 0 20f
cblb11 blb11 0 20f
xsa11 bl11 blb11 sae iso pre_n q11 vdd vss palcap_sense
cq11 q11 0 20f
rbl12 blsrc bl12 10k
rblb12 blbsrc blb12 10k
cbl12 bl12 0 20f
cblb12 blb12 0 20f
xsa12 bl12 blb12 sae iso pre_n q12 vdd vss palcap_sense
cq12 q12 0 20f
rbl13 blsrc bl13 10k
rblb13 blbsrc blb13 10k
cbl13 bl13 0 20f
cblb13 blb13 0 20f
xsa13 bl13 blb13 sae iso pre_n q13 vdd vss palcap_sense
cq13 q13 0 20f
rbl14 blsrc bl14 10k
rblb14 blbsrc blb14 10k
cbl14 bl14 0 20f
cblb14 blb14 0 20f
xsa14 bl14 blb14 sae iso pre_n q14 vdd vss palcap_sense
cq14 q14 0 20f
rbl15 blsrc bl15 10k
rblb15 blbsrc blb15 10k
cbl15 bl15 0 20f
cblb15 blb15 0 20f
xsa15 bl15 blb15 sae iso pre_n q15 vdd vss palcap_sense
cq15 q15 0 20f
* the replica amplifier sees a split well past its skew
vrbl rblsrc 0 {vdd-0.05-0.2}
vrblb rblbsrc 0 {vdd-0.05}
rrbl rblsrc rbl 10k
rrblb rblbsrc rblb 10k
crbl rbl 0 20f
crblb rblb 0 20f
xsar rbl rblb sae iso pre_n ok vdd vss palcap_sense_replica
cok ok 0 10f

.options klu

.control
save v(vdd) v(clk) v(dly) v(sae) v(q0)
tran 5p 325n 0 20p
let vh = v(vdd)[0] / 2

* time each cycle's edges
let cycle = 0
while cycle lt 16
  let index = cycle + 1
  * A failed meas keeps its old value, so each time is cleared first and checked after.
  let clk_t = 0
  let dly_t = 0
  let sae_t = 0
  let q0_t = 0
  meas tran clk_t when v(clk)=$&vh rise=$&index
  meas tran dly_t when v(dly)=$&vh rise=1 td=$&clk_t
  meas tran sae_t when v(sae)=$&vh rise=1 td=$&clk_t
  meas tran q0_t when v(q0)=$&vh cross=1 td=$&sae_t
  let clk_dly_ps = (dly_t - clk_t) * 1e12
  let dly_sae_ps = (sae_t - dly_t) * 1e12
  let sae_q_ps = (q0_t - sae_t) * 1e12
  * only edges inside this cycle's high phase count, since SAE falls with CLK
  let late = clk_t + 10e-9
  if clk_t gt 0 and dly_t gt clk_t and sae_t gt dly_t and sae_t lt late
    echo clk_dly_ps_$&cycle = $&clk_dly_ps
    echo dly_sae_ps_$&cycle = $&dly_sae_ps
  end
  * Q starts in either state, so the first cycle may not flip it
  if cycle gt 0 and q0_t gt sae_t and q0_t lt late
    echo sae_q_ps_$&cycle = $&sae_q_ps
  end
  let cycle = cycle + 1
end
.endc
.end
