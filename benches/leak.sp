PALCAP hold leakage bench
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

* clock stopped low, every input low
vstill still 0 0
xdrv_clk still clk vdrv 0 palcap_buf
xdrv_en still en vdrv 0 palcap_buf
xdrv_we still we vdrv 0 palcap_buf
xdrv_cal still cal vdrv 0 palcap_buf
xdrv_a0 still a0 vdrv 0 palcap_buf
xdrv_a1 still a1 vdrv 0 palcap_buf
xdrv_a2 still a2 vdrv 0 palcap_buf
xdrv_a3 still a3 vdrv 0 palcap_buf
xdrv_d0 still d0 vdrv 0 palcap_buf
xdrv_d1 still d1 vdrv 0 palcap_buf
xdrv_d2 still d2 vdrv 0 palcap_buf
xdrv_d3 still d3 vdrv 0 palcap_buf
xdrv_d4 still d4 vdrv 0 palcap_buf
xdrv_d5 still d5 vdrv 0 palcap_buf
xdrv_d6 still d6 vdrv 0 palcap_buf
xdrv_d7 still d7 vdrv 0 palcap_buf
xdrv_d8 still d8 vdrv 0 palcap_buf
xdrv_d9 still d9 vdrv 0 palcap_buf
xdrv_d10 still d10 vdrv 0 palcap_buf
xdrv_d11 still d11 vdrv 0 palcap_buf
xdrv_d12 still d12 vdrv 0 palcap_buf
xdrv_d13 still d13 vdrv 0 palcap_buf
xdrv_d14 still d14 vdrv 0 palcap_buf
xdrv_d15 still d15 vdrv 0 palcap_buf
xdrv_code0 still code0 vdrv 0 palcap_buf
xdrv_code1 still code1 vdrv 0 palcap_buf
xdrv_code2 still code2 vdrv 0 palcap_buf
xdrv_code3 still code3 vdrv 0 palcap_buf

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

