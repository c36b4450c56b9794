current_design rampf_sequencer

set period 500.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# library corners carry process, supply and temperature, the derate covers on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]

set_output_delay $port_delay -clock clk [all_outputs]
set_input_delay $port_delay -clock clk [get_ports rst_n]

# rst_n is released asynchronously, as in the transistor generator. Every register
# it clears is legal whichever clock edge sees the release first, so it keeps a
# setup bound but no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
set_false_path -hold -from [get_ports rst_n]
