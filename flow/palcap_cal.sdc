# PALCAP calibration logic constraints

current_design palcap_cal

# Clock
create_clock -name clk -period 20 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# OK comes from the replica's output latch during the high phase, and the
# falling-edge registers sample it. Its budget counts from the rising edge and
# is 6 ns, about twice the slowest replica read (2.7 ns at ss), because the 8 ns
# read access limit leaves too little of the half period at ss_n40C_1v44.
set_input_delay {*}$outside -max 6.0 [get_ports ok]
set_input_delay {*}$outside -min 0.5 [get_ports ok]

# The outputs leave on the falling edge and the bridges take them at the next rising edge
set_output_delay {*}$outside -max 4.0 [get_ports {code[*] cal ready fail}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] cal ready fail}]

# The reset is asynchronous and its release is synchronised in the block, so
# it keeps a bound of half a period and no hold check.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
