#!/usr/bin/env tclsh
# Plot a modulator run

source [file join [file dirname [info script]] measure.tcl]

lassign $argv folder image
if {$image eq ""} { puts stderr "usage: plot_sim.tcl RUN_FOLDER IMAGE.png"; exit 2 }
set found [lsort [glob -nocomplain -directory $folder -type f */*/*/modulator.dat */*/*/*/modulator.dat]]
if {![llength $found]} { puts stderr "plot_sim: no modulator.dat under $folder"; exit 1 }
set data [lindex $found end]
puts "plot_sim: $data"

# reduce to one point every 5 ns for the plot
set columns [measure::read_wrdata $data]
set times [measure::column $columns time]
set instants {}
for {set t [lindex $times 0]} {$t < [lindex $times end]} {set t [expr {$t + 5e-9}]} { lappend instants $t }
set bs [measure::sample $times [measure::column $columns v(bs)] $instants]
set outp [measure::sample $times [measure::column $columns v(xdut.out1p)] $instants]
set outn [measure::sample $times [measure::column $columns v(xdut.out1n)] $instants]
file mkdir [file dirname $image]
set table [file rootname $image].txt
set handle [open $table w]
foreach t $instants b $bs p $outp n $outn { puts $handle "[expr {$t * 1e6}] $b [expr {$p - $n}]" }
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
puts "plot_sim: wrote $image"
