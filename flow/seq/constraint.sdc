# Sequencer constraints, 100 kHz
current_design seq

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 2000 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 2000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Limits and derates
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
