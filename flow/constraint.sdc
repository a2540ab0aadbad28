# Search logic constraints

source /opt/signoff/sdc.tcl

# Define the 50 MHz clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load the ports with kit buffers
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.003 [all_outputs]

# Give each port a fifth of the period. The inputs come from a kit buffer and the outputs
# drive kit buffers a short wire away in the same core, so this leaves them wide room. The
# early delays are zero, so hold is judged as if that buffer were instant.
set outside [at_mean_arrival clk]
set port_delay [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $port_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
