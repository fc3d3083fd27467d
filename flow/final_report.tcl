# ============================================================================
# final_report.tcl: worst slack of each corner after routing
# ============================================================================

# The flow's own report gives the worst path over both corners. This hook
# runs in the same session, on the same extracted parasitics, and writes the
# slack of every path group at each corner apart.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report [open $corner_report a]
        puts $report "corner $corner $check"
        close $report
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $corner_report
    }
}
