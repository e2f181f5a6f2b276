# Deck helpers shared by the command benches

namespace eval deck {
    variable period 390.625e-9
    variable first_edge 50e-9
    variable ramp 1e-6
}

# Read a required environment value
proc deck::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "deck: \$$name is not set" }
    return $::env($name)
}

# Write a file
proc deck::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Check an ngspice log for errors
proc deck::check_log {path} {
    if {![file readable $path]} { error "deck: no ngspice log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        foreach pattern {{^\s*(Error|ERROR)\M} {[Tt]imestep too small} {simulation\(s\) aborted} {^Fatal}} {
            if {[regexp -- $pattern $line]} {
                error "deck: ngspice failed ([string trim $line]); see $path"
            }
        }
    }
    return $text
}

# Run ngspice in batch on a deck

# Every line goes to the log as ngspice writes it. With a label, the deck's
# own "progress:" lines are also printed under that label while it runs.
proc deck::run_batch {deck log {label ""}} {
    set command [list ngspice -b $deck]
    if {[auto_execok stdbuf] ne ""} { set command [linsert $command 0 stdbuf -oL] }
    set pipe [open |[concat $command {2>@1}] r]
    set handle [open $log w]
    set stalled ""
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {$label ne "" && [regexp {^progress: (.*)} $line -> text]} {
            puts "$label: $text"
            flush stdout
        }

        # stop at the first stall, because a later resume would start the
        # transient again from time zero
        if {[regexp {[Tt]imestep too small} $line]} {
            set stalled [string trim $line]
            catch {exec kill {*}[pid $pipe]}
            break
        }
    }
    close $handle
    if {$stalled ne ""} {
        catch {close $pipe}
        error "deck: ngspice stalled ($stalled); see $log"
    }
    if {[catch {close $pipe} message]} {
        check_log $log
        error "deck: ngspice on $deck ended with an error: $message; see $log"
    }
    return [check_log $log]
}

# Control lines that resume a stopped transient and report every few clocks
proc deck::progress_stops {clocks every} {
    variable period
    variable first_edge
    if {$every < 1} { error "deck: progress every $every clocks" }
    set lines {}
    for {set clock $every} {$clock < $clocks} {incr clock $every} {
        set time [expr {$first_edge + ($clock + 0.25) * $period}]
        lappend lines "delete all" "stop when time = $time" resume "echo \"progress: $clock of $clocks clocks\""
    }
    lappend lines "delete all" resume "echo \"progress: $clocks of $clocks clocks\""
    return [join $lines \n]
}

# Supplies, references and clock through their source impedances

# The supplies ramp up from zero over the first microsecond and the transient
# starts with uic, because the whole circuit's operating point does not
# converge (capacitor-only summing nodes, latches). The record is a real
# power-up, and the warm-up clocks cover it. The board's reference is already
# up, so its pin capacitors start charged rather than settling for microseconds.
proc deck::sources {} {
    variable period
    variable first_edge
    set high [expr {$period / 2 - 1e-9}]
    return [string map [list @PERIOD@ $period @HIGH@ $high @EDGE@ $first_edge @RAMP@ $deck::ramp] {
* supplies through 1 ohm, decoupled at the pins as on the board
vsupply supply 0 pwl(0 0 @RAMP@ {vdd})
rsupply supply vdda 1
cvdda vdda 0 100n
vdigital digital 0 pwl(0 0 @RAMP@ {vddd})
rdigital digital vddd 1
cvddd vddd 0 100n

* references from one 1 V source on two paths, up before the macro
vreference reference 0 1.0
rvref reference vref 10
cvref vref 0 100n ic=1.0
rvreft reference vreft 10
cvreft vreft 0 100n ic=1.0

* clock through 50 ohm, 1 ns edges, high is PH1
vclock clock_source 0 pulse(0 {vddd} @EDGE@ 1n 1n @HIGH@ @PERIOD@)
rclock clock_source clk 50
}]
}

# Instants at one point of each clock, as a fraction of the period after CLK rises
proc deck::instants {first count fraction} {
    variable period
    variable first_edge
    set result {}
    for {set k $first} {$k < $first + $count} {incr k} {
        lappend result [expr {$first_edge + ($k + $fraction) * $period}]
    }
    return $result
}

# Sampling instants late in PH2, after the strobe of that clock
proc deck::bit_instants {first count} {
    return [instants $first $count 0.9]
}

# Instants at the end of each PH1, where integrator 1 holds
proc deck::hold_instants {first count} {
    return [instants $first $count 0.45]
}

# End of a record of some clocks
proc deck::stop_time {clocks} {
    variable period
    variable first_edge
    return [expr {$first_edge + $clocks * $period + 20e-9}]
}
