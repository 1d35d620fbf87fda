create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd and por are asynchronous: bounded by a quarter period, no hold check
set_max_delay 25 -ignore_clock_latency -from [get_ports {pd por}]
set_false_path -hold -from [get_ports {pd por}]

# preset and ready go to analog blocks, which act on them within the cycle
set_output_delay -max 50 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
