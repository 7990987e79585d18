# The flow's own metrics give only the worst slack over both corners.
proc corner_section {report title} {
    set stream [open $report a]
    puts $stream "\n[string repeat = 74]\n$title\n[string repeat - 74]"
    close $stream
}

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach side {max min} {
        corner_section $corner_report "$corner report_checks -path_delay $side"
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
    }
}

corner_section $corner_report check_setup
check_setup -verbose >> $corner_report
