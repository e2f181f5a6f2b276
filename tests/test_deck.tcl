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

harness::finish
