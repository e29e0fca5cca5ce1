# ------------------------------------------------------------------------------
# post_cts.tcl        timing repair after the clock tree
# ------------------------------------------------------------------------------

# SDC_FILE is unset at this stage, so the path comes from SEQ_SDC
set ::clock_tree_built 1
source $::env(SEQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
