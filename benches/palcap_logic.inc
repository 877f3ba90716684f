* palcap_logic
.subckt palcap_logic CLK RST_N OK CODE0 CODE1 CODE2 CODE3 CAL READY FAIL VDDL VSS

* Inputs to the logic
* Both thresholds sit at VDD/2 because an unknown band between them would
* fire the state machine's negedge twice on every clock edge.
ain [CLK RST_N OK] [clk_d rst_n_d ok_d] palcap_logic_in
.model palcap_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Calibration state machine in Icarus
* The output delay stands for a sky130_fd_sc_hd flop's clock to output.
acal [clk_d rst_n_d ok_d]
+ [code0_d code1_d code2_d code3_d cal_d ready_d fail_d] palcap_logic_cal
.model palcap_logic_cal d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/palcap_cal.vvp"] delay=300p

* Outputs from the logic
aout [code0_d code1_d code2_d code3_d cal_d ready_d fail_d]
+ [code0_a code1_a code2_a code3_a cal_a ready_a fail_a] palcap_logic_out
.model palcap_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Output buffers on the logic supply
xcode0 code0_a CODE0 VDDL VSS palcap_buf
xcode1 code1_a CODE1 VDDL VSS palcap_buf
xcode2 code2_a CODE2 VDDL VSS palcap_buf
xcode3 code3_a CODE3 VDDL VSS palcap_buf
xcal cal_a CAL VDDL VSS palcap_buf
xready ready_a READY VDDL VSS palcap_buf
xfail fail_a FAIL VDDL VSS palcap_buf
.ends palcap_logic
