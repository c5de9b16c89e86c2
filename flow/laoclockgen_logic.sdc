# laoclockgen logic constraints

source /opt/signoff/sdc.tcl

set clk_period   12.8
set port_share   0.4

# The count clock is f_vco/16 of the fastest band that the search counts. Band 0 reaches
# 5.68 GHz at the top of its range (record vco_ss_cold_low), so the clock is set for 5.82 GHz.
set count_period 2.75

# Clocks
create_clock -name clk_logic -period $clk_period [get_ports clk_logic]
create_clock -name divhalf -period $count_period [get_ports divhalf]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and outputs, against the tree's mean arrival
set logic_edge [at_mean_arrival clk_logic]
set port_delay [expr {$port_share * $clk_period}]
set register_port [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay {*}$logic_edge -max $port_delay $register_port
set_input_delay {*}$logic_edge -min 0 $register_port
set_output_delay {*}$logic_edge -max $port_delay [all_outputs]
set_output_delay {*}$logic_edge -min 0 [all_outputs]

# Derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The window enable enters the count domain through two flip-flops. Its path is held to one
# count period to leave the first stage a full cycle to resolve.
set_max_delay $count_period -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks divhalf]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks divhalf]

# The count stops with the window and is read four logic cycles later, when it is static. Its
# path is held to one logic period, so it has settled well before the read.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks divhalf] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks divhalf] -to [get_clocks clk_logic]

# rst_n is asserted asynchronously and released through a synchroniser in each domain, and
# lockwin comes from the reference's flip-flop into a synchroniser. Both are held to one count
# period, the shorter of the two clocks. Their input delay only gives them a clock for the checks,
# and the bound replaces the relation between the two clocks.
set asynchronous_inputs [get_ports {rst_n lockwin}]
set_input_delay {*}$logic_edge 0 $asynchronous_inputs
set_max_delay $count_period -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
