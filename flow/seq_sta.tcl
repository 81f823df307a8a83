# ------------------------------------------------------------------------------
# seq_sta.tcl  routed rm_seq timing at the slow and fast corners
# ------------------------------------------------------------------------------
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set results $::env(SEQ_RESULTS)
set out     $::env(SEQ_STA)

# design and corners
define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog $results/6_final.v
link_design rm_seq

# constraints and parasitics
# The flow writes one SPEF from its nominal extraction, so both corners read it.
set ::clock_tree_built 1
read_sdc $::env(SEQ_ROOT)/flow/rm_seq.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
write_sdc -no_timestamp $out/applied.sdc

# slack reports
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 4 > $out/setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 4 > $out/hold_$corner.rpt
}
check_setup -verbose > $out/check_setup.rpt
