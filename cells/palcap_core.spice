* palcap_core
.subckt palcap_core CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 CODE0 CODE1 CODE2 CODE3 CAL OK VDD VSS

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
xdelay start CODE0 CODE1 CODE2 CODE3 dly VDD VSS palcap_delay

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
.ends palcap_core
