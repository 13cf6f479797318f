# Tuner constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 38.462 [get_ports ref_clk]
create_clock -name osc_div -period 7.143 [get_ports osc_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The osc_div counter reaches the reference side only through synchronisers and the ready handshake,
# and the reference side clears it through cal_en and its own reset synchroniser
set_clock_groups -asynchronous -group ref_clk -group osc_div

# rst_n clears the reset synchroniser at any time, and its release is timed at the second stage
set_false_path -from [get_ports rst_n]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [get_ports {start track target[*] q_back[*] manual fcode_pin[*] qcode_pin[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports against the mean clock arrival
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
