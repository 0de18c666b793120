current_design pa_ctrl

# reference clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# en and rst_n are asynchronous to clk, so their paths are bounded by a delay instead of an input budget.
# Only the first synchroniser stage can see en change at an edge, since the other flops keep their cleared value until it has passed.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# bias_on, drv_on, kick and slice_on must reach the analog blocks within 2 ns of en, kit buffers included
set_max_delay 1.5 -from [get_ports {en rst_n}] -to [get_ports {bias_on drv_on kick slice_on[*]}]

# en stays a data input rather than a clock, since it also reaches the synchroniser and the clock gate as data.
# The latches that hold pwr are opened by en and rst_n, so STA ends pwr's paths at their D pins and times neither
# their enable nor their Q. pwr must be stable from 3 ns before en rises to 3 ns after, so half
# of that is given to pwr to reach the latches, setup included, and the rest to the latch and the decode.
set_max_delay 1.5 -from [get_ports {pwr[*]}] -to [all_registers -level_sensitive -data_pins]

set_output_delay -clock clk -max 5.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
