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
* draw crowbar current that no real cell would.
.ic v(xcore.xarray.xr0.xc0.q)={vdd} v(xcore.xarray.xr0.xc0.qb)=0
.ic v(xcore.xarray.xr0.xc1.q)=0 v(xcore.xarray.xr0.xc1.qb)={vdd}
.ic v(xcore.xarray.xr0.xc2.q)={vdd} v(xcore.xarray.xr0.xc2.qb)=0
.ic v(xcore.xarray.xr0.xc3.q)=0 v(xcore.xarray.xr0.xc3.qb)={vdd}
.ic v(xcore.xarray.xr0.xc4.q)={vdd} v(xcore.xarray.xr0.xc4.qb)=0
.ic v(xcore.xarray.xr0.xc5.q)=0 v(xcore.xarray.xr0.xc5.qb)={vdd}
.ic v(xcore.xarray.xr0.xc6.q)={vdd} v(xcore.xarray.xr0.xc6.qb)=0
.ic v(xcore.xarray.xr0.xc7.q)=0 v(xcore.xarray.xr0.xc7.qb)={vdd}
.ic v(xcore.xarray.xr0.xc8.q)={vdd} v(xcore.xarray.xr0.xc8.qb)=0
.ic v(xcore.xarray.xr0.xc9.q)=0 v(xcore.xarray.xr0.xc9.qb)={vdd}
.ic v(xcore.xarray.xr0.xc10.q)={vdd} v(xcore.xarray.xr0.xc10.qb)=0
.ic v(xcore.xarray.xr0.xc11.q)=0 v(xcore.xarray.xr0.xc11.qb)={vdd}
.ic v(xcore.xarray.xr0.xc12.q)={vdd} v(xcore.xarray.xr0.xc12.qb)=0
.ic v(xcore.xarray.xr0.xc13.q)=0 v(xcore.xarray.xr0.xc13.qb)={vdd}
.ic v(xcore.xarray.xr0.xc14.q)={vdd} v(xcore.xarray.xr0.xc14.qb)=0
.ic v(xcore.xarray.xr0.xc15.q)=0 v(xcore.xarray.xr0.xc15.qb)={vdd}
.ic v(xcore.xarray.xr1.xc0.q)=0 v(xcore.xarray.xr1.xc0.qb)={vdd}
.ic v(xcore.xarray.xr1.xc1.q)={vdd} v(xcore.xarray.xr1.xc1.qb)=0
.ic v(xcore.xarray.xr1.xc2.q)=0 v(xcore.xarray.xr1.xc2.qb)={vdd}
.ic v(xcore.xarray.xr1.xc3.q)={vdd} v(xcore.xarray.xr1.xc3.qb)=0
.ic v(xcore.xarray.xr1.xc4.q)=0 v(xcore.xarray.xr1.xc4.qb)={vdd}
.ic v(xcore.xarray.xr1.xc5.q)={vdd} v(xcore.xarray.xr1.xc5.qb)=0
.ic v(xcore.xarray.xr1.xc6.q)=0 v(xcore.xarray.xr1.xc6.qb)={vdd}
.ic v(xcore.xarray.xr1.xc7.q)={vdd} v(xcore.xarray.xr1.xc7.qb)=0
.ic v(xcore.xarray.xr1.xc8.q)=0 v(xcore.xarray.xr1.xc8.qb)={vdd}
.ic v(xcore.xarray.xr1.xc9.q)={vdd} v(xcore.xarray.xr1.xc9.qb)=0
.ic v(xcore.xarray.xr1.xc10.q)=0 v(xcore.xarray.xr1.xc10.qb)={vdd}
.ic v(xcore.xarray.xr1.xc11.q)={vdd} v(xcore.xarray.xr1.xc11.qb)=0
.ic v(xcore.xarray.xr1.xc12.q)=0 v(xcore.xarray.xr1.xc12.qb)={vdd}
.ic v(xcore.xarray.xr1.xc13.q)={vdd} v(xcore.xarray.xr1.xc13.qb)=0
.ic v(xcore.xarray.xr1.xc14.q)=0 v(xcore.xarray.xr1.xc14.qb)={vdd}
.ic v(xcore.xarray.xr1.xc15.q)={vdd} v(xcore.xarray.xr1.xc15.qb)=0
.ic v(xcore.xarray.xr2.xc0.q)={vdd} v(xcore.xarray.xr2.xc0.qb)=0
.ic v(xcore.xarray.xr2.xc1.q)=0 v(xcore.xarray.xr2.xc1.qb)={vdd}
.ic v(xcore.xarray.xr2.xc2.q)={vdd} v(xcore.xarray.xr2.xc2.qb)=0
.ic v(xcore.xarray.xr2.xc3.q)=0 v(xcore.xarray.xr2.xc3.qb)={vdd}
.ic v(xcore.xarray.xr2.xc4.q)={vdd} v(xcore.xarray.xr2.xc4.qb)=0
.ic v(xcore.xarray.xr2.xc5.q)=0 v(xcore.xarray.xr2.xc5.qb)={vdd}
.ic v(xcore.xarray.xr2.xc6.q)={vdd} v(xcore.xarray.xr2.xc6.qb)=0
.ic v(xcore.xarray.xr2.xc7.q)=0 v(xcore.xarray.xr2.xc7.qb)={vdd}
.ic v(xcore.xarray.xr2.xc8.q)={vdd} v(xcore.xarray.xr2.xc8.qb)=0
.ic v(xcore.xarray.xr2.xc9.q)=0 v(xcore.xarray.xr2.xc9.qb)={vdd}
.ic v(xcore.xarray.xr2.xc10.q)={vdd} v(xcore.xarray.xr2.xc10.qb)=0
.ic v(xcore.xarray.xr2.xc11.q)=0 v(xcore.xarray.xr2.xc11.qb)={vdd}
.ic v(xcore.xarray.xr2.xc12.q)={vdd} v(xcore.xarray.xr2.xc12.qb)=0
.ic v(xcore.xarray.xr2.xc13.q)=0 v(xcore.xarray.xr2.xc13.qb)={vdd}
.ic v(xcore.xarray.xr2.xc14.q)={vdd} v(xcore.xarray.xr2.xc14.qb)=0
.ic v(xcore.xarray.xr2.xc15.q)=0 v(xcore.xarray.xr2.xc15.qb)={vdd}
.ic v(xcore.xarray.xr3.xc0.q)=0 v(xcore.xarray.xr3.xc0.qb)={vdd}
.ic v(xcore.xarray.xr3.xc1.q)={vdd} v(xcore.xarray.xr3.xc1.qb)=0
.ic v(xcore.xarray.xr3.xc2.q)=0 v(xcore.xarray.xr3.xc2.qb)={vdd}
.ic v(xcore.xarray.xr3.xc3.q)={vdd} v(xcore.xarray.xr3.xc3.qb)=0
.ic v(xcore.xarray.xr3.xc4.q)=0 v(xcore.xarray.xr3.xc4.qb)={vdd}
.ic v(xcore.xarray.xr3.xc5.q)={vdd} v(xcore.xarray.xr3.xc5.qb)=0
.ic v(xcore.xarray.xr3.xc6.q)=0 v(xcore.xarray.xr3.xc6.qb)={vdd}
.ic v(xcore.xarray.xr3.xc7.q)={vdd} v(xcore.xarray.xr3.xc7.qb)=0
.ic v(xcore.xarray.xr3.xc8.q)=0 v(xcore.xarray.xr3.xc8.qb)={vdd}
.ic v(xcore.xarray.xr3.xc9.q)={vdd} v(xcore.xarray.xr3.xc9.qb)=0
.ic v(xcore.xarray.xr3.xc10.q)=0 v(xcore.xarray.xr3.xc10.qb)={vdd}
.ic v(xcore.xarray.xr3.xc11.q)={vdd} v(xcore.xarray.xr3.xc11.qb)=0
.ic v(xcore.xarray.xr3.xc12.q)=0 v(xcore.xarray.xr3.xc12.qb)={vdd}
.ic v(xcore.xarray.xr3.xc13.q)={vdd} v(xcore.xarray.xr3.xc13.qb)=0
.ic v(xcore.xarray.xr3.xc14.q)=0 v(xcore.xarray.xr3.xc14.qb)={vdd}
.ic v(xcore.xarray.xr3.xc15.q)={vdd} v(xcore.xarray.xr3.xc15.qb)=0
.ic v(xcore.xarray.xr4.xc0.q)={vdd} v(xcore.xarray.xr4.xc0.qb)=0
.ic v(xcore.xarray.xr4.xc1.q)=0 v(xcore.xarray.xr4.xc1.qb)={vdd}
.ic v(xcore.xarray.xr4.xc2.q)={vdd} v(xcore.xarray.xr4.xc2.qb)=0
.ic v(xcore.xarray.xr4.xc3.q)=0 v(xcore.xarray.xr4.xc3.qb)={vdd}
.ic v(xcore.xarray.xr4.xc4.q)={vdd} v(xcore.xarray.xr4.xc4.qb)=0
.ic v(xcore.xarray.xr4.xc5.q)=0 v(xcore.xarray.xr4.xc5.qb)={vdd}
.ic v(xcore.xarray.xr4.xc6.q)={vdd} v(xcore.xarray.xr4.xc6.qb)=0
.ic v(xcore.xarray.xr4.xc7.q)=0 v(xcore.xarray.xr4.xc7.qb)={vdd}
.ic v(xcore.xarray.xr4.xc8.q)={vdd} v(xcore.xarray.xr4.xc8.qb)=0
.ic v(xcore.xarray.xr4.xc9.q)=0 v(xcore.xarray.xr4.xc9.qb)={vdd}
.ic v(xcore.xarray.xr4.xc10.q)={vdd} v(xcore.xarray.xr4.xc10.qb)=0
.ic v(xcore.xarray.xr4.xc11.q)=0 v(xcore.xarray.xr4.xc11.qb)={vdd}
.ic v(xcore.xarray.xr4.xc12.q)={vdd} v(xcore.xarray.xr4.xc12.qb)=0
.ic v(xcore.xarray.xr4.xc13.q)=0 v(xcore.xarray.xr4.xc13.qb)={vdd}
.ic v(xcore.xarray.xr4.xc14.q)={vdd} v(xcore.xarray.xr4.xc14.qb)=0
.ic v(xcore.xarray.xr4.xc15.q)=0 v(xcore.xarray.xr4.xc15.qb)={vdd}
.ic v(xcore.xarray.xr5.xc0.q)=0 v(xcore.xarray.xr5.xc0.qb)={vdd}
.ic v(xcore.xarray.xr5.xc1.q)={vdd} v(xcore.xarray.xr5.xc1.qb)=0
.ic v(xcore.xarray.xr5.xc2.q)=0 v(xcore.xarray.xr5.xc2.qb)={vdd}
.ic v(xcore.xarray.xr5.xc3.q)={vdd} v(xcore.xarray.xr5.xc3.qb)=0
.ic v(xcore.xarray.xr5.xc4.q)=0 v(xcore.xarray.xr5.xc4.qb)={vdd}
.ic v(xcore.xarray.xr5.xc5.q)={vdd} v(xcore.xarray.xr5.xc5.qb)=0
.ic v(xcore.xarray.xr5.xc6.q)=0 v(xcore.xarray.xr5.xc6.qb)={vdd}
.ic v(xcore.xarray.xr5.xc7.q)={vdd} v(xcore.xarray.xr5.xc7.qb)=0
.ic v(xcore.xarray.xr5.xc8.q)=0 v(xcore.xarray.xr5.xc8.qb)={vdd}
.ic v(xcore.xarray.xr5.xc9.q)={vdd} v(xcore.xarray.xr5.xc9.qb)=0
.ic v(xcore.xarray.xr5.xc10.q)=0 v(xcore.xarray.xr5.xc10.qb)={vdd}
.ic v(xcore.xarray.xr5.xc11.q)={vdd} v(xcore.xarray.xr5.xc11.qb)=0
.ic v(xcore.xarray.xr5.xc12.q)=0 v(xcore.xarray.xr5.xc12.qb)={vdd}
.ic v(xcore.xarray.xr5.xc13.q)={vdd} v(xcore.xarray.xr5.xc13.qb)=0
.ic v(xcore.xarray.xr5.xc14.q)=0 v(xcore.xarray.xr5.xc14.qb)={vdd}
.ic v(xcore.xarray.xr5.xc15.q)={vdd} v(xcore.xarray.xr5.xc15.qb)=0
.ic v(xcore.xarray.xr6.xc0.q)={vdd} v(xcore.xarray.xr6.xc0.qb)=0
.ic v(xcore.xarray.xr6.xc1.q)=0 v(xcore.xarray.xr6.xc1.qb)={vdd}
.ic v(xcore.xarray.xr6.xc2.q)={vdd} v(xcore.xarray.xr6.xc2.qb)=0
.ic v(xcore.xarray.xr6.xc3.q)=0 v(xcore.xarray.xr6.xc3.qb)={vdd}
.ic v(xcore.xarray.xr6.xc4.q)={vdd} v(xcore.xarray.xr6.xc4.qb)=0
.ic v(xcore.xarray.xr6.xc5.q)=0 v(xcore.xarray.xr6.xc5.qb)={vdd}
.ic v(xcore.xarray.xr6.xc6.q)={vdd} v(xcore.xarray.xr6.xc6.qb)=0
.ic v(xcore.xarray.xr6.xc7.q)=0 v(xcore.xarray.xr6.xc7.qb)={vdd}
.ic v(xcore.xarray.xr6.xc8.q)={vdd} v(xcore.xarray.xr6.xc8.qb)=0
.ic v(xcore.xarray.xr6.xc9.q)=0 v(xcore.xarray.xr6.xc9.qb)={vdd}
.ic v(xcore.xarray.xr6.xc10.q)={vdd} v(xcore.xarray.xr6.xc10.qb)=0
.ic v(xcore.xarray.xr6.xc11.q)=0 v(xcore.xarray.xr6.xc11.qb)={vdd}
.ic v(xcore.xarray.xr6.xc12.q)={vdd} v(xcore.xarray.xr6.xc12.qb)=0
.ic v(xcore.xarray.xr6.xc13.q)=0 v(xcore.xarray.xr6.xc13.qb)={vdd}
.ic v(xcore.xarray.xr6.xc14.q)={vdd} v(xcore.xarray.xr6.xc14.qb)=0
.ic v(xcore.xarray.xr6.xc15.q)=0 v(xcore.xarray.xr6.xc15.qb)={vdd}
.ic v(xcore.xarray.xr7.xc0.q)=0 v(xcore.xarray.xr7.xc0.qb)={vdd}
.ic v(xcore.xarray.xr7.xc1.q)={vdd} v(xcore.xarray.xr7.xc1.qb)=0
.ic v(xcore.xarray.xr7.xc2.q)=0 v(xcore.xarray.xr7.xc2.qb)={vdd}
.ic v(xcore.xarray.xr7.xc3.q)={vdd} v(xcore.xarray.xr7.xc3.qb)=0
.ic v(xcore.xarray.xr7.xc4.q)=0 v(xcore.xarray.xr7.xc4.qb)={vdd}
.ic v(xcore.xarray.xr7.xc5.q)={vdd} v(xcore.xarray.xr7.xc5.qb)=0
.ic v(xcore.xarray.xr7.xc6.q)=0 v(xcore.xarray.xr7.xc6.qb)={vdd}
.ic v(xcore.xarray.xr7.xc7.q)={vdd} v(xcore.xarray.xr7.xc7.qb)=0
.ic v(xcore.xarray.xr7.xc8.q)=0 v(xcore.xarray.xr7.xc8.qb)={vdd}
.ic v(xcore.xarray.xr7.xc9.q)={vdd} v(xcore.xarray.xr7.xc9.qb)=0
.ic v(xcore.xarray.xr7.xc10.q)=0 v(xcore.xarray.xr7.xc10.qb)={vdd}
.ic v(xcore.xarray.xr7.xc11.q)={vdd} v(xcore.xarray.xr7.xc11.qb)=0
.ic v(xcore.xarray.xr7.xc12.q)=0 v(xcore.xarray.xr7.xc12.qb)={vdd}
.ic v(xcore.xarray.xr7.xc13.q)={vdd} v(xcore.xarray.xr7.xc13.qb)=0
.ic v(xcore.xarray.xr7.xc14.q)=0 v(xcore.xarray.xr7.xc14.qb)={vdd}
.ic v(xcore.xarray.xr7.xc15.q)={vdd} v(xcore.xarray.xr7.xc15.qb)=0
.ic v(xcore.xarray.xr8.xc0.q)={vdd} v(xcore.xarray.xr8.xc0.qb)=0
.ic v(xcore.xarray.xr8.xc1.q)=0 v(xcore.xarray.xr8.xc1.qb)={vdd}
.ic v(xcore.xarray.xr8.xc2.q)={vdd} v(xcore.xarray.xr8.xc2.qb)=0
.ic v(xcore.xarray.xr8.xc3.q)=0 v(xcore.xarray.xr8.xc3.qb)={vdd}
.ic v(xcore.xarray.xr8.xc4.q)={vdd} v(xcore.xarray.xr8.xc4.qb)=0
.ic v(xcore.xarray.xr8.xc5.q)=0 v(xcore.xarray.xr8.xc5.qb)={vdd}
.ic v(xcore.xarray.xr8.xc6.q)={vdd} v(xcore.xarray.xr8.xc6.qb)=0
.ic v(xcore.xarray.xr8.xc7.q)=0 v(xcore.xarray.xr8.xc7.qb)={vdd}
.ic v(xcore.xarray.xr8.xc8.q)={vdd} v(xcore.xarray.xr8.xc8.qb)=0
.ic v(xcore.xarray.xr8.xc9.q)=0 v(xcore.xarray.xr8.xc9.qb)={vdd}
.ic v(xcore.xarray.xr8.xc10.q)={vdd} v(xcore.xarray.xr8.xc10.qb)=0
.ic v(xcore.xarray.xr8.xc11.q)=0 v(xcore.xarray.xr8.xc11.qb)={vdd}
.ic v(xcore.xarray.xr8.xc12.q)={vdd} v(xcore.xarray.xr8.xc12.qb)=0
.ic v(xcore.xarray.xr8.xc13.q)=0 v(xcore.xarray.xr8.xc13.qb)={vdd}
.ic v(xcore.xarray.xr8.xc14.q)={vdd} v(xcore.xarray.xr8.xc14.qb)=0
.ic v(xcore.xarray.xr8.xc15.q)=0 v(xcore.xarray.xr8.xc15.qb)={vdd}
.ic v(xcore.xarray.xr9.xc0.q)=0 v(xcore.xarray.xr9.xc0.qb)={vdd}
.ic v(xcore.xarray.xr9.xc1.q)={vdd} v(xcore.xarray.xr9.xc1.qb)=0
.ic v(xcore.xarray.xr9.xc2.q)=0 v(xcore.xarray.xr9.xc2.qb)={vdd}
.ic v(xcore.xarray.xr9.xc3.q)={vdd} v(xcore.xarray.xr9.xc3.qb)=0
.ic v(xcore.xarray.xr9.xc4.q)=0 v(xcore.xarray.xr9.xc4.qb)={vdd}
.ic v(xcore.xarray.xr9.xc5.q)={vdd} v(xcore.xarray.xr9.xc5.qb)=0
.ic v(xcore.xarray.xr9.xc6.q)=0 v(xcore.xarray.xr9.xc6.qb)={vdd}
.ic v(xcore.xarray.xr9.xc7.q)={vdd} v(xcore.xarray.xr9.xc7.qb)=0
.ic v(xcore.xarray.xr9.xc8.q)=0 v(xcore.xarray.xr9.xc8.qb)={vdd}
.ic v(xcore.xarray.xr9.xc9.q)={vdd} v(xcore.xarray.xr9.xc9.qb)=0
.ic v(xcore.xarray.xr9.xc10.q)=0 v(xcore.xarray.xr9.xc10.qb)={vdd}
.ic v(xcore.xarray.xr9.xc11.q)={vdd} v(xcore.xarray.xr9.xc11.qb)=0
.ic v(xcore.xarray.xr9.xc12.q)=0 v(xcore.xarray.xr9.xc12.qb)={vdd}
.ic v(xcore.xarray.xr9.xc13.q)={vdd} v(xcore.xarray.xr9.xc13.qb)=0
.ic v(xcore.xarray.xr9.xc14.q)=0 v(xcore.xarray.xr9.xc14.qb)={vdd}
.ic v(xcore.xarray.xr9.xc15.q)={vdd} v(xcore.xarray.xr9.xc15.qb)=0
.ic v(xcore.xarray.xr10.xc0.q)={vdd} v(xcore.xarray.xr10.xc0.qb)=0
.ic v(xcore.xarray.xr10.xc1.q)=0 v(xcore.xarray.xr10.xc1.qb)={vdd}
.ic v(xcore.xarray.xr10.xc2.q)={vdd} v(xcore.xarray.xr10.xc2.qb)=0
.ic v(xcore.xarray.xr10.xc3.q)=0 v(xcore.xarray.xr10.xc3.qb)={vdd}
.ic v(xcore.xarray.xr10.xc4.q)={vdd} v(xcore.xarray.xr10.xc4.qb)=0
.ic v(xcore.xarray.xr10.xc5.q)=0 v(xcore.xarray.xr10.xc5.qb)={vdd}
.ic v(xcore.xarray.xr10.xc6.q)={vdd} v(xcore.xarray.xr10.xc6.qb)=0
.ic v(xcore.xarray.xr10.xc7.q)=0 v(xcore.xarray.xr10.xc7.qb)={vdd}
.ic v(xcore.xarray.xr10.xc8.q)={vdd} v(xcore.xarray.xr10.xc8.qb)=0
.ic v(xcore.xarray.xr10.xc9.q)=0 v(xcore.xarray.xr10.xc9.qb)={vdd}
.ic v(xcore.xarray.xr10.xc10.q)={vdd} v(xcore.xarray.xr10.xc10.qb)=0
.ic v(xcore.xarray.xr10.xc11.q)=0 v(xcore.xarray.xr10.xc11.qb)={vdd}
.ic v(xcore.xarray.xr10.xc12.q)={vdd} v(xcore.xarray.xr10.xc12.qb)=0
.ic v(xcore.xarray.xr10.xc13.q)=0 v(xcore.xarray.xr10.xc13.qb)={vdd}
.ic v(xcore.xarray.xr10.xc14.q)={vdd} v(xcore.xarray.xr10.xc14.qb)=0
.ic v(xcore.xarray.xr10.xc15.q)=0 v(xcore.xarray.xr10.xc15.qb)={vdd}
.ic v(xcore.xarray.xr11.xc0.q)=0 v(xcore.xarray.xr11.xc0.qb)={vdd}
.ic v(xcore.xarray.xr11.xc1.q)={vdd} v(xcore.xarray.xr11.xc1.qb)=0
.ic v(xcore.xarray.xr11.xc2.q)=0 v(xcore.xarray.xr11.xc2.qb)={vdd}
.ic v(xcore.xarray.xr11.xc3.q)={vdd} v(xcore.xarray.xr11.xc3.qb)=0
.ic v(xcore.xarray.xr11.xc4.q)=0 v(xcore.xarray.xr11.xc4.qb)={vdd}
.ic v(xcore.xarray.xr11.xc5.q)={vdd} v(xcore.xarray.xr11.xc5.qb)=0
.ic v(xcore.xarray.xr11.xc6.q)=0 v(xcore.xarray.xr11.xc6.qb)={vdd}
.ic v(xcore.xarray.xr11.xc7.q)={vdd} v(xcore.xarray.xr11.xc7.qb)=0
.ic v(xcore.xarray.xr11.xc8.q)=0 v(xcore.xarray.xr11.xc8.qb)={vdd}
.ic v(xcore.xarray.xr11.xc9.q)={vdd} v(xcore.xarray.xr11.xc9.qb)=0
.ic v(xcore.xarray.xr11.xc10.q)=0 v(xcore.xarray.xr11.xc10.qb)={vdd}
.ic v(xcore.xarray.xr11.xc11.q)={vdd} v(xcore.xarray.xr11.xc11.qb)=0
.ic v(xcore.xarray.xr11.xc12.q)=0 v(xcore.xarray.xr11.xc12.qb)={vdd}
.ic v(xcore.xarray.xr11.xc13.q)={vdd} v(xcore.xarray.xr11.xc13.qb)=0
.ic v(xcore.xarray.xr11.xc14.q)=0 v(xcore.xarray.xr11.xc14.qb)={vdd}
.ic v(xcore.xarray.xr11.xc15.q)={vdd} v(xcore.xarray.xr11.xc15.qb)=0
.ic v(xcore.xarray.xr12.xc0.q)={vdd} v(xcore.xarray.xr12.xc0.qb)=0
.ic v(xcore.xarray.xr12.xc1.q)=0 v(xcore.xarray.xr12.xc1.qb)={vdd}
.ic v(xcore.xarray.xr12.xc2.q)={vdd} v(xcore.xarray.xr12.xc2.qb)=0
.ic v(xcore.xarray.xr12.xc3.q)=0 v(xcore.xarray.xr12.xc3.qb)={vdd}
.ic v(xcore.xarray.xr12.xc4.q)={vdd} v(xcore.xarray.xr12.xc4.qb)=0
.ic v(xcore.xarray.xr12.xc5.q)=0 v(xcore.xarray.xr12.xc5.qb)={vdd}
.ic v(xcore.xarray.xr12.xc6.q)={vdd} v(xcore.xarray.xr12.xc6.qb)=0
.ic v(xcore.xarray.xr12.xc7.q)=0 v(xcore.xarray.xr12.xc7.qb)={vdd}
.ic v(xcore.xarray.xr12.xc8.q)={vdd} v(xcore.xarray.xr12.xc8.qb)=0
.ic v(xcore.xarray.xr12.xc9.q)=0 v(xcore.xarray.xr12.xc9.qb)={vdd}
.ic v(xcore.xarray.xr12.xc10.q)={vdd} v(xcore.xarray.xr12.xc10.qb)=0
.ic v(xcore.xarray.xr12.xc11.q)=0 v(xcore.xarray.xr12.xc11.qb)={vdd}
.ic v(xcore.xarray.xr12.xc12.q)={vdd} v(xcore.xarray.xr12.xc12.qb)=0
.ic v(xcore.xarray.xr12.xc13.q)=0 v(xcore.xarray.xr12.xc13.qb)={vdd}
.ic v(xcore.xarray.xr12.xc14.q)={vdd} v(xcore.xarray.xr12.xc14.qb)=0
.ic v(xcore.xarray.xr12.xc15.q)=0 v(xcore.xarray.xr12.xc15.qb)={vdd}
.ic v(xcore.xarray.xr13.xc0.q)=0 v(xcore.xarray.xr13.xc0.qb)={vdd}
.ic v(xcore.xarray.xr13.xc1.q)={vdd} v(xcore.xarray.xr13.xc1.qb)=0
.ic v(xcore.xarray.xr13.xc2.q)=0 v(xcore.xarray.xr13.xc2.qb)={vdd}
.ic v(xcore.xarray.xr13.xc3.q)={vdd} v(xcore.xarray.xr13.xc3.qb)=0
.ic v(xcore.xarray.xr13.xc4.q)=0 v(xcore.xarray.xr13.xc4.qb)={vdd}
.ic v(xcore.xarray.xr13.xc5.q)={vdd} v(xcore.xarray.xr13.xc5.qb)=0
.ic v(xcore.xarray.xr13.xc6.q)=0 v(xcore.xarray.xr13.xc6.qb)={vdd}
.ic v(xcore.xarray.xr13.xc7.q)={vdd} v(xcore.xarray.xr13.xc7.qb)=0
.ic v(xcore.xarray.xr13.xc8.q)=0 v(xcore.xarray.xr13.xc8.qb)={vdd}
.ic v(xcore.xarray.xr13.xc9.q)={vdd} v(xcore.xarray.xr13.xc9.qb)=0
.ic v(xcore.xarray.xr13.xc10.q)=0 v(xcore.xarray.xr13.xc10.qb)={vdd}
.ic v(xcore.xarray.xr13.xc11.q)={vdd} v(xcore.xarray.xr13.xc11.qb)=0
.ic v(xcore.xarray.xr13.xc12.q)=0 v(xcore.xarray.xr13.xc12.qb)={vdd}
.ic v(xcore.xarray.xr13.xc13.q)={vdd} v(xcore.xarray.xr13.xc13.qb)=0
.ic v(xcore.xarray.xr13.xc14.q)=0 v(xcore.xarray.xr13.xc14.qb)={vdd}
.ic v(xcore.xarray.xr13.xc15.q)={vdd} v(xcore.xarray.xr13.xc15.qb)=0
.ic v(xcore.xarray.xr14.xc0.q)={vdd} v(xcore.xarray.xr14.xc0.qb)=0
.ic v(xcore.xarray.xr14.xc1.q)=0 v(xcore.xarray.xr14.xc1.qb)={vdd}
.ic v(xcore.xarray.xr14.xc2.q)={vdd} v(xcore.xarray.xr14.xc2.qb)=0
.ic v(xcore.xarray.xr14.xc3.q)=0 v(xcore.xarray.xr14.xc3.qb)={vdd}
.ic v(xcore.xarray.xr14.xc4.q)={vdd} v(xcore.xarray.xr14.xc4.qb)=0
.ic v(xcore.xarray.xr14.xc5.q)=0 v(xcore.xarray.xr14.xc5.qb)={vdd}
.ic v(xcore.xarray.xr14.xc6.q)={vdd} v(xcore.xarray.xr14.xc6.qb)=0
.ic v(xcore.xarray.xr14.xc7.q)=0 v(xcore.xarray.xr14.xc7.qb)={vdd}
.ic v(xcore.xarray.xr14.xc8.q)={vdd} v(xcore.xarray.xr14.xc8.qb)=0
.ic v(xcore.xarray.xr14.xc9.q)=0 v(xcore.xarray.xr14.xc9.qb)={vdd}
.ic v(xcore.xarray.xr14.xc10.q)={vdd} v(xcore.xarray.xr14.xc10.qb)=0
.ic v(xcore.xarray.xr14.xc11.q)=0 v(xcore.xarray.xr14.xc11.qb)={vdd}
.ic v(xcore.xarray.xr14.xc12.q)={vdd} v(xcore.xarray.xr14.xc12.qb)=0
.ic v(xcore.xarray.xr14.xc13.q)=0 v(xcore.xarray.xr14.xc13.qb)={vdd}
.ic v(xcore.xarray.xr14.xc14.q)={vdd} v(xcore.xarray.xr14.xc14.qb)=0
.ic v(xcore.xarray.xr14.xc15.q)=0 v(xcore.xarray.xr14.xc15.qb)={vdd}
.ic v(xcore.xarray.xr15.xc0.q)=0 v(xcore.xarray.xr15.xc0.qb)={vdd}
.ic v(xcore.xarray.xr15.xc1.q)={vdd} v(xcore.xarray.xr15.xc1.qb)=0
.ic v(xcore.xarray.xr15.xc2.q)=0 v(xcore.xarray.xr15.xc2.qb)={vdd}
.ic v(xcore.xarray.xr15.xc3.q)={vdd} v(xcore.xarray.xr15.xc3.qb)=0
.ic v(xcore.xarray.xr15.xc4.q)=0 v(xcore.xarray.xr15.xc4.qb)={vdd}
.ic v(xcore.xarray.xr15.xc5.q)={vdd} v(xcore.xarray.xr15.xc5.qb)=0
.ic v(xcore.xarray.xr15.xc6.q)=0 v(xcore.xarray.xr15.xc6.qb)={vdd}
.ic v(xcore.xarray.xr15.xc7.q)={vdd} v(xcore.xarray.xr15.xc7.qb)=0
.ic v(xcore.xarray.xr15.xc8.q)=0 v(xcore.xarray.xr15.xc8.qb)={vdd}
.ic v(xcore.xarray.xr15.xc9.q)={vdd} v(xcore.xarray.xr15.xc9.qb)=0
.ic v(xcore.xarray.xr15.xc10.q)=0 v(xcore.xarray.xr15.xc10.qb)={vdd}
.ic v(xcore.xarray.xr15.xc11.q)={vdd} v(xcore.xarray.xr15.xc11.qb)=0
.ic v(xcore.xarray.xr15.xc12.q)=0 v(xcore.xarray.xr15.xc12.qb)={vdd}
.ic v(xcore.xarray.xr15.xc13.q)={vdd} v(xcore.xarray.xr15.xc13.qb)=0
.ic v(xcore.xarray.xr15.xc14.q)=0 v(xcore.xarray.xr15.xc14.qb)={vdd}
.ic v(xcore.xarray.xr15.xc15.q)={vdd} v(xcore.xarray.xr15.xc15.qb)=0

.tran 100p 60n
.meas tran idle_current avg i(vvdd) from=40n to=60n
.meas tran idle_ua param='-idle_current * 1e6'
.end
