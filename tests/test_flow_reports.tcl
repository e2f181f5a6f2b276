# Flow report readers

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root [file dirname $here]
source [file join $root flow reports.tcl]
set cases [file join $here cases]

harness::case "worst slack over both path groups, in either order" {
    harness::near [flow_reports::worst_slack [file join $cases flow_slack_groups.rpt]] -0.025 1e-9
    harness::near [flow_reports::worst_slack [file join $cases flow_slack_groups_swapped.rpt]] -0.025 1e-9
}

harness::case "a report without a slack fails" {
    harness::fails { flow_reports::worst_slack [file join $cases flow_slack_garbled.rpt] } "*holds no slack*"
}

harness::case "a missing report fails" {
    harness::fails { flow_reports::worst_slack [file join $cases no_such_report.rpt] } "*wrote no*"
}

harness::case "derate is the smallest of early and late" {
    harness::near [flow_reports::derate_pct [file join $cases flow_derate.sdc]] 5.0 1e-9
}

harness::case "derate split by delay kind" {
    harness::near [flow_reports::derate_pct [file join $cases flow_derate_split.sdc]] 4.0 1e-9
}

harness::case "derate missing on nets fails" {
    harness::fails { flow_reports::derate_pct [file join $cases flow_derate_no_net.sdc] } "*no early/net_delay*"
}

harness::case "late derate missing fails" {
    harness::fails { flow_reports::derate_pct [file join $cases flow_derate_early_only.sdc] } "*no late/cell_delay*"
}

harness::case "route violations from the metrics alone" {
    set count [flow_reports::route_violations [file join $cases flow_route.json] [file join $cases no_such_report.rpt]]
    if {$count != 0} { error "got $count" }
}

harness::case "route violations listed in the report count" {
    set count [flow_reports::route_violations [file join $cases flow_route.json] [file join $cases flow_route_drc.rpt]]
    if {$count != 2} { error "got $count" }
}

harness::case "metrics without a route count fail" {
    harness::fails {
        flow_reports::route_violations [file join $cases flow_route_no_count.json] [file join $cases flow_route_drc.rpt]
    } "*no count of route violations*"
}

harness::finish
