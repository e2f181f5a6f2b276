#!/usr/bin/env tclsh
# Trim transfer plot from the trim bench's sample logs
# usage: tclsh scripts/trim_plot.tcl OUTPUT.png SAMPLE_LOG...

lassign $argv output
set logs [lrange $argv 1 end]
if {$output eq "" || [llength $logs] == 0} {
    puts stderr "usage: trim_plot.tcl OUTPUT.png SAMPLE_LOG..."
    exit 2
}

# collect the offset of every code at 27 C, sample by sample
file mkdir [file join build plots]
set table [file join build plots trim_transfer.dat]
set handle [open $table w]
set plots {}
set index 0
foreach log $logs {
    if {![file readable $log]} { puts stderr "trim_plot: cannot read $log"; exit 1 }
    set channel [open $log]
    set points [dict create]
    set sample ""
    while {[gets $channel line] >= 0} {
        regexp {sample (\d+) at} $line -> sample
        if {[regexp {^trim: code (-?\d+) offset (-?[0-9.]+) mV} $line -> code offset]} {
            dict set points $code $offset
        }
    }
    close $channel
    if {[dict size $points] < 3} { puts stderr "trim_plot: fewer than three codes in $log"; exit 1 }
    puts $handle "# sample $sample"
    foreach code [lsort -integer [dict keys $points]] {
        puts $handle "$code [dict get $points $code]"
    }
    puts $handle "\n"
    lappend plots "'$table' index $index using 1:2 with linespoints title 'sample $sample'"
    incr index
}
close $handle

# draw it
set script [file join build plots trim_transfer.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,420 font ',10'
set output '$output'
set xlabel 'trim code (sign and magnitude)'
set ylabel 'input-referred offset (mV)'
set grid
set key top left
plot [join $plots {, }]"
close $handle
exec gnuplot $script
puts "trim_plot: wrote $output from [llength $logs] samples"
