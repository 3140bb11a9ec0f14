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

# start, from the chip's controller on clk
set_input_delay -clock clk -max 2.0 [get_ports start]
set_input_delay -clock clk -min 0.1 [get_ports start]

# macro side
# mem_clk is a clock at the macro, so we time the read against it. The register that drives it toggles on
# every clk edge of a read, and a divide-by-2 clock has the same edges, with the latency through the
# tree, the register and the port buffer worked out by the tool at each corner.
create_generated_clock -name mem_clk -source [get_ports clk] -divide_by 2 [get_ports mem_clk]
# The port is timed as a clock in the paths below, and this output delay only keeps check_setup clean.
set_output_delay -clock clk 0.0 [get_ports mem_clk]

# Each wire between the sequencer and the macro is budgeted at 0.15 ns, on top of the port load below.
# mem_q is valid at the macro 8 ns after CLK rises there (the specification's access limit) and reaches us
# one wire later, so 8.3 ns after mem_clk leaves. It is captured by the clk edge that ends the sense
# phase. Q holds until the next read senses, so it cannot change before mem_clk rises.
set_input_delay -clock mem_clk -max 8.3 [get_ports {mem_q[*]}]
set_input_delay -clock mem_clk -min 0.0 [get_ports {mem_q[*]}]

# The macro wants A 1 ns before CLK rises and 1 ns after it falls, at its pins, where both wires add the
# same delay. mem_addr leaves on the falling edge of clk in the middle of the precharge phase.
set_output_delay -clock mem_clk -max 1.0 [get_ports {mem_addr[*]}]
set_output_delay -clock mem_clk -clock_fall -min -1.0 -add_delay [get_ports {mem_addr[*]}]

# rst_n is released asynchronously. Every register keeps its reset value after the release except the
# start edge register, which can only fall, and a load needs start to rise after that, so the release
# needs no recovery or removal check. We keep only a one-period bound on the reset
# tree and drop its hold check. The unclocked input delay is there so that check_setup stays clean.
set_input_delay 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs to the sensor logic and the macro's power-down pin
set_output_delay -clock clk -max 2.0 [get_ports {load_valid load_addr[*] load_data[*] done mem_pd}]
set_output_delay -clock clk -min 0.0 [get_ports {load_valid load_addr[*] load_data[*] done mem_pd}]

# port loads: a kit buffer's input on the sensor side, and on the macro side the wire as well
set_load 0.01 [get_ports {load_valid load_addr[*] load_data[*] done}]
set_load 0.05 [get_ports {mem_pd mem_clk mem_addr[*]}]
