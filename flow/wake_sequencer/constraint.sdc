current_design wake_sequencer

# 20 MHz stage clock
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# enables reach the stage within four fifths of a period
set_output_delay -clock CLK -max 10 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# SLEEP and RST_N only clear the registers asynchronously. Their release is safe on any
# edge, because wake_meta and BIAS_EN synchronise it and the count holds while BIAS_EN
# is low. We keep a bound on the clear and drop its removal check.
set clear_inputs [get_ports {SLEEP RST_N}]
set_input_delay -clock CLK 0 $clear_inputs
set_max_delay 10 -ignore_clock_latency -from $clear_inputs
set_false_path -hold -from $clear_inputs
