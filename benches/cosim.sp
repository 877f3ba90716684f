* palcap_logic co-simulation
.include palcap_logic.inc

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* Clock, 50 MHz with 100 ps edges
vclk clk_src 0 pwl(0 0 0.1n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0) r=0.1n
xclk clk_src clk vdd 0 palcap_buf

* Reset held from power-up, released in a high phase
vrst rst_src 0 pwl(0 0 55n 0 55.1n {vdd})
xrst rst_src rst_n vdd 0 palcap_buf

* Replica result, first passing at code 5
* Code 5 is read in the high phase that ends at 200 ns, and the replica
* latch takes its result about 3 ns after the rising edge.
vok ok_src 0 pwl(0 0 193n 0 193.1n {vdd})
xok ok_src ok vdd 0 palcap_buf

xlogic clk rst_n ok code0 code1 code2 code3 cal ready fail vddl 0 palcap_logic

* Estimated next-stage inputs: delay mux selects and control gates
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccal cal 0 5f
cready ready 0 5f
cfail fail 0 5f

.control
set num_threads=1
save v(clk) v(rst_n) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vdd)
tran 20p 260n

* Read the pins at the end
meas tran supply_v find v(vdd) at=255n
meas tran code0_v find v(code0) at=255n
meas tran code1_v find v(code1) at=255n
meas tran code2_v find v(code2) at=255n
meas tran code3_v find v(code3) at=255n
meas tran ready_v find v(ready) at=255n
meas tran fail_v find v(fail) at=255n
let half = supply_v / 2
let lock = (code0_v gt half) + 2 * (code1_v gt half) + 4 * (code2_v gt half) + 8 * (code3_v gt half)
echo "lock_code = $&lock"

* Count falling clock edges from reset release to READY
let release_t = -1
let ready_t = -1
meas tran release_t when v(rst_n)=$&half rise=1
meas tran ready_t when v(ready)=$&half rise=1
if release_t gt 0 and ready_t gt release_t
  let edges = 0
  let k = 1
  while k le 12
    let fall_t = -1
    meas tran fall_t when v(clk)=$&half fall=$&k
    if fall_t lt 0
      echo "error: clock edge $&k not found"
    end
    if fall_t gt release_t and fall_t lt ready_t
      let edges = edges + 1
    end
    let k = k + 1
  end
  echo "cal_cycles = $&edges"
else
  echo "error: reset release or READY not found"
end
.endc
.end
