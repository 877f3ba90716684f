PALCAP model deck, wordline and replica column
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vss vss 0 0

* one clock edge, once the operating point has set the precharge
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n 1)
xdrv_clk clk_src clk vdrv 0 palcap_buf

* forced read of word 0, as in calibration
vhigh high 0 {vdd}
xdrv_we vss we vdrv 0 palcap_buf
xdrv_a0 vss a0 vdrv 0 palcap_buf
xdrv_a1 vss a1 vdrv 0 palcap_buf
xdrv_a2 vss a2 vdrv 0 palcap_buf
xdrv_a3 vss a3 vdrv 0 palcap_buf
xdrv_d0 vss d0 vdrv 0 palcap_buf
xdrv_d1 vss d1 vdrv 0 palcap_buf
xdrv_d2 vss d2 vdrv 0 palcap_buf
xdrv_d3 vss d3 vdrv 0 palcap_buf
xdrv_d4 vss d4 vdrv 0 palcap_buf
xdrv_d5 vss d5 vdrv 0 palcap_buf
xdrv_d6 vss d6 vdrv 0 palcap_buf
xdrv_d7 vss d7 vdrv 0 palcap_buf
xdrv_d8 vss d8 vdrv 0 palcap_buf
xdrv_d9 vss d9 vdrv 0 palcap_buf
xdrv_d10 vss d10 vdrv 0 palcap_buf
xdrv_d11 vss d11 vdrv 0 palcap_buf
xdrv_d12 vss d12 vdrv 0 palcap_buf
xdrv_d13 vss d13 vdrv 0 palcap_buf
xdrv_d14 vss d14 vdrv 0 palcap_buf
xdrv_d15 vss d15 vdrv 0 palcap_buf
xdrv_en high en vdrv 0 palcap_buf
xdrv_cal high cal vdrv 0 palcap_buf
* SAE never fires, so the sense nodes follow the bitlines for the whole cycle
vdly dly 0 0

* the core without its delay line
.include ../cells/palcap_array.spice
.include ../cells/palcap_replica.spice

* input latches
xla0 A0 CLK a0_l VDD VSS palcap_latch
xla1 A1 CLK a1_l VDD VSS palcap_latch
xla2 A2 CLK a2_l VDD VSS palcap_latch
xla3 A3 CLK a3_l VDD VSS palcap_latch
xld0 D0 CLK d0_l VDD VSS palcap_latch
xld1 D1 CLK d1_l VDD VSS palcap_latch
xld2 D2 CLK d2_l VDD VSS palcap_latch
xld3 D3 CLK d3_l VDD VSS palcap_latch
xld4 D4 CLK d4_l VDD VSS palcap_latch
xld5 D5 CLK d5_l VDD VSS palcap_latch
xld6 D6 CLK d6_l VDD VSS palcap_latch
xld7 D7 CLK d7_l VDD VSS palcap_latch
xld8 D8 CLK d8_l VDD VSS palcap_latch
xld9 D9 CLK d9_l VDD VSS palcap_latch
xld10 D10 CLK d10_l VDD VSS palcap_latch
xld11 D11 CLK d11_l VDD VSS palcap_latch
xld12 D12 CLK d12_l VDD VSS palcap_latch
xld13 D13 CLK d13_l VDD VSS palcap_latch
xld14 D14 CLK d14_l VDD VSS palcap_latch
xld15 D15 CLK d15_l VDD VSS palcap_latch
xlwe WE CLK we_l VDD VSS palcap_latch
xlen EN CLK en_l VDD VSS palcap_latch

* control and sense timing
xctrl CLK en_l we_l CAL dly pre_n wlen sae iso wen_i start VDD VSS palcap_ctrl

* row decoder
xdec a0_l a1_l a2_l a3_l wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS palcap_decoder

* array and replica column
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS palcap_array
xreplica rbl rblb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS palcap_replica

* precharge and equalise
xpre0 bl0 blb0 pre_n VDD palcap_precharge
xpre1 bl1 blb1 pre_n VDD palcap_precharge
xpre2 bl2 blb2 pre_n VDD palcap_precharge
xpre3 bl3 blb3 pre_n VDD palcap_precharge
xpre4 bl4 blb4 pre_n VDD palcap_precharge
xpre5 bl5 blb5 pre_n VDD palcap_precharge
xpre6 bl6 blb6 pre_n VDD palcap_precharge
xpre7 bl7 blb7 pre_n VDD palcap_precharge
xpre8 bl8 blb8 pre_n VDD palcap_precharge
xpre9 bl9 blb9 pre_n VDD palcap_precharge
xpre10 bl10 blb10 pre_n VDD palcap_precharge
xpre11 bl11 blb11 pre_n VDD palcap_precharge
xpre12 bl12 blb12 pre_n VDD palcap_precharge
xpre13 bl13 blb13 pre_n VDD palcap_precharge
xpre14 bl14 blb14 pre_n VDD palcap_precharge
xpre15 bl15 blb15 pre_n VDD palcap_precharge
xprer rbl rblb pre_n VDD palcap_precharge

