# ------------------------------------------------------------------------------
# final_sta.tcl        slow and fast timing of the routed sequencer
# ------------------------------------------------------------------------------

set results $::env(SEQ_RESULTS)
set logs    $::env(SEQ_LOGS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ==== Design and corners ======================================================
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# The flow extracts one parasitic set, and both corners use it.
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

set ::clock_tree_built 1
source $::env(SEQ_SDC)

# Loads set by the SDC are timed only once the parasitics are read again.
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

# ==== Reports =================================================================
check_setup -verbose
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
}
report_checks -from [get_ports RST_N] -path_delay max

# ==== Figures =================================================================
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
    error "no slack found"
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]

# Detailed-route DRC count from the route step's metrics
set handle [open $logs/5_2_route.json]
set metrics [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $metrics -> count]} {
    error "route metrics hold no DRC count"
}
puts "violations = $count"
