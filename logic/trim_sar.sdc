# Trim search logic constraints
current_design trim_sar

# bench clock, 50 kHz
create_clock -name clk -period 20000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets, a tenth of the period
set controls [get_ports {rst_n start load stored[*]}]
set_input_delay -clock clk -max 2000 $controls
set_input_delay -clock clk -min 0 $controls
set_output_delay -clock clk -max 2000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# The comparator is fired by cmp_clk from the falling edge, so its decision counts from that edge.
set_input_delay -clock clk -clock_fall -max 1000 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# 5% derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
