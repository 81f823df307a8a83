# ------------------------------------------------------------------------------
# seq_power.tcl  rm_seq average power at the typical corner
# ------------------------------------------------------------------------------
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set results $::env(SEQ_RESULTS)
set out     $::env(SEQ_STA)

# design
read_liberty $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $results/6_final.v
link_design rm_seq
read_spef $results/6_final.spef

# gated clock
# The 1 MHz clock runs for 5 cycles in each 100 us sample and is stopped
# otherwise. OpenSTA refuses an activity on a clock port, and power depends
# only on transitions per second, so the clock is declared at the period with
# the same average rate (100 us / 5 = 20 us). Every activity below is per one
# of those periods.
create_clock -name clk -period 20000 [get_ports clk]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# activities
# START pulses once a sample and DEC is taken as changing twice a sample, so
# both make 2 transitions in 5 periods. EN, STEP, FIRE_ARMED and IDLE make 2
# a sample as well. FLAG and HISTORY move only when the rail crosses, and are
# given the same 0.4 as a bound. RST_N stays high.
set_power_activity -input_ports [all_inputs -no_clocks] -activity 0.4 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
set_power_activity -pins [all_registers -output_pins] -activity 0.4 -duty 0.5

report_power -digits 6 > $out/power.rpt
