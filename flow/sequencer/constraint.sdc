# autoload_sequencer: 100 MHz, times in ns and loads in pF
current_design autoload_sequencer

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# start, from the chip's controller on clk
set_input_delay -clock clk -max 2.0 [get_ports start]
set_input_delay -clock clk -min 0.1 [get_ports start]

# mem_q is valid 8 ns after mem_clk rises (the specification's access limit). mem_clk leaves the
# block at most 1.0 ns after its clk edge (0.88 ns at the slow corner on the routed block, through
# the tree, its register and the port buffer), so mem_q is valid 9.0 ns after that edge and is
# captured on the next one. Q then holds through the following precharge, a whole period, so we
# can safely take the earliest mem_clk rise (0.33 ns at the fast corner) as the hold bound.
set_input_delay -clock clk -max 9.0 [get_ports {mem_q[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {mem_q[*]}]

# rst_n is released asynchronously, and every register keeps its reset value while start is low,
# so the release needs no recovery or removal check. We keep only a one-period bound on the reset
# tree and drop its hold check. The unclocked input delay is there so that check_setup stays clean.
set_input_delay 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs to the sensor logic and the macro's control pins
set_output_delay -clock clk -max 2.0 [get_ports {load_valid load_addr[*] load_data[*] done mem_pd mem_clk}]
set_output_delay -clock clk -min 0.0 [get_ports {load_valid load_addr[*] load_data[*] done mem_pd mem_clk}]

# mem_addr leaves on the falling edge, half a period ahead of the rising edge that raises mem_clk.
# The macro wants A 1 ns before CLK rises and 1 ns after it falls, and mem_clk falls up to 1.0 ns
# after its clk edge, hence a hold bound 2 ns after that edge.
set_output_delay -clock clk -max 1.0 [get_ports {mem_addr[*]}]
set_output_delay -clock clk -min -2.0 [get_ports {mem_addr[*]}]
