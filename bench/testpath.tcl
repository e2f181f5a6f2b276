#!/usr/bin/env tclsh
# Integrator 1 test-path bench: the deck bench/testpath.sp with merged fingers
# and KLU, reporting its progress

# The plain deck on the unmerged extraction did not finish its 13 clocks at
# ss_cold within 45 minutes in CI (design note "CI time-out with the extracted integrator in the test-mode record", section "Third run").

set root [pwd]
source [file join $root scripts deck.tcl]
source [file join $root scripts netlist.tcl]

set clocks 12

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    foreach built {clockgen bias levelup integ2} {
        set path [file join $root build wired $built.sp]
        if {![file readable $path]} { error "no $path: run make wired" }
    }

    # merge the extracted fingers, since this bench draws no mismatch
    set merged [file join $folder cells_merged.sp]
    lassign [netlist::merged_copy $header $netlist $merged] before after
    puts "testpath: $before MOS instances merged into $after"

    # put the models and cells in front of the deck, and run its transient
    # with KLU in steps that report progress
    set handle [open [file join $root bench testpath.sp]]
    set body [split [string map [list {$ROOT} $root] [read $handle]] \n]
    close $handle
    set run [lsearch -all -exact $body "tran 10n 5.0u"]
    if {[llength $run] != 1} { error "bench/testpath.sp must hold the line \"tran 10n 5.0u\" once" }
    set steps "option @SOLVER@\nstop when time = 100n\ntran 10n 5.0u\n[deck::progress_stops $clocks 4]"
    set body [lreplace $body $run $run $steps]
    set text "[lindex $body 0]\n.include \"$header\"\n.include \"$merged\"\n[join [lrange $body 1 end] \n]"

    # simulate, once more with the sparse solver if KLU stalls
    set deck [file join $folder testpath.sp]
    set log [file join $folder testpath.log]
    puts "testpath: $clocks clocks at $env(SIGNOFF_CORNER)"
    set started [clock milliseconds]
    deck::write $deck [string map {@SOLVER@ klu} $text]
    if {[catch {deck::run_batch $deck $log testpath} failure]} {
        if {![string match "*imestep too small*" $failure]} { error $failure }
        puts "testpath: the transient stalled (time step too small) with KLU, see testpath_first.log"
        puts "testpath: running again with the sparse solver"
        file rename -force $log [file join $folder testpath_first.log]
        deck::write $deck [string map {@SOLVER@ sparse} $text]
        deck::run_batch $deck $log testpath
    }
    puts "testpath: ngspice took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    # pass on the deck's figures
    set handle [open $log]
    set printed [read $handle]
    close $handle
    set found 0
    foreach line [split $printed \n] {
        if {[regexp {^(half_a_share|half_b_share|dac_step_v|half_error_pct) = (\S+)$} $line -> name value]} {
            puts "$name = $value"
            incr found
        }
    }
    if {$found != 4} { error "the deck printed $found of its 4 figures; see $log" }
} message]} {
    puts stderr "testpath: $message"
    exit 1
}
