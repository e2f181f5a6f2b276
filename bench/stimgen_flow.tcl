#!/usr/bin/env tclsh
# Stimulus generator through the stock OpenROAD flow

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow]
}
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}

source [file join $root flow reports.tcl]

if {[catch {
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set started [clock seconds]

    # run the flow on one thread, showing each stage as it starts
    puts "stimgen_flow: ORFS from $flow_home into $work, log in $log"
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work KOWSIG_ROOT=$root NUM_CORES=1 finish]
    set output [open $log w]
    set pipe [open "|$command 2>@1" r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "stimgen_flow: [expr {[clock seconds] - $started}] s, stage $stage"
        }
    }
    close $output
    if {[catch {close $pipe} failure]} { error "the flow failed, see $log" }
    puts "stimgen_flow: the flow took [expr {[clock seconds] - $started}] s of wall time"

    set reports [file join $work reports ihp-sg13g2 stimgen base]
    set results [file join $work results ihp-sg13g2 stimgen base]
    set logs [file join $work logs ihp-sg13g2 stimgen base]

    # route violations after the last detailed routing pass
    set violations [flow_reports::route_violations [file join $logs 5_2_route.json] [file join $reports 5_route_drc.rpt]]

    # worst slack at each corner, and the derate the flow timed with
    set figures [list route_violations $violations]
    foreach corner {slow fast} {
        foreach check {setup hold} {
            lappend figures ${check}_slack_${corner}_ns [flow_reports::worst_slack [file join $reports 6_${corner}_${check}.rpt]]
        }
    }
    lappend figures derate_pct [format %.2f [flow_reports::derate_pct [file join $results 6_final.sdc]]]

    foreach {name value} $figures { puts "$name = $value" }
} failure]} {
    puts "stimgen_flow: $failure"
    exit 1
}
