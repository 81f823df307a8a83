###############################################################################
# Created by write_sdc
###############################################################################
current_design rm_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {dec}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {dec}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {start}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {start}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {en}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fire}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fire}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {flag}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {flag}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {hys}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {hys}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {en}]
set_load -pin_load 0.0100 [get_ports {fire}]
set_load -pin_load 0.0100 [get_ports {flag}]
set_load -pin_load 0.0100 [get_ports {hys}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {dec}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
