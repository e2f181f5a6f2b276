#!/usr/bin/env tclsh
# Slot trial for the whole-circuit records
#
# tclsh scripts/slot_trial.tcl FOLDER CLOCKS COPIES DECK...
# Each DECK is a whole-circuit deck that a bench wrote into its run folder.
# Every deck is cut to its power-up and CLOCKS clocks after it, COPIES copies
# of each run at once, and the CPU of the clocks after the power-up is read
# from /proc for every copy.

source [file join [file dirname [info script]] deck.tcl]

lassign $argv folder clocks copies
set decks [lrange $argv 3 end]
if {![string is integer -strict $clocks] || ![string is integer -strict $copies] || ![llength $decks]} {
    puts stderr "usage: tclsh scripts/slot_trial.tcl FOLDER CLOCKS COPIES DECK..."
    exit 2
}
set stop [expr {2e-6 + $clocks * $deck::period}]
set ticks [exec getconf CLK_TCK]
file mkdir $folder

# load the kit's compiled models as its own .spiceinit does, one thread a run
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set init "set num_threads=1\n"
foreach model {psp103 psp103_nqs r3_cmc mosvar} { append init "osdi [file join $models $model.osdi]\n" }

# cut each deck after its power-up
set runs {}
foreach source $decks {
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set cut {}
    set found 0
    foreach line $lines {
        if {[string match "option reltol=5e-4*" $line]} {
            lappend cut $line "echo record_started" "stop when time = $stop" resume quit .endc .end
            set found 1
            break
        }
        lappend cut $line
    }
    if {!$found} { error "$source has no record phase at reltol 5e-4" }
    set name [file tail [file dirname $source]]_[file rootname [file tail $source]]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        set run [file join $folder $name.$copy]
        file mkdir $run
        set handle [open [file join $run deck.sp] w]
        puts $handle [join $cut \n]
        close $handle
        set handle [open [file join $run .spiceinit] w]
        puts -nonewline $handle $init
        close $handle
        lappend runs $run
    }
}

# Whether a started process still runs (an unreaped child stays a zombie)
proc running {pid} {
    if {[catch {open /proc/$pid/stat} handle]} { return 0 }
    set state [lindex [split [read $handle]] 2]
    close $handle
    return [expr {$state ne "Z"}]
}

# CPU seconds of a running process
proc cpu {pid} {
    global ticks
    if {[catch {open /proc/$pid/stat} handle]} { return "" }
    set fields [split [read $handle]]
    close $handle
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
}

# start every copy at once
# The CPU at the end of the power-up is read when the log first shows the
# marker, and the total from time(1), so each run's clocks cost the difference.
set started [clock milliseconds]
set pids {}
foreach run $runs {
    lappend pids [exec sh -c "cd $run && exec /usr/bin/time -f 'cpu_total %U %S' -o cpu.txt stdbuf -oL ngspice -b deck.sp > run.log 2>&1" &]
}
puts "slot trial: [llength $runs] runs of $clocks clocks started"
set left [llength $runs]
array set start {}
while {$left} {
    after 1000
    set left 0
    foreach run $runs pid $pids {
        if {![running $pid]} { continue }
        incr left
        if {[info exists start($run)]} { continue }
        if {![catch {exec grep -l record_started [file join $run run.log]}]} {
            set child [lindex [exec pgrep -P $pid] 0]
            set start($run) [cpu $child]
        }
    }
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

# CPU a clock after the power-up
set total 0.0
foreach run $runs {
    set handle [open [file join $run cpu.txt]]
    set text [read $handle]
    close $handle
    if {![regexp {cpu_total ([0-9.]+) ([0-9.]+)} $text -> user system] || ![info exists start($run)] || $start($run) eq ""} {
        error "no CPU readings for $run"
    }
    set seconds [expr {$user + $system - $start($run)}]
    set total [expr {$total + $seconds}]
    puts [format "%-40s %6.1f s a clock" [file tail $run] [expr {$seconds / $clocks}]]
}
puts [format "slot trial: %d runs, wall %.0f s, mean %.2f s of CPU a clock" [llength $runs] $wall [expr {$total / $clocks / [llength $runs]}]]
