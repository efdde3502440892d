# fujin_sar at 10 MHz

current_design fujin_sar

# The platform reads the synthesis target from this line
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# rst_n and cal_en from the link controller, launched on its own rising edge
# of the same clock. Both go through synchronisers, and rst_n also clears done.
set_input_delay -clock clk -max 20.0 [get_ports {rst_n cal_en}]
set_input_delay -clock clk -min 1.0 [get_ports {rst_n cal_en}]

# cmp settles within 10 ns of the falling clock edge, which starts the strobe
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# Outputs into the analog blocks
# The DACs and the tie switches settle from the rising edge to the strobe 50 ns
# later, so the codes and tie may take at most 2 ns of it. done and pre_en are
# levels, due 10 ns before the next edge.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] [get_ports {code[*] ccode[*] tie}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] ccode[*] tie}]
set_output_delay -clock clk -max 10.0 [get_ports {done pre_en}]
set_output_delay -clock clk -min 0.0 [get_ports {done pre_en}]

# strobe is clk's falling edge gated by deciding, and must follow that edge
# within 3 ns. The timer launches it from the falling edge as a clock path, so
# the check is moved onto that same edge. deciding, launched on the rising
# edge, is held to the same falling edge.
set_output_delay -clock clk -clock_fall -max -3.0 [get_ports strobe]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports strobe]
set_multicycle_path 0 -setup -fall_from [get_clocks clk] -to [get_ports strobe]
set_multicycle_path -1 -hold -fall_from [get_clocks clk] -to [get_ports strobe]

# Loads in pF, kit gates and wiring of the channel
set_load 0.020 [get_ports {code[*] ccode[*] pre_en tie}]
set_load 0.040 [get_ports done]
set_load 0.030 [get_ports strobe]
