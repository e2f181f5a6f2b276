#!/usr/bin/env tclsh
# Spectra of the model bench's records

lassign $argv folder image
set command [lrange $argv 2 end]
if {$image eq ""} {
    puts stderr "usage: model_plot.tcl RUN_FOLDER IMAGE.png \[SIGNOFF_COMMAND...\]"
    exit 2
}

# Print what the bench has added to its log

# signoff keeps a command bench's output in command.log until the bench
# ends, so the log is followed here to show the progress.
proc follow {folder} {
    global offsets
    foreach log [lsort [glob -nocomplain -directory $folder -type f spec/*/*/command.log]] {
        if {![dict exists $offsets $log]} { dict set offsets $log 0 }
        set handle [open $log]
        seek $handle [dict get $offsets $log]
        set text [read $handle]
        close $handle
        set end [string last \n $text]
        if {$end < 0} continue
        foreach line [split [string range $text 0 [expr {$end - 1}]] \n] { puts "  $line" }
        dict incr offsets $log [string length [encoding convertto utf-8 [string range $text 0 $end]]]
    }
    flush stdout
}

proc relay {pipe} {
    if {[gets $pipe line] >= 0} {
        follow $::folder
        puts $line
    } elseif {[eof $pipe]} {
        fileevent $pipe readable {}
        set ::finished 1
    }
}

proc poll {folder} {
    follow $folder
    after 5000 [list poll $folder]
}

# Run signoff, if given, and follow the bench log
set status 0
if {[llength $command]} {
    set offsets [dict create]
    puts "model_plot: [join $command]"
    set pipe [open |[concat $command {2>@1}] r]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list relay $pipe]
    after 5000 [list poll $folder]
    vwait finished
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    follow $folder
}

# Draw the plot whatever the verdict
if {[catch {
    # find the newest spectra of the run
    set found [lsort [glob -nocomplain -directory $folder -type f */*/*/sndr.spectrum]]
    if {![llength $found]} { error "no sndr.spectrum under $folder: the model bench did not reach its records" }
    set sndr [lindex $found end]
    set test [file join [file dirname $sndr] test0.spectrum]
    set plots "'$sndr' using 1:2 with lines title 'normal mode, -3 dBFS'"
    if {[file exists $test]} { append plots ", '$test' using 1:2 with lines title 'test mode, -6 dBFS, DELAY 7'" }
    puts "model_plot: plotting $sndr"

    # draw both records on a log frequency axis
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (Debian package gnuplot-nox)" }
    file mkdir [file dirname $image]
    exec gnuplot << "set terminal pngcairo size 900,500 font ',10'
set output '$image'
set logscale x
set xrange \[100:100000\]
set yrange \[-160:0\]
set xlabel 'frequency (Hz)'
set ylabel 'bin power (dB against a full-scale sine)'
set arrow from 10000, graph 0 to 10000, graph 1 nohead dashtype 2
set key top left
plot $plots
"
    if {![file exists $image] || [file size $image] == 0} { error "gnuplot wrote no $image" }
    puts "model_plot: wrote $image"
} message]} {
    puts stderr "model_plot: $message"
    exit 1
}
if {$status} { puts "model_plot: signoff sim did not sign this run off (exit status 1); its verdict is above" }
exit $status
