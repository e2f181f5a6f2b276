#!/usr/bin/env tclsh
# Whole-modulator run with its plot

source [file join [file dirname [file normalize [info script]]] plot_sim.tcl]

lassign $argv folder image
set command [lrange $argv 2 end]
if {![llength $command]} {
    puts stderr "usage: sim.tcl RUN_FOLDER IMAGE.png SIGNOFF_COMMAND..."
    exit 2
}

# Relay signoff's own output
proc relay {pipe} {
    if {[gets $pipe line] >= 0} {
        follow $::folder
        puts $line
    } elseif {[eof $pipe]} {
        fileevent $pipe readable {}
        set ::finished 1
    }
}

# Print what the benches have added to their logs

# signoff keeps a command bench's output in the run's command.log until the
# bench ends, so the log is followed here to show the clocks done.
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
        dict incr offsets $log [expr {[string length [encoding convertto utf-8 [string range $text 0 $end]]]}]
    }
    flush stdout
}

proc poll {folder} {
    follow $folder
    after 5000 [list poll $folder]
}

# Run signoff and follow its bench logs
set offsets [dict create]
puts "sim: [join $command]"
set pipe [open |[concat $command {2>@1}] r]
fconfigure $pipe -blocking 0 -buffering line
fileevent $pipe readable [list relay $pipe]
after 5000 [list poll $folder]
vwait finished
fconfigure $pipe -blocking 1
set status [catch {close $pipe}]
follow $folder

# Draw the plot whatever the verdict
if {[catch {
    set data [plot::record $folder]
    puts "sim: plotting $data"
    plot::draw [plot::table $data 5e-9] $image
    puts "sim: wrote $image"
} message]} {
    puts stderr "sim: no plot: $message"
    exit 1
}
if {$status} { puts "sim: signoff sim did not sign this run off (exit status 1); its verdict is above" }
exit $status
