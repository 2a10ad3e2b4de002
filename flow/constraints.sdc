# Controller clock and ports
create_clock -name clk100 -period 10.0 [get_ports clk100]
set_clock_uncertainty -setup 0.2 [get_clocks clk100]
set_clock_uncertainty -hold 0.05 [get_clocks clk100]

set flags [get_ports {up_seen dn_seen slow_seen fast_seen vc_low vc_high win_out trim_cmp}]
set bus [get_ports {we addr[*] wdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register port, clocked by clk100 outside
set_input_delay -clock clk100 -max 2.0 $bus
set_input_delay -clock clk100 -min 0.1 $bus

# The analog side takes the controls as levels, so a generous share of the period is left to it
set_output_delay -clock clk100 -max 2.0 [all_outputs]
set_output_delay -clock clk100 -min 0.0 [all_outputs]

# The flags are set by 200 MHz events and held until cleared here. They are asynchronous to clk100
# and are read only through the two-flop synchronisers, so the path into the first stage is false.
set_input_delay -clock clk100 0.0 $flags
set_false_path -from $flags -to [get_cells flags_meta*]

# Reset asserts asynchronously and is released through its own two-flop synchroniser
set_input_delay -clock clk100 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n] -to [get_cells reset_sync*]
