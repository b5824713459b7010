# ============================================================================
# corner_slack.tcl   worst slack of each corner after routing
# ============================================================================

# With both corners in one session, CK875 takes the other corner's latency
# up to its divider (slow data against a fast strobe, and the reverse for
# hold), so each corner is timed in a session of its own on the final
# database, SDC and parasitics.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
    set ::env(SLACK_CORNER) $corner
    exec $::env(OPENROAD_EXE) -no_init -threads 1 -exit [file join [file dirname [info script]] corner_session.tcl] \
        > $::env(LOG_DIR)/6_corner_$corner.log 2>@1
}
