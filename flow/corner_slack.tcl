# ============================================================================
# corner_slack.tcl  worst slack of each path group at each corner
# ============================================================================

# Runs after the flow's final report, on the routed design with its
# extracted parasitics. The stock report gives setup at the slow corner and
# hold at the fast one only; this one gives both at both.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete $report

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
    }
}

set handle [open $report a]
puts $handle "check_setup"
close $handle
check_setup -verbose >> $report

set handle [open $report a]
puts $handle "end"
close $handle
