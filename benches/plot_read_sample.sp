PALCAP stand-in read cycle for the waveform plot
* Ideal sources with the vector names of the whole-macro reference run, so that the
* read waveform plot can be tried without that run. Nothing here is a circuit result.

vvdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 1n 100p 100p 9.9n 20n)

.subckt stand_in q0
vwl wl0 0 pwl(0 0 1.3n 0 1.45n 1.8 11.15n 1.8 11.3n 0)
vsae sae 0 pwl(0 0 1.95n 0 2.05n 1.8 11.15n 1.8 11.25n 0)
vbl bl0 0 pwl(0 1.8 1.45n 1.8 2.05n 1.25 11.4n 1.25 11.9n 1.8)
vblb blb0 0 pwl(0 1.8 20n 1.8)
vrbl rbl 0 pwl(0 1.8 1.45n 1.8 2.05n 1.35 11.4n 1.35 11.9n 1.8)
vq q_src 0 pwl(0 0 2.1n 0 2.3n 1.8)
rq q_src q0 1k
.ends

xcore q0 stand_in
cq0 q0 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 20n
wrdata read_cycle.txt v(clk) v(xcore.wl0) v(xcore.sae) v(xcore.rbl) v(xcore.bl0) v(xcore.blb0) v(q0)
let points = length(time)
echo points = $&points
.endc
.end
