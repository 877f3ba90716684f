* palcap_ctrl
.subckt palcap_ctrl CLK EN WE CAL DLY PRE_N WLEN SAE ISO WEN_I START VDD VSS

* Every PMOS that is off with the clock stopped low and has VDD across it is drawn at
* 0.18 um or longer, because a 0.15 um pfet leaks about 15 times more than one at 0.18
* and a thousand times more than one at 0.25 at ff and 85 C. Drivers whose gates switch
* in every cycle or every read are 0.18 at about their old drive, which costs less gate
* than a widened 0.25. The rest are 0.25.

* clock buffer
xmnc1 clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpc1 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmnc2 clk_d clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc2 clk_d clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.18 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ switches every cycle, so 0.18 for the 2.5 at 0.25

* access and direction
xmnw1 we_n WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpw1 we_n WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles in the low phase, so no wider
xmne1 en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe1 en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpacc0 acc_s0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpacc1 acc_n CAL acc_s0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnacc0 acc_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnacc1 acc_n CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnacc acc acc_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpacc acc acc_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles in the low phase

* read term, CAL or (EN and not WE)
* One term starts the delay line, gates SAE and ends the read wordline, so a
* write or an idle cycle fires no SAE and Q holds until the next read.
xmnrd0 rd_n CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrd1 rd_n EN rd_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnrd2 rd_m we_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmprd0 rd_s0 CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmprd1 rd_n EN rd_s0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmprd2 rd_n we_n rd_s0 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnrd rd rd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprd rd rd_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write term, not CAL and EN and WE
xmpwr0 wr_s0 CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpwr1 wr_s1 en_n wr_s0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpwr2 wr we_n wr_s1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnwr0 wr CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnwr1 wr en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnwr2 wr we_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay line start, CLK and the read term
xmnst0 start_n CLK st_m VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two 1.0 falls like a 0.5 inverter
xmnst1 st_m rd VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpst0 start_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpst1 start_n rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmnst START start_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpst START start_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ switches every read, so 0.18 for the 3.0 at 0.25

* wordline enable
* waits for PRE_N to be high, so a wordline never meets an active precharge
xmnwl0 wlen_n clk_d wl_s0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnwl1 wl_s0 PRE_N wl_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnwl2 wl_s1 acc VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpwl0 wlen_n clk_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpwl1 wlen_n PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpwl2 wlen_n acc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles in the low phase
* three-stage driver for 16 row gates, about 60 fF
* The two extra stages keep the wordline later than code 0 of the delay line.
xmndr1 wlen_a wlen_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdr1 wlen_a wlen_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ wordline timing, 0.18 for the 1.5 at 0.25

* read end
* A read's wordline ends from sae_n, the first stage of SAE's own path, through a copy of
* sae_a and the stop gate into wlen_b, so the far-end wordline falls just after SAE's rise
* and follows SAE across corners. SAE keeps the stop on after sae_n rises at the clock's
* fall, so only wlen_a's fall releases it and wlen_b cannot glitch low between the two.
xmnsk stop_k sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsk stop_k sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switches every read
xmnst2 stop_n wlen_a stop_s VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnst3 stop_s stop_k VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 holds the wordline about 30 ps behind SAE at sf
xmnst4 stop_s SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xmpst2 stop_n wlen_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpst3 stop_m stop_k VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpst4 stop_n SAE stop_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmndr2 wlen_b wlen_a wlen_s VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 3.0 in series for the 1.5 before
xmndr3 wlen_s stop_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpdr2 wlen_b wlen_a VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in hold
xmpdr3 wlen_b stop_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in hold with wlen_b high, so nothing across it
xmnwl WLEN wlen_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a sharp fall turns the row gates' pull-ups on at once
xmpwl WLEN wlen_b VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ wordline timing, switches every cycle, so 0.18 for the 6 at 0.25

* precharge release
* PRE_N falls only once a delayed copy of WLEN has fallen, which covers the
* wordline driver's own fall time
xmnd1 wl_d1 WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1 wl_d1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
* long channels stretch the chain, so precharge waits for the wordline to be well off
xmnd2 wl_d2 wl_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2 wl_d2 wl_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd3 wl_d3 wl_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd3 wl_d3 wl_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd4 wl_d4 wl_d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd4 wl_d4 wl_d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd5 wl_d5 wl_d4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd5 wl_d5 wl_d4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmnpr0 pre_x clk_b pr_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnpr1 pr_s0 wl_d5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmppr0 pre_x clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wordline timing, PRE_N gates WLEN
xmppr1 pre_x wl_d5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnbuf1 pre_y pre_x VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the wider pull-up below
xmpbuf1 pre_y pre_x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ on in hold
* drives 17 precharge blocks, about 75 fF
xmnbuf2 PRE_N pre_y VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbuf2 PRE_N pre_y VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ wordline timing, switches every cycle, so 0.18 for the 6 at 0.25

* sense enable
* gated by the clock as well, so SAE falls with CLK whatever the code
xmnsa0 sae_n DLY sa_s0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnsa1 sa_s0 rd sa_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnsa2 sa_s1 clk_d VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpsa0 sae_n DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpsa1 sae_n rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpsa2 sae_n clk_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
* tapered driver for 17 amplifiers, about 140 fF
* The amplifiers' pass devices stay on until SAE is near VDD while their tails already conduct,
* so a slow edge lets the latch decide on the bitlines' common mode; the final stage gives a
* rise of about 60 ps at tt.
xmnsd1 sae_a sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsd1 sae_a sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ SAE timing, 0.18 and narrower, so SAE's load split with ISO keeps the old edge
xmnsd2 sae_b sae_a VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ drives the wider pull-up below
xmpsd2 sae_b sae_a VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ on in hold; raises sae_b only at the clock's fall, so half the 5 before
xmnsa SAE sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 for the 6 before, since the pass devices left SAE's load
xmpsa SAE sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ SAE timing, 0.18 for the 12 at 0.25 that its load now needs

* pass-gate line, NAND of sae_b and the read term
* ISO follows SAE in a read, from the same stage, and is high in writes and idle cycles, so
* the amplifiers' sense nodes keep their precharge level while the write drivers swing the bitlines.
xmniso0 ISO sae_b iso_s VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ISO falls only at or after the clock's fall, so a narrow stack
xmniso1 iso_s rd VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpiso0 ISO sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ closes 34 pass devices with SAE's rise
xmpiso1 ISO rd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles in the low phase

* write enable
xmnwen0 wen_n WLEN wen_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnwen1 wen_s0 wr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpwen0 wen_n WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in hold
xmpwen1 wen_n wr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives 32 write-driver gates, about 40 fF
xmnwen WEN_I wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpwen WEN_I wen_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ switches every write, so 0.18 for the 5 at 0.25

* wire estimates
* each control line crosses 68 um of metal1 above the periphery
cwpre PRE_N VSS 7f
cwwl WLEN VSS 7f
cwsae SAE VSS 7f
cwiso ISO VSS 7f
cwwen WEN_I VSS 7f
.ends palcap_ctrl
