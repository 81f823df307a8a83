# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ------------------------------------------------------------------------------
# The flow's own repair after the tree is skipped. The SDC is read again here
# with the tree marked as built, so that repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
