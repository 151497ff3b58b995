# CLOCKS
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
# div at the fastest: 4.0 GHz at fast over the least ratio of 16
create_clock -name div -period 4.0 [get_ports div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# TDC CODE
# The code is final 3.19 ns after the reference's rising edge at slow, and the logic
# captures it on the falling edge, so the setup bound launches on the rising edge. The code
# holds at least 1.00 ns past the falling edge at fast, so the hold bound launches there.
set tdc_code [get_ports {q[*] done}]
set_input_delay -clock ref_clk -max 3.19 $tdc_code
set_input_delay -clock ref_clk -clock_fall -min 1.00 -add_delay $tdc_code

# REGISTER INTERFACE
# No block outside drives these yet: 2.0 ns late and 0.0 ns early is a placeholder.
set interface_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max 2.0 $interface_inputs
set_input_delay -clock ref_clk -min 0.0 $interface_inputs
set interface_outputs [all_outputs]
set_output_delay -clock ref_clk -max 2.0 $interface_outputs
set_output_delay -clock ref_clk -min 0.0 $interface_outputs

# CROSSINGS
# The Gray count changes one bit a div edge and is sampled twice in the reference domain,
# so its bits need only arrive within one div period of each other. A hold check between
# the two unrelated clocks has no meaning.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
# div_rst holds the divider, so no div edge arrives while the counter's clear changes. Its
# release still has to reach every counter flop within one div period.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]
