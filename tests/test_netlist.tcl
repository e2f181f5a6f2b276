# Netlist edit tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts netlist.tcl]

# Read a test input
proc slurp {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Find the card of one device
proc card_of {text name} {
    foreach card [netlist::cards $text] {
        if {[lindex $card 0] eq $name} { return [netlist::mos $card] }
    }
    error "no device $name"
}

harness::case "numbers with scale suffixes" {
    harness::near [netlist::number 2u] 2e-6 1e-18
    harness::near [netlist::number 1.5meg] 1.5e6 1e-6
    harness::near [netlist::number 2.72p] 2.72e-12 1e-24
    harness::near [netlist::number 3] 3 0
}

harness::case "a garbled number fails" {
    harness::fails { netlist::number 2.7.2p } "*not a number*"
}

harness::case "parallel fingers merge and unequal ones stay apart" {
    lassign [netlist::merge_fingers [slurp fingers.sp]] text before after
    harness::near $before 9 0
    harness::near $after 4 0
    set x0 [card_of $text X0]
    harness::near [dict get $x0 parameters m] 4 0
    set x4 [card_of $text X4]
    harness::near [dict get $x4 parameters m] 3 0
    card_of $text X6
}

harness::case "turned fingers keep the junction totals on each side" {
    lassign [netlist::merge_fingers [slurp fingers.sp]] text
    set parameters [dict get [card_of $text X0] parameters]
    harness::near [netlist::number [dict get $parameters as]] 2.12e-12 1e-16
    harness::near [netlist::number [dict get $parameters ad]] 1.52e-12 1e-16
    harness::near [netlist::number [dict get $parameters ps]] 12.87e-6 1e-10
    harness::near [netlist::number [dict get $parameters pd]] 8.38e-6 1e-10
}

harness::case "units already multiplied count by m" {
    lassign [netlist::merge_fingers [slurp fingers.sp]] text
    harness::near [netlist::number [dict get [card_of $text X4] parameters as]] 2.72e-12 1e-16
}

harness::case "other cards survive a merge" {
    lassign [netlist::merge_fingers [slurp fingers.sp]] text
    if {![regexp -line {^C0 SUMP OUTP 2.1f$} $text]} { error "the capacitor is gone" }
}

harness::case "shorted dummies go and a dummy on a signal net stays" {
    lassign [netlist::merge_fingers [slurp fingers.sp]] text before after
    harness::near $before 9 0
    harness::near $after 4 0
    if {[regexp -line {^X0 VDDA VDDA VDDA VDDA} $text]} { error "the shorted dummy stayed" }
    if {![regexp -line {^X1 OUT VSSA VSSA VSSA} $text]} { error "the dummy on OUT is gone" }
}

harness::case "gates move off the summing nets and nothing else does" {
    lassign [netlist::move_gates [slurp fingers.sp] pair opened {SUMP gp SUMN gn}] text moved
    lassign [dict get $moved SUMP] count width
    harness::near $count 4 0
    harness::near $width 32e-6 1e-12
    lassign [dict get $moved SUMN] count width
    harness::near $count 3 0
    harness::near $width 32e-6 1e-12
    if {[lrange [card_of $text X1] 0 end] eq ""} { error "X1 lost" }
    if {[lindex [dict get [card_of $text X1] nodes] 1] ne "gp"} { error "X1 gate did not move" }
    if {[lindex [dict get [card_of $text X4] nodes] 0] ne "OUTN"} { error "a drain moved" }
    if {![regexp -line {^\.subckt opened OUTP OUTN SUMP SUMN VDDA gp gn$} $text]} { error "ports not extended" }
    if {![regexp -line {^C0 SUMP OUTP 2.1f$} $text]} { error "the capacitor moved" }
}

harness::case "a missing subcircuit fails" {
    harness::fails { netlist::move_gates [slurp fingers.sp] absent opened {SUMP gp} } "*found 0 times*"
}

harness::case "schematic gate width by net" {
    set width [netlist::gate_width [slurp opened.sp] amp {INP INN CMFB}]
    harness::near [dict get $width INP] 64e-6 1e-12
    harness::near [dict get $width INN] 64e-6 1e-12
    harness::near [dict get $width CMFB] 211.2e-6 1e-12
}

harness::finish