* write drivers
xwr0 bl0 blb0 d0_l wen_i VDD VSS palcap_write
xwr1 bl1 blb1 d1_l wen_i VDD VSS palcap_write
xwr2 bl2 blb2 d2_l wen_i VDD VSS palcap_write
xwr3 bl3 blb3 d3_l wen_i VDD VSS palcap_write
xwr4 bl4 blb4 d4_l wen_i VDD VSS palcap_write
xwr5 bl5 blb5 d5_l wen_i VDD VSS palcap_write
xwr6 bl6 blb6 d6_l wen_i VDD VSS palcap_write
xwr7 bl7 blb7 d7_l wen_i VDD VSS palcap_write
xwr8 bl8 blb8 d8_l wen_i VDD VSS palcap_write
xwr9 bl9 blb9 d9_l wen_i VDD VSS palcap_write
xwr10 bl10 blb10 d10_l wen_i VDD VSS palcap_write
xwr11 bl11 blb11 d11_l wen_i VDD VSS palcap_write
xwr12 bl12 blb12 d12_l wen_i VDD VSS palcap_write
xwr13 bl13 blb13 d13_l wen_i VDD VSS palcap_write
xwr14 bl14 blb14 d14_l wen_i VDD VSS palcap_write
xwr15 bl15 blb15 d15_l wen_i VDD VSS palcap_write

* sense amplifiers
xsa0 bl0 blb0 sae iso pre_n Q0 VDD VSS palcap_sense
xsa1 bl1 blb1 sae iso pre_n Q1 VDD VSS palcap_sense
xsa2 bl2 blb2 sae iso pre_n Q2 VDD VSS palcap_sense
xsa3 bl3 blb3 sae iso pre_n Q3 VDD VSS palcap_sense
xsa4 bl4 blb4 sae iso pre_n Q4 VDD VSS palcap_sense
xsa5 bl5 blb5 sae iso pre_n Q5 VDD VSS palcap_sense
xsa6 bl6 blb6 sae iso pre_n Q6 VDD VSS palcap_sense
xsa7 bl7 blb7 sae iso pre_n Q7 VDD VSS palcap_sense
xsa8 bl8 blb8 sae iso pre_n Q8 VDD VSS palcap_sense
xsa9 bl9 blb9 sae iso pre_n Q9 VDD VSS palcap_sense
xsa10 bl10 blb10 sae iso pre_n Q10 VDD VSS palcap_sense
xsa11 bl11 blb11 sae iso pre_n Q11 VDD VSS palcap_sense
xsa12 bl12 blb12 sae iso pre_n Q12 VDD VSS palcap_sense
xsa13 bl13 blb13 sae iso pre_n Q13 VDD VSS palcap_sense
xsa14 bl14 blb14 sae iso pre_n Q14 VDD VSS palcap_sense
xsa15 bl15 blb15 sae iso pre_n Q15 VDD VSS palcap_sense
xsar rbl rblb sae iso pre_n OK VDD VSS palcap_sense_replica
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

