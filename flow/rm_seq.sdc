# ------------------------------------------------------------------------------
# rm_seq.sdc  constraints of the sample sequencer
# ------------------------------------------------------------------------------
current_design rm_seq

# clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs
set_input_delay  -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay  -min 0.0                         -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0                         -clock clk $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
