# Aarix sequencer on the 40 MHz chip clock
current_design sequencer

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# asynchronous inputs
# enable and rst_n change at any time. They clear the flops asynchronously and reach the clock through the
# synchroniser, so they keep a one-period bound on their delay and have no hold or removal check.
set asynchronous [get_ports {enable rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 25 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# test is set before enable rises and is held while the channel runs
set_false_path -from [get_ports test]

# bias_en, settle, inject and ready drive analog blocks, which take them without a clock
set_false_path -to [all_outputs]