* stored checkerboard
* Every cell starts from a set state, because a symmetric cell can sit at VDD/2 and draw crowbar current.
.ic v(xarray.xr0_xc0_q)={vdd} v(xarray.xr0_xc0_qb)=0
.ic v(xarray.xr0_xc1_q)=0 v(xarray.xr0_xc1_qb)={vdd}
.ic v(xarray.xr0_xc2_q)={vdd} v(xarray.xr0_xc2_qb)=0
.ic v(xarray.xr0_xc3_q)=0 v(xarray.xr0_xc3_qb)={vdd}
.ic v(xarray.xr0_xc4_q)={vdd} v(xarray.xr0_xc4_qb)=0
.ic v(xarray.xr0_xc5_q)=0 v(xarray.xr0_xc5_qb)={vdd}
.ic v(xarray.xr0_xc6_q)={vdd} v(xarray.xr0_xc6_qb)=0
.ic v(xarray.xr0_xc7_q)=0 v(xarray.xr0_xc7_qb)={vdd}
.ic v(xarray.xr0_xc8_q)={vdd} v(xarray.xr0_xc8_qb)=0
.ic v(xarray.xr0_xc9_q)=0 v(xarray.xr0_xc9_qb)={vdd}
.ic v(xarray.xr0_xc10_q)={vdd} v(xarray.xr0_xc10_qb)=0
.ic v(xarray.xr0_xc11_q)=0 v(xarray.xr0_xc11_qb)={vdd}
.ic v(xarray.xr0_xc12_q)={vdd} v(xarray.xr0_xc12_qb)=0
.ic v(xarray.xr0_xc13_q)=0 v(xarray.xr0_xc13_qb)={vdd}
.ic v(xarray.xr0_xc14_q)={vdd} v(xarray.xr0_xc14_qb)=0
.ic v(xarray.xr0_xc15_q)=0 v(xarray.xr0_xc15_qb)={vdd}
.ic v(xarray.xr1_xc0_q)=0 v(xarray.xr1_xc0_qb)={vdd}
.ic v(xarray.xr1_xc1_q)={vdd} v(xarray.xr1_xc1_qb)=0
.ic v(xarray.xr1_xc2_q)=0 v(xarray.xr1_xc2_qb)={vdd}
.ic v(xarray.xr1_xc3_q)={vdd} v(xarray.xr1_xc3_qb)=0
.ic v(xarray.xr1_xc4_q)=0 v(xarray.xr1_xc4_qb)={vdd}
.ic v(xarray.xr1_xc5_q)={vdd} v(xarray.xr1_xc5_qb)=0
.ic v(xarray.xr1_xc6_q)=0 v(xarray.xr1_xc6_qb)={vdd}
.ic v(xarray.xr1_xc7_q)={vdd} v(xarray.xr1_xc7_qb)=0
.ic v(xarray.xr1_xc8_q)=0 v(xarray.xr1_xc8_qb)={vdd}
.ic v(xarray.xr1_xc9_q)={vdd} v(xarray.xr1_xc9_qb)=0
.ic v(xarray.xr1_xc10_q)=0 v(xarray.xr1_xc10_qb)={vdd}
.ic v(xarray.xr1_xc11_q)={vdd} v(xarray.xr1_xc11_qb)=0
.ic v(xarray.xr1_xc12_q)=0 v(xarray.xr1_xc12_qb)={vdd}
.ic v(xarray.xr1_xc13_q)={vdd} v(xarray.xr1_xc13_qb)=0
.ic v(xarray.xr1_xc14_q)=0 v(xarray.xr1_xc14_qb)={vdd}
.ic v(xarray.xr1_xc15_q)={vdd} v(xarray.xr1_xc15_qb)=0
.ic v(xarray.xr2_xc0_q)={vdd} v(xarray.xr2_xc0_qb)=0
.ic v(xarray.xr2_xc1_q)=0 v(xarray.xr2_xc1_qb)={vdd}
.ic v(xarray.xr2_xc2_q)={vdd} v(xarray.xr2_xc2_qb)=0
.ic v(xarray.xr2_xc3_q)=0 v(xarray.xr2_xc3_qb)={vdd}
.ic v(xarray.xr2_xc4_q)={vdd} v(xarray.xr2_xc4_qb)=0
.ic v(xarray.xr2_xc5_q)=0 v(xarray.xr2_xc5_qb)={vdd}
.ic v(xarray.xr2_xc6_q)={vdd} v(xarray.xr2_xc6_qb)=0
.ic v(xarray.xr2_xc7_q)=0 v(xarray.xr2_xc7_qb)={vdd}
.ic v(xarray.xr2_xc8_q)={vdd} v(xarray.xr2_xc8_qb)=0
.ic v(xarray.xr2_xc9_q)=0 v(xarray.xr2_xc9_qb)={vdd}
.ic v(xarray.xr2_xc10_q)={vdd} v(xarray.xr2_xc10_qb)=0
.ic v(xarray.xr2_xc11_q)=0 v(xarray.xr2_xc11_qb)={vdd}
.ic v(xarray.xr2_xc12_q)={vdd} v(xarray.xr2_xc12_qb)=0
.ic v(xarray.xr2_xc13_q)=0 v(xarray.xr2_xc13_qb)={vdd}
.ic v(xarray.xr2_xc14_q)={vdd} v(xarray.xr2_xc14_qb)=0
.ic v(xarray.xr2_xc15_q)=0 v(xarray.xr2_xc15_qb)={vdd}
.ic v(xarray.xr3_xc0_q)=0 v(xarray.xr3_xc0_qb)={vdd}
.ic v(xarray.xr3_xc1_q)={vdd} v(xarray.xr3_xc1_qb)=0
.ic v(xarray.xr3_xc2_q)=0 v(xarray.xr3_xc2_qb)={vdd}
.ic v(xarray.xr3_xc3_q)={vdd} v(xarray.xr3_xc3_qb)=0
.ic v(xarray.xr3_xc4_q)=0 v(xarray.xr3_xc4_qb)={vdd}
.ic v(xarray.xr3_xc5_q)={vdd} v(xarray.xr3_xc5_qb)=0
.ic v(xarray.xr3_xc6_q)=0 v(xarray.xr3_xc6_qb)={vdd}
.ic v(xarray.xr3_xc7_q)={vdd} v(xarray.xr3_xc7_qb)=0
.ic v(xarray.xr3_xc8_q)=0 v(xarray.xr3_xc8_qb)={vdd}
.ic v(xarray.xr3_xc9_q)={vdd} v(xarray.xr3_xc9_qb)=0
.ic v(xarray.xr3_xc10_q)=0 v(xarray.xr3_xc10_qb)={vdd}
.ic v(xarray.xr3_xc11_q)={vdd} v(xarray.xr3_xc11_qb)=0
.ic v(xarray.xr3_xc12_q)=0 v(xarray.xr3_xc12_qb)={vdd}
.ic v(xarray.xr3_xc13_q)={vdd} v(xarray.xr3_xc13_qb)=0
.ic v(xarray.xr3_xc14_q)=0 v(xarray.xr3_xc14_qb)={vdd}
.ic v(xarray.xr3_xc15_q)={vdd} v(xarray.xr3_xc15_qb)=0
.ic v(xarray.xr4_xc0_q)={vdd} v(xarray.xr4_xc0_qb)=0
.ic v(xarray.xr4_xc1_q)=0 v(xarray.xr4_xc1_qb)={vdd}
.ic v(xarray.xr4_xc2_q)={vdd} v(xarray.xr4_xc2_qb)=0
.ic v(xarray.xr4_xc3_q)=0 v(xarray.xr4_xc3_qb)={vdd}
.ic v(xarray.xr4_xc4_q)={vdd} v(xarray.xr4_xc4_qb)=0
.ic v(xarray.xr4_xc5_q)=0 v(xarray.xr4_xc5_qb)={vdd}
.ic v(xarray.xr4_xc6_q)={vdd} v(xarray.xr4_xc6_qb)=0
.ic v(xarray.xr4_xc7_q)=0 v(xarray.xr4_xc7_qb)={vdd}
.ic v(xarray.xr4_xc8_q)={vdd} v(xarray.xr4_xc8_qb)=0
.ic v(xarray.xr4_xc9_q)=0 v(xarray.xr4_xc9_qb)={vdd}
.ic v(xarray.xr4_xc10_q)={vdd} v(xarray.xr4_xc10_qb)=0
.ic v(xarray.xr4_xc11_q)=0 v(xarray.xr4_xc11_qb)={vdd}
.ic v(xarray.xr4_xc12_q)={vdd} v(xarray.xr4_xc12_qb)=0
.ic v(xarray.xr4_xc13_q)=0 v(xarray.xr4_xc13_qb)={vdd}
.ic v(xarray.xr4_xc14_q)={vdd} v(xarray.xr4_xc14_qb)=0
.ic v(xarray.xr4_xc15_q)=0 v(xarray.xr4_xc15_qb)={vdd}
.ic v(xarray.xr5_xc0_q)=0 v(xarray.xr5_xc0_qb)={vdd}
.ic v(xarray.xr5_xc1_q)={vdd} v(xarray.xr5_xc1_qb)=0
.ic v(xarray.xr5_xc2_q)=0 v(xarray.xr5_xc2_qb)={vdd}
.ic v(xarray.xr5_xc3_q)={vdd} v(xarray.xr5_xc3_qb)=0
.ic v(xarray.xr5_xc4_q)=0 v(xarray.xr5_xc4_qb)={vdd}
.ic v(xarray.xr5_xc5_q)={vdd} v(xarray.xr5_xc5_qb)=0
.ic v(xarray.xr5_xc6_q)=0 v(xarray.xr5_xc6_qb)={vdd}
.ic v(xarray.xr5_xc7_q)={vdd} v(xarray.xr5_xc7_qb)=0
.ic v(xarray.xr5_xc8_q)=0 v(xarray.xr5_xc8_qb)={vdd}
.ic v(xarray.xr5_xc9_q)={vdd} v(xarray.xr5_xc9_qb)=0
.ic v(xarray.xr5_xc10_q)=0 v(xarray.xr5_xc10_qb)={vdd}
.ic v(xarray.xr5_xc11_q)={vdd} v(xarray.xr5_xc11_qb)=0
.ic v(xarray.xr5_xc12_q)=0 v(xarray.xr5_xc12_qb)={vdd}
.ic v(xarray.xr5_xc13_q)={vdd} v(xarray.xr5_xc13_qb)=0
.ic v(xarray.xr5_xc14_q)=0 v(xarray.xr5_xc14_qb)={vdd}
.ic v(xarray.xr5_xc15_q)={vdd} v(xarray.xr5_xc15_qb)=0
.ic v(xarray.xr6_xc0_q)={vdd} v(xarray.xr6_xc0_qb)=0
.ic v(xarray.xr6_xc1_q)=0 v(xarray.xr6_xc1_qb)={vdd}
.ic v(xarray.xr6_xc2_q)={vdd} v(xarray.xr6_xc2_qb)=0
.ic v(xarray.xr6_xc3_q)=0 v(xarray.xr6_xc3_qb)={vdd}
.ic v(xarray.xr6_xc4_q)={vdd} v(xarray.xr6_xc4_qb)=0
.ic v(xarray.xr6_xc5_q)=0 v(xarray.xr6_xc5_qb)={vdd}
.ic v(xarray.xr6_xc6_q)={vdd} v(xarray.xr6_xc6_qb)=0
.ic v(xarray.xr6_xc7_q)=0 v(xarray.xr6_xc7_qb)={vdd}
.ic v(xarray.xr6_xc8_q)={vdd} v(xarray.xr6_xc8_qb)=0
.ic v(xarray.xr6_xc9_q)=0 v(xarray.xr6_xc9_qb)={vdd}
.ic v(xarray.xr6_xc10_q)={vdd} v(xarray.xr6_xc10_qb)=0
.ic v(xarray.xr6_xc11_q)=0 v(xarray.xr6_xc11_qb)={vdd}
.ic v(xarray.xr6_xc12_q)={vdd} v(xarray.xr6_xc12_qb)=0
.ic v(xarray.xr6_xc13_q)=0 v(xarray.xr6_xc13_qb)={vdd}
.ic v(xarray.xr6_xc14_q)={vdd} v(xarray.xr6_xc14_qb)=0
.ic v(xarray.xr6_xc15_q)=0 v(xarray.xr6_xc15_qb)={vdd}
.ic v(xarray.xr7_xc0_q)=0 v(xarray.xr7_xc0_qb)={vdd}
.ic v(xarray.xr7_xc1_q)={vdd} v(xarray.xr7_xc1_qb)=0
.ic v(xarray.xr7_xc2_q)=0 v(xarray.xr7_xc2_qb)={vdd}
.ic v(xarray.xr7_xc3_q)={vdd} v(xarray.xr7_xc3_qb)=0
.ic v(xarray.xr7_xc4_q)=0 v(xarray.xr7_xc4_qb)={vdd}
.ic v(xarray.xr7_xc5_q)={vdd} v(xarray.xr7_xc5_qb)=0
.ic v(xarray.xr7_xc6_q)=0 v(xarray.xr7_xc6_qb)={vdd}
.ic v(xarray.xr7_xc7_q)={vdd} v(xarray.xr7_xc7_qb)=0
.ic v(xarray.xr7_xc8_q)=0 v(xarray.xr7_xc8_qb)={vdd}
.ic v(xarray.xr7_xc9_q)={vdd} v(xarray.xr7_xc9_qb)=0
.ic v(xarray.xr7_xc10_q)=0 v(xarray.xr7_xc10_qb)={vdd}
.ic v(xarray.xr7_xc11_q)={vdd} v(xarray.xr7_xc11_qb)=0
.ic v(xarray.xr7_xc12_q)=0 v(xarray.xr7_xc12_qb)={vdd}
.ic v(xarray.xr7_xc13_q)={vdd} v(xarray.xr7_xc13_qb)=0
.ic v(xarray.xr7_xc14_q)=0 v(xarray.xr7_xc14_qb)={vdd}
.ic v(xarray.xr7_xc15_q)={vdd} v(xarray.xr7_xc15_qb)=0
.ic v(xarray.xr8_xc0_q)={vdd} v(xarray.xr8_xc0_qb)=0
.ic v(xarray.xr8_xc1_q)=0 v(xarray.xr8_xc1_qb)={vdd}
.ic v(xarray.xr8_xc2_q)={vdd} v(xarray.xr8_xc2_qb)=0
.ic v(xarray.xr8_xc3_q)=0 v(xarray.xr8_xc3_qb)={vdd}
.ic v(xarray.xr8_xc4_q)={vdd} v(xarray.xr8_xc4_qb)=0
.ic v(xarray.xr8_xc5_q)=0 v(xarray.xr8_xc5_qb)={vdd}
.ic v(xarray.xr8_xc6_q)={vdd} v(xarray.xr8_xc6_qb)=0
.ic v(xarray.xr8_xc7_q)=0 v(xarray.xr8_xc7_qb)={vdd}
.ic v(xarray.xr8_xc8_q)={vdd} v(xarray.xr8_xc8_qb)=0
.ic v(xarray.xr8_xc9_q)=0 v(xarray.xr8_xc9_qb)={vdd}
.ic v(xarray.xr8_xc10_q)={vdd} v(xarray.xr8_xc10_qb)=0
.ic v(xarray.xr8_xc11_q)=0 v(xarray.xr8_xc11_qb)={vdd}
.ic v(xarray.xr8_xc12_q)={vdd} v(xarray.xr8_xc12_qb)=0
.ic v(xarray.xr8_xc13_q)=0 v(xarray.xr8_xc13_qb)={vdd}
.ic v(xarray.xr8_xc14_q)={vdd} v(xarray.xr8_xc14_qb)=0
.ic v(xarray.xr8_xc15_q)=0 v(xarray.xr8_xc15_qb)={vdd}
.ic v(xarray.xr9_xc0_q)=0 v(xarray.xr9_xc0_qb)={vdd}
.ic v(xarray.xr9_xc1_q)={vdd} v(xarray.xr9_xc1_qb)=0
.ic v(xarray.xr9_xc2_q)=0 v(xarray.xr9_xc2_qb)={vdd}
.ic v(xarray.xr9_xc3_q)={vdd} v(xarray.xr9_xc3_qb)=0
.ic v(xarray.xr9_xc4_q)=0 v(xarray.xr9_xc4_qb)={vdd}
.ic v(xarray.xr9_xc5_q)={vdd} v(xarray.xr9_xc5_qb)=0
.ic v(xarray.xr9_xc6_q)=0 v(xarray.xr9_xc6_qb)={vdd}
.ic v(xarray.xr9_xc7_q)={vdd} v(xarray.xr9_xc7_qb)=0
.ic v(xarray.xr9_xc8_q)=0 v(xarray.xr9_xc8_qb)={vdd}
.ic v(xarray.xr9_xc9_q)={vdd} v(xarray.xr9_xc9_qb)=0
.ic v(xarray.xr9_xc10_q)=0 v(xarray.xr9_xc10_qb)={vdd}
.ic v(xarray.xr9_xc11_q)={vdd} v(xarray.xr9_xc11_qb)=0
.ic v(xarray.xr9_xc12_q)=0 v(xarray.xr9_xc12_qb)={vdd}
.ic v(xarray.xr9_xc13_q)={vdd} v(xarray.xr9_xc13_qb)=0
.ic v(xarray.xr9_xc14_q)=0 v(xarray.xr9_xc14_qb)={vdd}
.ic v(xarray.xr9_xc15_q)={vdd} v(xarray.xr9_xc15_qb)=0
.ic v(xarray.xr10_xc0_q)={vdd} v(xarray.xr10_xc0_qb)=0
.ic v(xarray.xr10_xc1_q)=0 v(xarray.xr10_xc1_qb)={vdd}
.ic v(xarray.xr10_xc2_q)={vdd} v(xarray.xr10_xc2_qb)=0
.ic v(xarray.xr10_xc3_q)=0 v(xarray.xr10_xc3_qb)={vdd}
.ic v(xarray.xr10_xc4_q)={vdd} v(xarray.xr10_xc4_qb)=0
.ic v(xarray.xr10_xc5_q)=0 v(xarray.xr10_xc5_qb)={vdd}
.ic v(xarray.xr10_xc6_q)={vdd} v(xarray.xr10_xc6_qb)=0
.ic v(xarray.xr10_xc7_q)=0 v(xarray.xr10_xc7_qb)={vdd}
.ic v(xarray.xr10_xc8_q)={vdd} v(xarray.xr10_xc8_qb)=0
.ic v(xarray.xr10_xc9_q)=0 v(xarray.xr10_xc9_qb)={vdd}
.ic v(xarray.xr10_xc10_q)={vdd} v(xarray.xr10_xc10_qb)=0
.ic v(xarray.xr10_xc11_q)=0 v(xarray.xr10_xc11_qb)={vdd}
.ic v(xarray.xr10_xc12_q)={vdd} v(xarray.xr10_xc12_qb)=0
.ic v(xarray.xr10_xc13_q)=0 v(xarray.xr10_xc13_qb)={vdd}
.ic v(xarray.xr10_xc14_q)={vdd} v(xarray.xr10_xc14_qb)=0
.ic v(xarray.xr10_xc15_q)=0 v(xarray.xr10_xc15_qb)={vdd}
.ic v(xarray.xr11_xc0_q)=0 v(xarray.xr11_xc0_qb)={vdd}
.ic v(xarray.xr11_xc1_q)={vdd} v(xarray.xr11_xc1_qb)=0
.ic v(xarray.xr11_xc2_q)=0 v(xarray.xr11_xc2_qb)={vdd}
.ic v(xarray.xr11_xc3_q)={vdd} v(xarray.xr11_xc3_qb)=0
.ic v(xarray.xr11_xc4_q)=0 v(xarray.xr11_xc4_qb)={vdd}
.ic v(xarray.xr11_xc5_q)={vdd} v(xarray.xr11_xc5_qb)=0
.ic v(xarray.xr11_xc6_q)=0 v(xarray.xr11_xc6_qb)={vdd}
.ic v(xarray.xr11_xc7_q)={vdd} v(xarray.xr11_xc7_qb)=0
.ic v(xarray.xr11_xc8_q)=0 v(xarray.xr11_xc8_qb)={vdd}
.ic v(xarray.xr11_xc9_q)={vdd} v(xarray.xr11_xc9_qb)=0
.ic v(xarray.xr11_xc10_q)=0 v(xarray.xr11_xc10_qb)={vdd}
.ic v(xarray.xr11_xc11_q)={vdd} v(xarray.xr11_xc11_qb)=0
.ic v(xarray.xr11_xc12_q)=0 v(xarray.xr11_xc12_qb)={vdd}
.ic v(xarray.xr11_xc13_q)={vdd} v(xarray.xr11_xc13_qb)=0
.ic v(xarray.xr11_xc14_q)=0 v(xarray.xr11_xc14_qb)={vdd}
.ic v(xarray.xr11_xc15_q)={vdd} v(xarray.xr11_xc15_qb)=0
.ic v(xarray.xr12_xc0_q)={vdd} v(xarray.xr12_xc0_qb)=0
.ic v(xarray.xr12_xc1_q)=0 v(xarray.xr12_xc1_qb)={vdd}
.ic v(xarray.xr12_xc2_q)={vdd} v(xarray.xr12_xc2_qb)=0
.ic v(xarray.xr12_xc3_q)=0 v(xarray.xr12_xc3_qb)={vdd}
.ic v(xarray.xr12_xc4_q)={vdd} v(xarray.xr12_xc4_qb)=0
.ic v(xarray.xr12_xc5_q)=0 v(xarray.xr12_xc5_qb)={vdd}
.ic v(xarray.xr12_xc6_q)={vdd} v(xarray.xr12_xc6_qb)=0
.ic v(xarray.xr12_xc7_q)=0 v(xarray.xr12_xc7_qb)={vdd}
.ic v(xarray.xr12_xc8_q)={vdd} v(xarray.xr12_xc8_qb)=0
.ic v(xarray.xr12_xc9_q)=0 v(xarray.xr12_xc9_qb)={vdd}
.ic v(xarray.xr12_xc10_q)={vdd} v(xarray.xr12_xc10_qb)=0
.ic v(xarray.xr12_xc11_q)=0 v(xarray.xr12_xc11_qb)={vdd}
.ic v(xarray.xr12_xc12_q)={vdd} v(xarray.xr12_xc12_qb)=0
.ic v(xarray.xr12_xc13_q)=0 v(xarray.xr12_xc13_qb)={vdd}
.ic v(xarray.xr12_xc14_q)={vdd} v(xarray.xr12_xc14_qb)=0
.ic v(xarray.xr12_xc15_q)=0 v(xarray.xr12_xc15_qb)={vdd}
.ic v(xarray.xr13_xc0_q)=0 v(xarray.xr13_xc0_qb)={vdd}
.ic v(xarray.xr13_xc1_q)={vdd} v(xarray.xr13_xc1_qb)=0
.ic v(xarray.xr13_xc2_q)=0 v(xarray.xr13_xc2_qb)={vdd}
.ic v(xarray.xr13_xc3_q)={vdd} v(xarray.xr13_xc3_qb)=0
.ic v(xarray.xr13_xc4_q)=0 v(xarray.xr13_xc4_qb)={vdd}
.ic v(xarray.xr13_xc5_q)={vdd} v(xarray.xr13_xc5_qb)=0
.ic v(xarray.xr13_xc6_q)=0 v(xarray.xr13_xc6_qb)={vdd}
.ic v(xarray.xr13_xc7_q)={vdd} v(xarray.xr13_xc7_qb)=0
.ic v(xarray.xr13_xc8_q)=0 v(xarray.xr13_xc8_qb)={vdd}
.ic v(xarray.xr13_xc9_q)={vdd} v(xarray.xr13_xc9_qb)=0
.ic v(xarray.xr13_xc10_q)=0 v(xarray.xr13_xc10_qb)={vdd}
.ic v(xarray.xr13_xc11_q)={vdd} v(xarray.xr13_xc11_qb)=0
.ic v(xarray.xr13_xc12_q)=0 v(xarray.xr13_xc12_qb)={vdd}
.ic v(xarray.xr13_xc13_q)={vdd} v(xarray.xr13_xc13_qb)=0
.ic v(xarray.xr13_xc14_q)=0 v(xarray.xr13_xc14_qb)={vdd}
.ic v(xarray.xr13_xc15_q)={vdd} v(xarray.xr13_xc15_qb)=0
.ic v(xarray.xr14_xc0_q)={vdd} v(xarray.xr14_xc0_qb)=0
.ic v(xarray.xr14_xc1_q)=0 v(xarray.xr14_xc1_qb)={vdd}
.ic v(xarray.xr14_xc2_q)={vdd} v(xarray.xr14_xc2_qb)=0
.ic v(xarray.xr14_xc3_q)=0 v(xarray.xr14_xc3_qb)={vdd}
.ic v(xarray.xr14_xc4_q)={vdd} v(xarray.xr14_xc4_qb)=0
.ic v(xarray.xr14_xc5_q)=0 v(xarray.xr14_xc5_qb)={vdd}
.ic v(xarray.xr14_xc6_q)={vdd} v(xarray.xr14_xc6_qb)=0
.ic v(xarray.xr14_xc7_q)=0 v(xarray.xr14_xc7_qb)={vdd}
.ic v(xarray.xr14_xc8_q)={vdd} v(xarray.xr14_xc8_qb)=0
.ic v(xarray.xr14_xc9_q)=0 v(xarray.xr14_xc9_qb)={vdd}
.ic v(xarray.xr14_xc10_q)={vdd} v(xarray.xr14_xc10_qb)=0
.ic v(xarray.xr14_xc11_q)=0 v(xarray.xr14_xc11_qb)={vdd}
.ic v(xarray.xr14_xc12_q)={vdd} v(xarray.xr14_xc12_qb)=0
.ic v(xarray.xr14_xc13_q)=0 v(xarray.xr14_xc13_qb)={vdd}
.ic v(xarray.xr14_xc14_q)={vdd} v(xarray.xr14_xc14_qb)=0
.ic v(xarray.xr14_xc15_q)=0 v(xarray.xr14_xc15_qb)={vdd}
.ic v(xarray.xr15_xc0_q)=0 v(xarray.xr15_xc0_qb)={vdd}
.ic v(xarray.xr15_xc1_q)={vdd} v(xarray.xr15_xc1_qb)=0
.ic v(xarray.xr15_xc2_q)=0 v(xarray.xr15_xc2_qb)={vdd}
.ic v(xarray.xr15_xc3_q)={vdd} v(xarray.xr15_xc3_qb)=0
.ic v(xarray.xr15_xc4_q)=0 v(xarray.xr15_xc4_qb)={vdd}
.ic v(xarray.xr15_xc5_q)={vdd} v(xarray.xr15_xc5_qb)=0
.ic v(xarray.xr15_xc6_q)=0 v(xarray.xr15_xc6_qb)={vdd}
.ic v(xarray.xr15_xc7_q)={vdd} v(xarray.xr15_xc7_qb)=0
.ic v(xarray.xr15_xc8_q)=0 v(xarray.xr15_xc8_qb)={vdd}
.ic v(xarray.xr15_xc9_q)={vdd} v(xarray.xr15_xc9_qb)=0
.ic v(xarray.xr15_xc10_q)=0 v(xarray.xr15_xc10_qb)={vdd}
.ic v(xarray.xr15_xc11_q)={vdd} v(xarray.xr15_xc11_qb)=0
.ic v(xarray.xr15_xc12_q)=0 v(xarray.xr15_xc12_qb)={vdd}
.ic v(xarray.xr15_xc13_q)={vdd} v(xarray.xr15_xc13_qb)=0
.ic v(xarray.xr15_xc14_q)=0 v(xarray.xr15_xc14_qb)={vdd}
.ic v(xarray.xr15_xc15_q)={vdd} v(xarray.xr15_xc15_qb)=0

