# Wire-load step tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set script [file join $here .. scripts wire.tcl]
set output [file join [file dirname $here] build tests wired.sp]

# Read the generated capacitors as net to farads
proc wires {path} {
    set handle [open $path]
    set result [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^Cwire_\S+ (\S+) 0 (\S+)$} $line -> net farads]} { dict set result $net $farads }
    }
    close $handle
    return $result
}

harness::case "one capacitor a signal net, sized by its pins" {
    exec tclsh $script [file join $here cases wire_block.sp] $output
    set found [wires $output]
    if {[lsort [dict keys $found]] ne {in mid out}} { error "nets [dict keys $found]" }
    harness::near [dict get $found mid] 3e-15 1e-20
    harness::near [dict get $found in] 2e-15 1e-20
}

harness::case "inline comments are not nets" {
    exec tclsh $script [file join $here cases wire_block.sp] $output
    if {[dict exists [wires $output] drives]} { error "a comment word became a net" }
}

harness::case "a larger base for the top level" {
    exec tclsh $script [file join $here cases wire_block.sp] $output 10 0.5
    harness::near [dict get [wires $output] mid] 12e-15 1e-20
}

harness::case "an unterminated subcircuit fails" {
    harness::fails { exec tclsh $script [file join $here cases wire_open.sp] $output } "*unterminated*"
}

harness::case "a missing netlist fails" {
    harness::fails { exec tclsh $script [file join $here cases absent.sp] $output } "*cannot read*"
}

harness::finish
