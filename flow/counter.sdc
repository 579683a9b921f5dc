# CLOCK
create_clock -name clk -period 10 [get_ports clk]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max 2 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# hit (the discriminator) and rst_n are asynchronous to clk. The synchroniser takes hit, and
# at the reset's release every register but hit_s1 already holds its next value. A bound of
# half a period keeps both wires short, and no hold check applies.
set_input_delay 0 -clock clk [get_ports {hit rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {hit rst_n}]
set_false_path -hold -from [get_ports {hit rst_n}]
