# pw_corr timing constraints
# the comparator's clock, 8 MHz
create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {d rst_n addr[*]}]
set_load 0.01 [all_outputs]

# DOUT from CLK rising (DR7)
# cmpdly: 10.4, 2.27 ns
set_input_delay -clock clk -max 20.0 [get_ports d]
set_input_delay -clock clk -min 2.0 [get_ports d]

# rst_n: released after CLK rising
set_input_delay -clock clk -max 50.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# addr: a strap, static while clk runs
set_input_delay -clock clk 0.0 [get_ports {addr[*]}]
set_false_path -from [get_ports {addr[*]}]

# host samples on CLK rising
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
