#!/usr/bin/env tclsh
# Whole-modulator test-mode bench

set root [pwd]
source [file join $root scripts deck.tcl]
source [file join $root scripts netlist.tcl]

set clocks 272

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    foreach built {build/wired/kowsig.sp build/kit/sg13g2_buf_2.sp build/stimgen.vvp} {
        if {![file readable [file join $root $built]]} { error "no $built: run make build" }
    }

    # merge the extracted fingers, since this record draws no mismatch
    set merged [file join $folder cells_merged.sp]
    lassign [netlist::merged_copy $header $netlist $merged] before after
    puts "testmode: $before MOS instances merged into $after"

    # write the deck around the circuit of bench/testmode.sp
    set handle [open [file join $root bench testmode.sp]]
    set body [split [string map [list {$ROOT} $root] [read $handle]] \n]
    close $handle
    set end [lsearch -exact $body .end]
    if {$end < 0} { error "bench/testmode.sp has no .end line" }
    set data [file join $folder testmode.dat]
    set text "[lindex $body 0]\n.include \"$header\"\n.include \"$merged\"\n"
    append text [join [lrange $body 1 [expr {$end - 1}]] \n]
    append text "
.save v(bs) v(stim_a) v(stim_b)
* The whole circuit's operating point does not converge, so the record is a
* power-up. It runs at reltol 1e-4 through the supply ramp and 5e-4 after it,
* because looser tolerances stall with \"timestep too small\".
.tran 10n [deck::stop_time $clocks] uic
.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device
* is in it, and at trtol 1 this record took far more than an hour. The
* stimulus generator changes its outputs only after CLK edges, where the
* clock source already sets breakpoints, so the analog part keeps the default
* trtol of the conversion records.
set xtrtol=7
option reltol=1e-4
option klu
stop when time = 2u
run
option reltol=5e-4
[deck::progress_stops $clocks 16]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata $data v(bs) v(stim_a) v(stim_b)
.endc
.end
"
    set deck [file join $folder testmode.sp]
    deck::write $deck $text

    # simulate in the run folder, then measure the tone
    puts "testmode: $clocks clocks at $env(SIGNOFF_CORNER)"
    set started [clock milliseconds]
    deck::run_batch $deck [file join $folder testmode.log] testmode
    puts "testmode: ngspice took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    puts -nonewline [exec tclsh [file join $root bench testmode_post.tcl] 2>@1]
} message]} {
    puts stderr "testmode: $message"
    exit 1
}
