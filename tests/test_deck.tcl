# Deck helper tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts deck.tcl]

harness::case "a clean log passes" {
    set text [deck::check_log [file join $here cases clean.log]]
    if {![string match "*Data Rows*" $text]} { error "log text not returned" }
}

harness::case "a stalled transient fails and says why" {
    harness::fails { deck::check_log [file join $here cases stalled.log] } "*imestep too small*"
}

harness::case "an error line fails and is quoted" {
    harness::fails { deck::check_log [file join $here cases error_line.log] } "*ngspice failed (Error: measure  v1  failed)*"
}

harness::case "a missing log fails" {
    harness::fails { deck::check_log [file join $here cases absent.log] } "*no ngspice log*"
}

harness::case "bits are sampled late in PH2 and holds late in PH1" {
    set period $deck::period
    set bit [lindex [deck::bit_instants 3 1] 0]
    set hold [lindex [deck::hold_instants 3 1] 0]
    set rise [expr {$deck::first_edge + 3 * $period}]
    harness::near [expr {($bit - $rise) / $period}] 0.9 1e-9
    harness::near [expr {($hold - $rise) / $period}] 0.45 1e-9
}

harness::case "progress stops cover the record once" {
    set lines [split [deck::progress_stops 40 16] \n]
    set stops [lsearch -all -inline -glob $lines "stop when time = *"]
    if {[llength $stops] != 2} { error "got [llength $stops] stops, want 2" }
    set first [lindex [lindex $stops 0] end]
    harness::near [expr {($first - $deck::first_edge) / $deck::period}] 16.25 1e-9
    if {[llength [lsearch -all $lines resume]] != 3} { error "want three resumes" }
    if {[lindex $lines end] ne {echo "progress: 40 of 40 clocks"}} { error "last line [lindex $lines end]" }
}

harness::case "progress stops refuse a zero interval" {
    harness::fails { deck::progress_stops 40 0 } "*progress every 0 clocks*"
}

harness::case "a batch run relays its progress lines" {
    set folder [file join [pwd] build tests]
    file mkdir $folder
    set log [file join $folder progress.log]
    set handle [open "|tclsh [list [file join $here relay_batch.tcl]] [list [file join $here cases progress.sp]] [list $log]" r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^unit: 40 ns done$} $text]} { error "progress line not relayed: $text" }
    if {![string match "*progress: 40 ns done*" [deck::check_log $log]]} { error "progress line not in the log" }
}

harness::case "a batch run stops at its first stall" {
    set log [file join $here .. build tests stall.log]
    set started [clock milliseconds]
    harness::fails { deck::run_batch [file join $here cases stall_then_more.sp] $log } "*stalled*imestep too small*"
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[string match "*after the stall*" $text]} { error "ngspice ran on after the stall" }
}

harness::case "a batch run of a broken deck fails" {
    set log [file join [pwd] build tests broken.log]
    harness::fails { deck::run_batch [file join $here cases broken.sp] $log } "*deck:*"
}

harness::finish
