source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc $::env(JOLCG_FLOW_SDC)

# an unconstrained port or endpoint would leave paths out of the worst slack
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts stderr $problems
    exit 1
}

set report $::env(REPORTS_DIR)/6_final_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 3 >> $report
    }
}