.options klu

.control
save v(vdd) v(clk) v(wl0) v(rbl) v(rblb) v(xsar.sl) v(xsar.sr)
* The step ceiling of 20 ps puts several points on the split's ramp; 100 ps moved the slope by 7%.
* The window is 6 ns, because a 3 ns window ended before the replica's sense nodes reached 400 mV at ss.
tran 5p 11n 0 20p
let vh = v(vdd)[0] / 2

let clk_t = 0
let wl_t = 0
meas tran clk_t when v(clk)=$&vh rise=1
meas tran wl_t when v(wl0)=$&vh rise=1 td=$&clk_t
let wordline_ps = (wl_t - clk_t) * 1e12
if clk_t gt 0 and wl_t gt clk_t
  echo wordline_ps = $&wordline_ps
end

* time each split level on the replica's bitlines and on its sense nodes
let bitline_split = v(rblb) - v(rbl)
let sense_split = v(xsar.sr) - v(xsar.sl)
foreach level 50 100 150 200 250 300 350 400
  let volts = $level / 1000
  let bitline_t = 0
  let sense_t = 0
  meas tran bitline_t when bitline_split=$&volts rise=1 td=$&clk_t
  meas tran sense_t when sense_split=$&volts rise=1 td=$&clk_t
  let bitline_ps = (bitline_t - clk_t) * 1e12
  let sense_ps = (sense_t - clk_t) * 1e12
  if bitline_t gt clk_t and sense_t gt clk_t
    echo bitline_ps_$level = $&bitline_ps
    echo sense_ps_$level = $&sense_ps
  end
end
.endc
.end