* stored checkerboard
* Every cell starts from a set state, because a symmetric cell ramped from 0 V can sit at VDD/2 and
* draw crowbar current that no real cell would. The nodes carry the extracted array's flat names.
.ic v(xcore.xarray.xr0_xc0_q)={vdd} v(xcore.xarray.xr0_xc0_qb)=0
.ic v(xcore.xarray.xr0_xc1_q)=0 v(xcore.xarray.xr0_xc1_qb)={vdd}
.ic v(xcore.xarray.xr0_xc2_q)={vdd} v(xcore.xarray.xr0_xc2_qb)=0
.ic v(xcore.xarray.xr0_xc3_q)=0 v(xcore.xarray.xr0_xc3_qb)={vdd}
.ic v(xcore.xarray.xr0_xc4_q)={vdd} v(xcore.xarray.xr0_xc4_qb)=0
.ic v(xcore.xarray.xr0_xc5_q)=0 v(xcore.xarray.xr0_xc5_qb)={vdd}
.ic v(xcore.xarray.xr0_xc6_q)={vdd} v(xcore.xarray.xr0_xc6_qb)=0
.ic v(xcore.xarray.xr0_xc7_q)=0 v(xcore.xarray.xr0_xc7_qb)={vdd}
.ic v(xcore.xarray.xr0_xc8_q)={vdd} v(xcore.xarray.xr0_xc8_qb)=0
.ic v(xcore.xarray.xr0_xc9_q)=0 v(xcore.xarray.xr0_xc9_qb)={vdd}
.ic v(xcore.xarray.xr0_xc10_q)={vdd} v(xcore.xarray.xr0_xc10_qb)=0
.ic v(xcore.xarray.xr0_xc11_q)=0 v(xcore.xarray.xr0_xc11_qb)={vdd}
.ic v(xcore.xarray.xr0_xc12_q)={vdd} v(xcore.xarray.xr0_xc12_qb)=0
.ic v(xcore.xarray.xr0_xc13_q)=0 v(xcore.xarray.xr0_xc13_qb)={vdd}
.ic v(xcore.xarray.xr0_xc14_q)={vdd} v(xcore.xarray.xr0_xc14_qb)=0
.ic v(xcore.xarray.xr0_xc15_q)=0 v(xcore.xarray.xr0_xc15_qb)={vdd}
.ic v(xcore.xarray.xr1_xc0_q)=0 v(xcore.xarray.xr1_xc0_qb)={vdd}
.ic v(xcore.xarray.xr1_xc1_q)={vdd} v(xcore.xarray.xr1_xc1_qb)=0
.ic v(xcore.xarray.xr1_xc2_q)=0 v(xcore.xarray.xr1_xc2_qb)={vdd}
.ic v(xcore.xarray.xr1_xc3_q)={vdd} v(xcore.xarray.xr1_xc3_qb)=0
.ic v(xcore.xarray.xr1_xc4_q)=0 v(xcore.xarray.xr1_xc4_qb)={vdd}
.ic v(xcore.xarray.xr1_xc5_q)={vdd} v(xcore.xarray.xr1_xc5_qb)=0
.ic v(xcore.xarray.xr1_xc6_q)=0 v(xcore.xarray.xr1_xc6_qb)={vdd}
.ic v(xcore.xarray.xr1_xc7_q)={vdd} v(xcore.xarray.xr1_xc7_qb)=0
.ic v(xcore.xarray.xr1_xc8_q)=0 v(xcore.xarray.xr1_xc8_qb)={vdd}
.ic v(xcore.xarray.xr1_xc9_q)={vdd} v(xcore.xarray.xr1_xc9_qb)=0
.ic v(xcore.xarray.xr1_xc10_q)=0 v(xcore.xarray.xr1_xc10_qb)={vdd}
.ic v(xcore.xarray.xr1_xc11_q)={vdd} v(xcore.xarray.xr1_xc11_qb)=0
.ic v(xcore.xarray.xr1_xc12_q)=0 v(xcore.xarray.xr1_xc12_qb)={vdd}
.ic v(xcore.xarray.xr1_xc13_q)={vdd} v(xcore.xarray.xr1_xc13_qb)=0
.ic v(xcore.xarray.xr1_xc14_q)=0 v(xcore.xarray.xr1_xc14_qb)={vdd}
.ic v(xcore.xarray.xr1_xc15_q)={vdd} v(xcore.xarray.xr1_xc15_qb)=0
.ic v(xcore.xarray.xr2_xc0_q)={vdd} v(xcore.xarray.xr2_xc0_qb)=0
.ic v(xcore.xarray.xr2_xc1_q)=0 v(xcore.xarray.xr2_xc1_qb)={vdd}
.ic v(xcore.xarray.xr2_xc2_q)={vdd} v(xcore.xarray.xr2_xc2_qb)=0
.ic v(xcore.xarray.xr2_xc3_q)=0 v(xcore.xarray.xr2_xc3_qb)={vdd}
.ic v(xcore.xarray.xr2_xc4_q)={vdd} v(xcore.xarray.xr2_xc4_qb)=0
.ic v(xcore.xarray.xr2_xc5_q)=0 v(xcore.xarray.xr2_xc5_qb)={vdd}
.ic v(xcore.xarray.xr2_xc6_q)={vdd} v(xcore.xarray.xr2_xc6_qb)=0
.ic v(xcore.xarray.xr2_xc7_q)=0 v(xcore.xarray.xr2_xc7_qb)={vdd}
.ic v(xcore.xarray.xr2_xc8_q)={vdd} v(xcore.xarray.xr2_xc8_qb)=0
.ic v(xcore.xarray.xr2_xc9_q)=0 v(xcore.xarray.xr2_xc9_qb)={vdd}
.ic v(xcore.xarray.xr2_xc10_q)={vdd} v(xcore.xarray.xr2_xc10_qb)=0
.ic v(xcore.xarray.xr2_xc11_q)=0 v(xcore.xarray.xr2_xc11_qb)={vdd}
.ic v(xcore.xarray.xr2_xc12_q)={vdd} v(xcore.xarray.xr2_xc12_qb)=0
.ic v(xcore.xarray.xr2_xc13_q)=0 v(xcore.xarray.xr2_xc13_qb)={vdd}
.ic v(xcore.xarray.xr2_xc14_q)={vdd} v(xcore.xarray.xr2_xc14_qb)=0
.ic v(xcore.xarray.xr2_xc15_q)=0 v(xcore.xarray.xr2_xc15_qb)={vdd}
.ic v(xcore.xarray.xr3_xc0_q)=0 v(xcore.xarray.xr3_xc0_qb)={vdd}
.ic v(xcore.xarray.xr3_xc1_q)={vdd} v(xcore.xarray.xr3_xc1_qb)=0
.ic v(xcore.xarray.xr3_xc2_q)=0 v(xcore.xarray.xr3_xc2_qb)={vdd}
.ic v(xcore.xarray.xr3_xc3_q)={vdd} v(xcore.xarray.xr3_xc3_qb)=0
.ic v(xcore.xarray.xr3_xc4_q)=0 v(xcore.xarray.xr3_xc4_qb)={vdd}
.ic v(xcore.xarray.xr3_xc5_q)={vdd} v(xcore.xarray.xr3_xc5_qb)=0
.ic v(xcore.xarray.xr3_xc6_q)=0 v(xcore.xarray.xr3_xc6_qb)={vdd}
.ic v(xcore.xarray.xr3_xc7_q)={vdd} v(xcore.xarray.xr3_xc7_qb)=0
.ic v(xcore.xarray.xr3_xc8_q)=0 v(xcore.xarray.xr3_xc8_qb)={vdd}
.ic v(xcore.xarray.xr3_xc9_q)={vdd} v(xcore.xarray.xr3_xc9_qb)=0
.ic v(xcore.xarray.xr3_xc10_q)=0 v(xcore.xarray.xr3_xc10_qb)={vdd}
.ic v(xcore.xarray.xr3_xc11_q)={vdd} v(xcore.xarray.xr3_xc11_qb)=0
.ic v(xcore.xarray.xr3_xc12_q)=0 v(xcore.xarray.xr3_xc12_qb)={vdd}
.ic v(xcore.xarray.xr3_xc13_q)={vdd} v(xcore.xarray.xr3_xc13_qb)=0
.ic v(xcore.xarray.xr3_xc14_q)=0 v(xcore.xarray.xr3_xc14_qb)={vdd}
.ic v(xcore.xarray.xr3_xc15_q)={vdd} v(xcore.xarray.xr3_xc15_qb)=0
.ic v(xcore.xarray.xr4_xc0_q)={vdd} v(xcore.xarray.xr4_xc0_qb)=0
.ic v(xcore.xarray.xr4_xc1_q)=0 v(xcore.xarray.xr4_xc1_qb)={vdd}
.ic v(xcore.xarray.xr4_xc2_q)={vdd} v(xcore.xarray.xr4_xc2_qb)=0
.ic v(xcore.xarray.xr4_xc3_q)=0 v(xcore.xarray.xr4_xc3_qb)={vdd}
.ic v(xcore.xarray.xr4_xc4_q)={vdd} v(xcore.xarray.xr4_xc4_qb)=0
.ic v(xcore.xarray.xr4_xc5_q)=0 v(xcore.xarray.xr4_xc5_qb)={vdd}
.ic v(xcore.xarray.xr4_xc6_q)={vdd} v(xcore.xarray.xr4_xc6_qb)=0
.ic v(xcore.xarray.xr4_xc7_q)=0 v(xcore.xarray.xr4_xc7_qb)={vdd}
.ic v(xcore.xarray.xr4_xc8_q)={vdd} v(xcore.xarray.xr4_xc8_qb)=0
.ic v(xcore.xarray.xr4_xc9_q)=0 v(xcore.xarray.xr4_xc9_qb)={vdd}
.ic v(xcore.xarray.xr4_xc10_q)={vdd} v(xcore.xarray.xr4_xc10_qb)=0
.ic v(xcore.xarray.xr4_xc11_q)=0 v(xcore.xarray.xr4_xc11_qb)={vdd}
.ic v(xcore.xarray.xr4_xc12_q)={vdd} v(xcore.xarray.xr4_xc12_qb)=0
.ic v(xcore.xarray.xr4_xc13_q)=0 v(xcore.xarray.xr4_xc13_qb)={vdd}
.ic v(xcore.xarray.xr4_xc14_q)={vdd} v(xcore.xarray.xr4_xc14_qb)=0
.ic v(xcore.xarray.xr4_xc15_q)=0 v(xcore.xarray.xr4_xc15_qb)={vdd}
.ic v(xcore.xarray.xr5_xc0_q)=0 v(xcore.xarray.xr5_xc0_qb)={vdd}
.ic v(xcore.xarray.xr5_xc1_q)={vdd} v(xcore.xarray.xr5_xc1_qb)=0
.ic v(xcore.xarray.xr5_xc2_q)=0 v(xcore.xarray.xr5_xc2_qb)={vdd}
.ic v(xcore.xarray.xr5_xc3_q)={vdd} v(xcore.xarray.xr5_xc3_qb)=0
.ic v(xcore.xarray.xr5_xc4_q)=0 v(xcore.xarray.xr5_xc4_qb)={vdd}
.ic v(xcore.xarray.xr5_xc5_q)={vdd} v(xcore.xarray.xr5_xc5_qb)=0
.ic v(xcore.xarray.xr5_xc6_q)=0 v(xcore.xarray.xr5_xc6_qb)={vdd}
.ic v(xcore.xarray.xr5_xc7_q)={vdd} v(xcore.xarray.xr5_xc7_qb)=0
.ic v(xcore.xarray.xr5_xc8_q)=0 v(xcore.xarray.xr5_xc8_qb)={vdd}
.ic v(xcore.xarray.xr5_xc9_q)={vdd} v(xcore.xarray.xr5_xc9_qb)=0
.ic v(xcore.xarray.xr5_xc10_q)=0 v(xcore.xarray.xr5_xc10_qb)={vdd}
.ic v(xcore.xarray.xr5_xc11_q)={vdd} v(xcore.xarray.xr5_xc11_qb)=0
.ic v(xcore.xarray.xr5_xc12_q)=0 v(xcore.xarray.xr5_xc12_qb)={vdd}
.ic v(xcore.xarray.xr5_xc13_q)={vdd} v(xcore.xarray.xr5_xc13_qb)=0
.ic v(xcore.xarray.xr5_xc14_q)=0 v(xcore.xarray.xr5_xc14_qb)={vdd}
.ic v(xcore.xarray.xr5_xc15_q)={vdd} v(xcore.xarray.xr5_xc15_qb)=0
.ic v(xcore.xarray.xr6_xc0_q)={vdd} v(xcore.xarray.xr6_xc0_qb)=0
.ic v(xcore.xarray.xr6_xc1_q)=0 v(xcore.xarray.xr6_xc1_qb)={vdd}
.ic v(xcore.xarray.xr6_xc2_q)={vdd} v(xcore.xarray.xr6_xc2_qb)=0
.ic v(xcore.xarray.xr6_xc3_q)=0 v(xcore.xarray.xr6_xc3_qb)={vdd}
.ic v(xcore.xarray.xr6_xc4_q)={vdd} v(xcore.xarray.xr6_xc4_qb)=0
.ic v(xcore.xarray.xr6_xc5_q)=0 v(xcore.xarray.xr6_xc5_qb)={vdd}
.ic v(xcore.xarray.xr6_xc6_q)={vdd} v(xcore.xarray.xr6_xc6_qb)=0
.ic v(xcore.xarray.xr6_xc7_q)=0 v(xcore.xarray.xr6_xc7_qb)={vdd}
.ic v(xcore.xarray.xr6_xc8_q)={vdd} v(xcore.xarray.xr6_xc8_qb)=0
.ic v(xcore.xarray.xr6_xc9_q)=0 v(xcore.xarray.xr6_xc9_qb)={vdd}
.ic v(xcore.xarray.xr6_xc10_q)={vdd} v(xcore.xarray.xr6_xc10_qb)=0
.ic v(xcore.xarray.xr6_xc11_q)=0 v(xcore.xarray.xr6_xc11_qb)={vdd}
.ic v(xcore.xarray.xr6_xc12_q)={vdd} v(xcore.xarray.xr6_xc12_qb)=0
.ic v(xcore.xarray.xr6_xc13_q)=0 v(xcore.xarray.xr6_xc13_qb)={vdd}
.ic v(xcore.xarray.xr6_xc14_q)={vdd} v(xcore.xarray.xr6_xc14_qb)=0
.ic v(xcore.xarray.xr6_xc15_q)=0 v(xcore.xarray.xr6_xc15_qb)={vdd}
.ic v(xcore.xarray.xr7_xc0_q)=0 v(xcore.xarray.xr7_xc0_qb)={vdd}
.ic v(xcore.xarray.xr7_xc1_q)={vdd} v(xcore.xarray.xr7_xc1_qb)=0
.ic v(xcore.xarray.xr7_xc2_q)=0 v(xcore.xarray.xr7_xc2_qb)={vdd}
.ic v(xcore.xarray.xr7_xc3_q)={vdd} v(xcore.xarray.xr7_xc3_qb)=0
.ic v(xcore.xarray.xr7_xc4_q)=0 v(xcore.xarray.xr7_xc4_qb)={vdd}
.ic v(xcore.xarray.xr7_xc5_q)={vdd} v(xcore.xarray.xr7_xc5_qb)=0
.ic v(xcore.xarray.xr7_xc6_q)=0 v(xcore.xarray.xr7_xc6_qb)={vdd}
.ic v(xcore.xarray.xr7_xc7_q)={vdd} v(xcore.xarray.xr7_xc7_qb)=0
.ic v(xcore.xarray.xr7_xc8_q)=0 v(xcore.xarray.xr7_xc8_qb)={vdd}
.ic v(xcore.xarray.xr7_xc9_q)={vdd} v(xcore.xarray.xr7_xc9_qb)=0
.ic v(xcore.xarray.xr7_xc10_q)=0 v(xcore.xarray.xr7_xc10_qb)={vdd}
.ic v(xcore.xarray.xr7_xc11_q)={vdd} v(xcore.xarray.xr7_xc11_qb)=0
.ic v(xcore.xarray.xr7_xc12_q)=0 v(xcore.xarray.xr7_xc12_qb)={vdd}
.ic v(xcore.xarray.xr7_xc13_q)={vdd} v(xcore.xarray.xr7_xc13_qb)=0
.ic v(xcore.xarray.xr7_xc14_q)=0 v(xcore.xarray.xr7_xc14_qb)={vdd}
.ic v(xcore.xarray.xr7_xc15_q)={vdd} v(xcore.xarray.xr7_xc15_qb)=0
.ic v(xcore.xarray.xr8_xc0_q)={vdd} v(xcore.xarray.xr8_xc0_qb)=0
.ic v(xcore.xarray.xr8_xc1_q)=0 v(xcore.xarray.xr8_xc1_qb)={vdd}
.ic v(xcore.xarray.xr8_xc2_q)={vdd} v(xcore.xarray.xr8_xc2_qb)=0
.ic v(xcore.xarray.xr8_xc3_q)=0 v(xcore.xarray.xr8_xc3_qb)={vdd}
.ic v(xcore.xarray.xr8_xc4_q)={vdd} v(xcore.xarray.xr8_xc4_qb)=0
.ic v(xcore.xarray.xr8_xc5_q)=0 v(xcore.xarray.xr8_xc5_qb)={vdd}
.ic v(xcore.xarray.xr8_xc6_q)={vdd} v(xcore.xarray.xr8_xc6_qb)=0
.ic v(xcore.xarray.xr8_xc7_q)=0 v(xcore.xarray.xr8_xc7_qb)={vdd}
.ic v(xcore.xarray.xr8_xc8_q)={vdd} v(xcore.xarray.xr8_xc8_qb)=0
.ic v(xcore.xarray.xr8_xc9_q)=0 v(xcore.xarray.xr8_xc9_qb)={vdd}
.ic v(xcore.xarray.xr8_xc10_q)={vdd} v(xcore.xarray.xr8_xc10_qb)=0
.ic v(xcore.xarray.xr8_xc11_q)=0 v(xcore.xarray.xr8_xc11_qb)={vdd}
.ic v(xcore.xarray.xr8_xc12_q)={vdd} v(xcore.xarray.xr8_xc12_qb)=0
.ic v(xcore.xarray.xr8_xc13_q)=0 v(xcore.xarray.xr8_xc13_qb)={vdd}
.ic v(xcore.xarray.xr8_xc14_q)={vdd} v(xcore.xarray.xr8_xc14_qb)=0
.ic v(xcore.xarray.xr8_xc15_q)=0 v(xcore.xarray.xr8_xc15_qb)={vdd}
.ic v(xcore.xarray.xr9_xc0_q)=0 v(xcore.xarray.xr9_xc0_qb)={vdd}
.ic v(xcore.xarray.xr9_xc1_q)={vdd} v(xcore.xarray.xr9_xc1_qb)=0
.ic v(xcore.xarray.xr9_xc2_q)=0 v(xcore.xarray.xr9_xc2_qb)={vdd}
.ic v(xcore.xarray.xr9_xc3_q)={vdd} v(xcore.xarray.xr9_xc3_qb)=0
.ic v(xcore.xarray.xr9_xc4_q)=0 v(xcore.xarray.xr9_xc4_qb)={vdd}
.ic v(xcore.xarray.xr9_xc5_q)={vdd} v(xcore.xarray.xr9_xc5_qb)=0
.ic v(xcore.xarray.xr9_xc6_q)=0 v(xcore.xarray.xr9_xc6_qb)={vdd}
.ic v(xcore.xarray.xr9_xc7_q)={vdd} v(xcore.xarray.xr9_xc7_qb)=0
.ic v(xcore.xarray.xr9_xc8_q)=0 v(xcore.xarray.xr9_xc8_qb)={vdd}
.ic v(xcore.xarray.xr9_xc9_q)={vdd} v(xcore.xarray.xr9_xc9_qb)=0
.ic v(xcore.xarray.xr9_xc10_q)=0 v(xcore.xarray.xr9_xc10_qb)={vdd}
.ic v(xcore.xarray.xr9_xc11_q)={vdd} v(xcore.xarray.xr9_xc11_qb)=0
.ic v(xcore.xarray.xr9_xc12_q)=0 v(xcore.xarray.xr9_xc12_qb)={vdd}
.ic v(xcore.xarray.xr9_xc13_q)={vdd} v(xcore.xarray.xr9_xc13_qb)=0
.ic v(xcore.xarray.xr9_xc14_q)=0 v(xcore.xarray.xr9_xc14_qb)={vdd}
.ic v(xcore.xarray.xr9_xc15_q)={vdd} v(xcore.xarray.xr9_xc15_qb)=0
.ic v(xcore.xarray.xr10_xc0_q)={vdd} v(xcore.xarray.xr10_xc0_qb)=0
.ic v(xcore.xarray.xr10_xc1_q)=0 v(xcore.xarray.xr10_xc1_qb)={vdd}
.ic v(xcore.xarray.xr10_xc2_q)={vdd} v(xcore.xarray.xr10_xc2_qb)=0
.ic v(xcore.xarray.xr10_xc3_q)=0 v(xcore.xarray.xr10_xc3_qb)={vdd}
.ic v(xcore.xarray.xr10_xc4_q)={vdd} v(xcore.xarray.xr10_xc4_qb)=0
.ic v(xcore.xarray.xr10_xc5_q)=0 v(xcore.xarray.xr10_xc5_qb)={vdd}
.ic v(xcore.xarray.xr10_xc6_q)={vdd} v(xcore.xarray.xr10_xc6_qb)=0
.ic v(xcore.xarray.xr10_xc7_q)=0 v(xcore.xarray.xr10_xc7_qb)={vdd}
.ic v(xcore.xarray.xr10_xc8_q)={vdd} v(xcore.xarray.xr10_xc8_qb)=0
.ic v(xcore.xarray.xr10_xc9_q)=0 v(xcore.xarray.xr10_xc9_qb)={vdd}
.ic v(xcore.xarray.xr10_xc10_q)={vdd} v(xcore.xarray.xr10_xc10_qb)=0
.ic v(xcore.xarray.xr10_xc11_q)=0 v(xcore.xarray.xr10_xc11_qb)={vdd}
.ic v(xcore.xarray.xr10_xc12_q)={vdd} v(xcore.xarray.xr10_xc12_qb)=0
.ic v(xcore.xarray.xr10_xc13_q)=0 v(xcore.xarray.xr10_xc13_qb)={vdd}
.ic v(xcore.xarray.xr10_xc14_q)={vdd} v(xcore.xarray.xr10_xc14_qb)=0
.ic v(xcore.xarray.xr10_xc15_q)=0 v(xcore.xarray.xr10_xc15_qb)={vdd}
.ic v(xcore.xarray.xr11_xc0_q)=0 v(xcore.xarray.xr11_xc0_qb)={vdd}
.ic v(xcore.xarray.xr11_xc1_q)={vdd} v(xcore.xarray.xr11_xc1_qb)=0
.ic v(xcore.xarray.xr11_xc2_q)=0 v(xcore.xarray.xr11_xc2_qb)={vdd}
.ic v(xcore.xarray.xr11_xc3_q)={vdd} v(xcore.xarray.xr11_xc3_qb)=0
.ic v(xcore.xarray.xr11_xc4_q)=0 v(xcore.xarray.xr11_xc4_qb)={vdd}
.ic v(xcore.xarray.xr11_xc5_q)={vdd} v(xcore.xarray.xr11_xc5_qb)=0
.ic v(xcore.xarray.xr11_xc6_q)=0 v(xcore.xarray.xr11_xc6_qb)={vdd}
.ic v(xcore.xarray.xr11_xc7_q)={vdd} v(xcore.xarray.xr11_xc7_qb)=0
.ic v(xcore.xarray.xr11_xc8_q)=0 v(xcore.xarray.xr11_xc8_qb)={vdd}
.ic v(xcore.xarray.xr11_xc9_q)={vdd} v(xcore.xarray.xr11_xc9_qb)=0
.ic v(xcore.xarray.xr11_xc10_q)=0 v(xcore.xarray.xr11_xc10_qb)={vdd}
.ic v(xcore.xarray.xr11_xc11_q)={vdd} v(xcore.xarray.xr11_xc11_qb)=0
.ic v(xcore.xarray.xr11_xc12_q)=0 v(xcore.xarray.xr11_xc12_qb)={vdd}
.ic v(xcore.xarray.xr11_xc13_q)={vdd} v(xcore.xarray.xr11_xc13_qb)=0
.ic v(xcore.xarray.xr11_xc14_q)=0 v(xcore.xarray.xr11_xc14_qb)={vdd}
.ic v(xcore.xarray.xr11_xc15_q)={vdd} v(xcore.xarray.xr11_xc15_qb)=0
.ic v(xcore.xarray.xr12_xc0_q)={vdd} v(xcore.xarray.xr12_xc0_qb)=0
.ic v(xcore.xarray.xr12_xc1_q)=0 v(xcore.xarray.xr12_xc1_qb)={vdd}
.ic v(xcore.xarray.xr12_xc2_q)={vdd} v(xcore.xarray.xr12_xc2_qb)=0
.ic v(xcore.xarray.xr12_xc3_q)=0 v(xcore.xarray.xr12_xc3_qb)={vdd}
.ic v(xcore.xarray.xr12_xc4_q)={vdd} v(xcore.xarray.xr12_xc4_qb)=0
.ic v(xcore.xarray.xr12_xc5_q)=0 v(xcore.xarray.xr12_xc5_qb)={vdd}
.ic v(xcore.xarray.xr12_xc6_q)={vdd} v(xcore.xarray.xr12_xc6_qb)=0
.ic v(xcore.xarray.xr12_xc7_q)=0 v(xcore.xarray.xr12_xc7_qb)={vdd}
.ic v(xcore.xarray.xr12_xc8_q)={vdd} v(xcore.xarray.xr12_xc8_qb)=0
.ic v(xcore.xarray.xr12_xc9_q)=0 v(xcore.xarray.xr12_xc9_qb)={vdd}
.ic v(xcore.xarray.xr12_xc10_q)={vdd} v(xcore.xarray.xr12_xc10_qb)=0
.ic v(xcore.xarray.xr12_xc11_q)=0 v(xcore.xarray.xr12_xc11_qb)={vdd}
.ic v(xcore.xarray.xr12_xc12_q)={vdd} v(xcore.xarray.xr12_xc12_qb)=0
.ic v(xcore.xarray.xr12_xc13_q)=0 v(xcore.xarray.xr12_xc13_qb)={vdd}
.ic v(xcore.xarray.xr12_xc14_q)={vdd} v(xcore.xarray.xr12_xc14_qb)=0
.ic v(xcore.xarray.xr12_xc15_q)=0 v(xcore.xarray.xr12_xc15_qb)={vdd}
.ic v(xcore.xarray.xr13_xc0_q)=0 v(xcore.xarray.xr13_xc0_qb)={vdd}
.ic v(xcore.xarray.xr13_xc1_q)={vdd} v(xcore.xarray.xr13_xc1_qb)=0
.ic v(xcore.xarray.xr13_xc2_q)=0 v(xcore.xarray.xr13_xc2_qb)={vdd}
.ic v(xcore.xarray.xr13_xc3_q)={vdd} v(xcore.xarray.xr13_xc3_qb)=0
.ic v(xcore.xarray.xr13_xc4_q)=0 v(xcore.xarray.xr13_xc4_qb)={vdd}
.ic v(xcore.xarray.xr13_xc5_q)={vdd} v(xcore.xarray.xr13_xc5_qb)=0
.ic v(xcore.xarray.xr13_xc6_q)=0 v(xcore.xarray.xr13_xc6_qb)={vdd}
.ic v(xcore.xarray.xr13_xc7_q)={vdd} v(xcore.xarray.xr13_xc7_qb)=0
.ic v(xcore.xarray.xr13_xc8_q)=0 v(xcore.xarray.xr13_xc8_qb)={vdd}
.ic v(xcore.xarray.xr13_xc9_q)={vdd} v(xcore.xarray.xr13_xc9_qb)=0
.ic v(xcore.xarray.xr13_xc10_q)=0 v(xcore.xarray.xr13_xc10_qb)={vdd}
.ic v(xcore.xarray.xr13_xc11_q)={vdd} v(xcore.xarray.xr13_xc11_qb)=0
.ic v(xcore.xarray.xr13_xc12_q)=0 v(xcore.xarray.xr13_xc12_qb)={vdd}
.ic v(xcore.xarray.xr13_xc13_q)={vdd} v(xcore.xarray.xr13_xc13_qb)=0
.ic v(xcore.xarray.xr13_xc14_q)=0 v(xcore.xarray.xr13_xc14_qb)={vdd}
.ic v(xcore.xarray.xr13_xc15_q)={vdd} v(xcore.xarray.xr13_xc15_qb)=0
.ic v(xcore.xarray.xr14_xc0_q)={vdd} v(xcore.xarray.xr14_xc0_qb)=0
.ic v(xcore.xarray.xr14_xc1_q)=0 v(xcore.xarray.xr14_xc1_qb)={vdd}
.ic v(xcore.xarray.xr14_xc2_q)={vdd} v(xcore.xarray.xr14_xc2_qb)=0
.ic v(xcore.xarray.xr14_xc3_q)=0 v(xcore.xarray.xr14_xc3_qb)={vdd}
.ic v(xcore.xarray.xr14_xc4_q)={vdd} v(xcore.xarray.xr14_xc4_qb)=0
.ic v(xcore.xarray.xr14_xc5_q)=0 v(xcore.xarray.xr14_xc5_qb)={vdd}
.ic v(xcore.xarray.xr14_xc6_q)={vdd} v(xcore.xarray.xr14_xc6_qb)=0
.ic v(xcore.xarray.xr14_xc7_q)=0 v(xcore.xarray.xr14_xc7_qb)={vdd}
.ic v(xcore.xarray.xr14_xc8_q)={vdd} v(xcore.xarray.xr14_xc8_qb)=0
.ic v(xcore.xarray.xr14_xc9_q)=0 v(xcore.xarray.xr14_xc9_qb)={vdd}
.ic v(xcore.xarray.xr14_xc10_q)={vdd} v(xcore.xarray.xr14_xc10_qb)=0
.ic v(xcore.xarray.xr14_xc11_q)=0 v(xcore.xarray.xr14_xc11_qb)={vdd}
.ic v(xcore.xarray.xr14_xc12_q)={vdd} v(xcore.xarray.xr14_xc12_qb)=0
.ic v(xcore.xarray.xr14_xc13_q)=0 v(xcore.xarray.xr14_xc13_qb)={vdd}
.ic v(xcore.xarray.xr14_xc14_q)={vdd} v(xcore.xarray.xr14_xc14_qb)=0
.ic v(xcore.xarray.xr14_xc15_q)=0 v(xcore.xarray.xr14_xc15_qb)={vdd}
.ic v(xcore.xarray.xr15_xc0_q)=0 v(xcore.xarray.xr15_xc0_qb)={vdd}
.ic v(xcore.xarray.xr15_xc1_q)={vdd} v(xcore.xarray.xr15_xc1_qb)=0
.ic v(xcore.xarray.xr15_xc2_q)=0 v(xcore.xarray.xr15_xc2_qb)={vdd}
.ic v(xcore.xarray.xr15_xc3_q)={vdd} v(xcore.xarray.xr15_xc3_qb)=0
.ic v(xcore.xarray.xr15_xc4_q)=0 v(xcore.xarray.xr15_xc4_qb)={vdd}
.ic v(xcore.xarray.xr15_xc5_q)={vdd} v(xcore.xarray.xr15_xc5_qb)=0
.ic v(xcore.xarray.xr15_xc6_q)=0 v(xcore.xarray.xr15_xc6_qb)={vdd}
.ic v(xcore.xarray.xr15_xc7_q)={vdd} v(xcore.xarray.xr15_xc7_qb)=0
.ic v(xcore.xarray.xr15_xc8_q)=0 v(xcore.xarray.xr15_xc8_qb)={vdd}
.ic v(xcore.xarray.xr15_xc9_q)={vdd} v(xcore.xarray.xr15_xc9_qb)=0
.ic v(xcore.xarray.xr15_xc10_q)=0 v(xcore.xarray.xr15_xc10_qb)={vdd}
.ic v(xcore.xarray.xr15_xc11_q)={vdd} v(xcore.xarray.xr15_xc11_qb)=0
.ic v(xcore.xarray.xr15_xc12_q)=0 v(xcore.xarray.xr15_xc12_qb)={vdd}
.ic v(xcore.xarray.xr15_xc13_q)={vdd} v(xcore.xarray.xr15_xc13_qb)=0
.ic v(xcore.xarray.xr15_xc14_q)=0 v(xcore.xarray.xr15_xc14_qb)={vdd}
.ic v(xcore.xarray.xr15_xc15_q)={vdd} v(xcore.xarray.xr15_xc15_qb)=0

.tran 100p 60n
.meas tran idle_current avg i(vvdd) from=40n to=60n
.meas tran idle_ua param='-idle_current * 1e6'
.end
