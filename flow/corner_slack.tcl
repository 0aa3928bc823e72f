# Worst slack of each path group at each corner, on the final parasitics.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $path w]
close $handle
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $path a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $path
    }
}
