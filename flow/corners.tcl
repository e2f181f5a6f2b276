# Worst paths at each corner

# Runs at the end of the flow's final report, on the routed design with its
# extracted parasitics and the flow's own SDC, derates included. Every path
# group is reported, so recovery and removal of the reset count too.
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report [file join $::env(REPORTS_DIR) 6_${corner}_${check}.rpt]
        report_checks -path_delay $delay -corner $corner -group_path_count 3 \
            -fields {slew cap fanout} -digits 4 > $report
        puts "Report of $check paths at the $corner corner written to $report"
    }
}
