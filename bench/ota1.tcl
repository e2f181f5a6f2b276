#!/usr/bin/env tclsh
# OTA1 bench on the drawn integrator

set root [pwd]
source [file join $root scripts netlist.tcl]
source [file join $root scripts deck.tcl]

# Read a whole file
proc slurp {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]

    # open integrator 1 at its input-pair and sink gates
    # The extraction is one flat subcircuit, so the loops are opened by moving
    # gates: the pair's gates off the summing nodes and the sinks' gates off
    # the common-mode control, onto the probe nets of bench/ota1.sp.
    set moves {sumn gn sump gp cmfb cmg}
    lassign [netlist::move_gates [slurp $netlist] integ1 integ1_opened $moves] opened moved
    set opened_path [file join $folder opened.sp]
    deck::write $opened_path $opened

    # check that exactly the pair and the sinks moved
    set schematic [netlist::gate_width [slurp [file join $root netlist integ1.sp]] integ1_ota {INP INN CMFB}]
    foreach {net port} {sumn INP sump INN cmfb CMFB} {
        lassign [dict get $moved $net] count width
        set want [dict get $schematic $port]
        puts "ota1: moved $count gates off $net, [format %.2f [expr {$width * 1e6}]] um against [format %.2f [expr {$want * 1e6}]] um in the schematic"
        if {$want <= 0 || abs($width - $want) > 1e-3 * $want} {
            error "the gates moved off $net are not exactly the OTA's own"
        }
    }

    # report what the opened netlist holds
    set devices [regexp -all -line -nocase {^x\S*\s} $opened]
    set wires [regexp -all -line -nocase {^cw\S*\s} $opened]
    puts "ota1: integ1_opened has $devices device instances and $wires wire capacitors"

    # merge the parallel fingers, since this bench draws no mismatch
    set merged_path [file join $folder opened_merged.sp]
    lassign [netlist::merged_copy $header $opened_path $merged_path] before after
    puts "ota1: $before MOS instances merged into $after"

    # write and run the deck
    # The header's text goes into the deck itself, so that the deck alone
    # shows the corner, as the crossing runs check.
    set body [split [string map [list {$ROOT} $root] [slurp [file join $root bench ota1.sp]]] \n]
    set text "[lindex $body 0]\n[string trimright [slurp $header]]\n.include \"$merged_path\"\n[join [lrange $body 1 end] \n]"
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    deck::write $deck $text
    puts "ota1: running ngspice on $deck"
    set output [deck::run_batch $deck $log ota1]

    # pass on the figures
    set figures 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            puts $line
            incr figures
        }
    }
    if {$figures == 0} { error "ngspice printed no figure; see $log" }
} message]} {
    puts stderr "ota1: $message"
    exit 1
}
