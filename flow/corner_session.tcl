# ============================================================================
# corner_session.tcl   routed timing with one corner loaded
# ============================================================================

set corner   $::env(SLACK_CORNER)
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt

foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb

# The final report reads the SDC under this name, and 6_final.sdc is copied
# from the same file once the report is done
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach delay {max min} {
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "finish $corner report_checks -path_delay $delay"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $delay -format slack_only >> $filename
}
