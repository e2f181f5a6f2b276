#!/usr/bin/env tclsh
# Plot a modulator run

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot {}

# Find the newest conversion record under a signoff run folder
proc plot::record {folder} {
    set found [lsort [glob -nocomplain -directory $folder -type f */*/*/modulator.dat */*/*/*/modulator.dat]]
    if {![llength $found]} { error "plot_sim: no modulator.dat under $folder" }
    return [lindex $found end]
}

# Reduce a record to one row every step seconds: time in us, BS, integrator 1

# Returns the table's rows, each a list of time, bitstream level and
# integrator 1's differential output.
proc plot::table {data step} {
    if {$step <= 0} { error "plot_sim: step must be positive" }
    set columns [measure::read_wrdata $data]
    set times [measure::column $columns time]
    set instants {}
    for {set t [lindex $times 0]} {$t <= [lindex $times end]} {set t [expr {$t + $step}]} { lappend instants $t }
    set bs [measure::sample $times [measure::column $columns v(bs)] $instants]
    set outp [measure::sample $times [measure::column $columns v(xdut.out1p)] $instants]
    set outn [measure::sample $times [measure::column $columns v(xdut.out1n)] $instants]
    set rows {}
    foreach t $instants b $bs p $outp n $outn { lappend rows [list [expr {$t * 1e6}] $b [expr {$p - $n}]] }
    return $rows
}

# Write the table and draw it with gnuplot
proc plot::draw {rows image} {
    if {[auto_execok gnuplot] eq ""} { error "plot_sim: gnuplot is not installed (Debian package gnuplot-nox)" }
    file mkdir [file dirname $image]
    set table [file rootname $image].txt
    set handle [open $table w]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
    set script "set terminal pngcairo size 900,500 font ',10'
set output '$image'
set multiplot layout 2,1
set ylabel 'integrator 1 (V, differential)'
set xlabel ''
plot '$table' using 1:3 with lines notitle
set ylabel 'BS (V)'
set xlabel 'time (us)'
plot '$table' using 1:2 with steps notitle
unset multiplot
"
    exec gnuplot << $script
    if {![file exists $image] || [file size $image] == 0} { error "plot_sim: gnuplot wrote no $image" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv folder image
    if {$image eq ""} { puts stderr "usage: plot_sim.tcl RUN_FOLDER IMAGE.png"; exit 2 }
    if {[catch {
        set data [plot::record $folder]
        puts "plot_sim: reading $data"
        plot::draw [plot::table $data 5e-9] $image
        puts "plot_sim: wrote $image"
    } message]} {
        puts stderr $message
        exit 1
    }
}
