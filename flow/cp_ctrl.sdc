current_design cp_ctrl

# clocks
create_clock -name bus_clk -period 10.0 [get_ports bus_clk]
create_clock -name ref_clk -period 61.095 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only through the two-flop synchronisers and the word held until the acknowledge
# returns, and the pins are read back on bus_rdata only while they are steady, so no path between
# the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks bus_clk] -group [get_clocks ref_clk]

# bus port
set bus_inputs [get_ports {bus_write bus_addr[*] bus_wdata[*] fuse_trim[*]}]
set bus_outputs [get_ports {bus_rdata[*] bus_ready}]
set_input_delay -clock bus_clk -max 4.0 $bus_inputs
set_input_delay -clock bus_clk -min 0.5 $bus_inputs
set_output_delay -clock bus_clk -max 4.0 $bus_outputs
set_output_delay -clock bus_clk -min 0.0 $bus_outputs

# pump control pins, due before the next rising edge of ref_clk
set pins [get_ports {pin_range[*] pin_trim[*] pin_tm_up pin_tm_dn}]
set_output_delay -clock ref_clk -max 10.0 $pins
set_output_delay -clock ref_clk -min 0.0 $pins

# The reset is asserted asynchronously and released through a synchroniser in each domain, so its
# own timing is not checked.
set_input_delay -clock bus_clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
