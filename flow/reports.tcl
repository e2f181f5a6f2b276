# Flow report readers

namespace eval flow_reports {}

# Read a whole file, failing when the flow did not write it
proc flow_reports::slurp {path} {
    if {![file readable $path]} { error "the flow wrote no [file tail $path] ($path)" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack over every path group of one report_checks report
proc flow_reports::worst_slack {path} {
    set slacks [regexp -all -line -inline {^\s*(-?[0-9]+(?:\.[0-9]+)?)\s+slack \((?:MET|VIOLATED)\)\s*$} [slurp $path]]
    if {[llength $slacks] == 0} { error "[file tail $path] holds no slack" }
    set worst {}
    foreach {line value} $slacks {
        if {$worst eq {} || $value < $worst} { set worst $value }
    }
    return $worst
}

# Smallest derate of an SDC in percent, over early and late, cell and net delays
proc flow_reports::derate_pct {path} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {![regexp {^\s*set_timing_derate\s+(.*)$} $line -> arguments]} continue
        set factor [lindex $arguments end]
        if {![string is double -strict $factor]} { error "unreadable derate: $line" }
        if {"-early" in $arguments} {
            set pct [expr {(1.0 - $factor) * 100.0}]
            set side early
        } elseif {"-late" in $arguments} {
            set pct [expr {($factor - 1.0) * 100.0}]
            set side late
        } else {
            error "derate without -early or -late: $line"
        }

        # A derate that names no kind of delay applies to all of them
        set kinds {}
        foreach kind {cell_delay net_delay} {
            if {"-$kind" in $arguments} { lappend kinds $kind }
        }
        if {$kinds eq {} && "-cell_check" ni $arguments} { set kinds {cell_delay net_delay} }
        foreach kind $kinds { dict lappend found $side/$kind $pct }
    }
    set smallest {}
    foreach key {early/cell_delay early/net_delay late/cell_delay late/net_delay} {
        if {![dict exists $found $key]} { error "[file tail $path] sets no $key derate" }
        foreach pct [dict get $found $key] {
            if {$smallest eq {} || $pct < $smallest} { set smallest $pct }
        }
    }
    return $smallest
}

# Violations left by detailed routing, from its metrics and its report
proc flow_reports::route_violations {metrics_path report_path} {
    set metrics [slurp $metrics_path]
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> count]} {
        error "[file tail $metrics_path] gives no count of route violations"
    }
    if {[file exists $report_path]} {
        set listed [regexp -all -line {^\s*violation type:} [slurp $report_path]]
        if {$listed > $count} { set count $listed }
    }
    return $count
}
