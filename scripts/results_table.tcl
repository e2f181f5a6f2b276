#!/usr/bin/env tclsh
# Results table of a sign-off run, one column a corner, in Markdown
# usage: tclsh scripts/results_table.tcl VALUES.csv LIMITS.toml...

lassign $argv values_path
set limit_paths [lrange $argv 1 end]
if {$values_path eq "" || [llength $limit_paths] == 0} {
    puts stderr "usage: results_table.tcl VALUES.csv LIMITS.toml..."
    exit 2
}

# Read every [[spec]] row's name, bound, unit and stretch flag
set rows {}
set limits [dict create]
foreach path $limit_paths {
    if {![file readable $path]} { puts stderr "results_table: cannot read $path"; exit 1 }
    set handle [open $path]
    set current ""
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            set current [expr {$line eq {[[spec]]} ? "spec" : ""}]
            set name ""
            continue
        }
        if {$current ne "spec"} continue
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend rows $name
            dict set limits $name [dict create bound "" unit "" stretch 0]
        } elseif {$name ne "" && [regexp {^(min|max)\s*=\s*(\S+)} $line -> kind value]} {
            dict set limits $name bound "[expr {$kind eq "min" ? "at least" : "at most"}] $value"
        } elseif {$name ne "" && [regexp {^unit\s*=\s*"([^"]*)"} $line -> unit]} {
            dict set limits $name unit $unit
        } elseif {$name ne "" && [regexp {^stretch\s*=\s*true} $line]} {
            dict set limits $name stretch 1
        }
    }
    close $handle
}

# Read the run's figures, row by row and corner by corner
if {![file readable $values_path]} { puts stderr "results_table: cannot read $values_path"; exit 1 }
set handle [open $values_path]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} { puts stderr "results_table: unexpected header '$header'"; exit 1 }
set figures [dict create]
while {[gets $handle line] >= 0} {
    if {$line eq ""} continue
    set fields [split $line ,]
    if {[llength $fields] != 5} { puts stderr "results_table: garbled line '$line'"; exit 1 }
    lassign $fields row where value
    set corner [lindex $where 0]
    set point [lrange $where 1 end]
    dict lappend figures $row $corner [expr {$point eq "" ? $value : "$value ([join $point { }])"}]
}
close $handle

# Print one line a row, with every figure of each corner
set corners {tt ss_cold ff_hot}
puts "| Row | Limit | tt | ss_cold | ff_hot |"
puts "|---|---|---|---|---|"
foreach row $rows {
    set limit [dict get $limits $row]
    set bound "[dict get $limit bound] [dict get $limit unit]"
    if {[dict get $limit stretch]} { append bound " (stretch)" }
    set cells {}
    foreach corner $corners {
        set values {}
        if {[dict exists $figures $row]} {
            foreach {where value} [dict get $figures $row] {
                if {$where eq $corner} { lappend values $value }
            }
        }
        lappend cells [expr {[llength $values] ? [join $values {, }] : "-"}]
    }
    puts "| $row | [string trim $bound] | [join $cells { | }] |"
}
