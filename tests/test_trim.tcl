# Trim search tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts trim_search.tcl]

# Model a linear trim with a known offset
proc linear {offset step code} {
    return [expr {$offset + $step * $code}]
}

harness::case "sign and magnitude bits" {
    if {[trim::bits 5] ne {1 0 1 0 0 0}} { error "code 5 gave [trim::bits 5]" }
    if {[trim::bits -5] ne {1 0 1 0 0 1}} { error "code -5 gave [trim::bits -5]" }
    if {[trim::bits 31] ne {1 1 1 1 1 0}} { error "code 31 gave [trim::bits 31]" }
}

harness::case "codes out of range fail" {
    harness::fails { trim::bits 32 } "*outside*"
    harness::fails { trim::bits x } "*outside*"
}

harness::case "nearer code in both orders" {
    if {[trim::nearer 3 0.4 4 -0.1] != 4} { error "picked the farther code" }
    if {[trim::nearer 4 -0.1 3 0.4] != 4} { error "picked the farther code" }
}

harness::case "search cancels a positive offset" {
    lassign [trim::search {linear 7.3 0.5}] found seen
    if {$found != -15} { error "found $found, want -15" }
}

harness::case "search cancels a negative offset" {
    lassign [trim::search {linear -4.1 0.5}] found seen
    if {$found != 8} { error "found $found, want 8" }
}

harness::case "search stops at the end of the range" {
    lassign [trim::search {linear 20.0 0.5}] found seen
    if {$found != -31} { error "found $found, want -31" }
}

harness::case "search measures few codes" {
    lassign [trim::search {linear 1.2 0.5}] found seen
    if {[dict size $seen] > 10} { error "measured [dict size $seen] codes" }
}

# Count the calls of a measurement
proc counted {offset step code} {
    global calls
    lappend calls $code
    return [linear $offset $step $code]
}

harness::case "search reuses codes already measured" {
    global calls
    set calls {}
    set seen [dict create 0 [linear 2.2 0.5 0] 31 [linear 2.2 0.5 31] -31 [linear 2.2 0.5 -31]]
    lassign [trim::search {counted 2.2 0.5} $seen] found seen
    if {$found != -4} { error "found $found, want -4" }
    foreach code {0 31 -31} {
        if {$code in $calls} { error "code $code was measured again" }
    }
}

harness::case "tester result is read" {
    lassign [trim::read_tester [file join $here cases tester_good.result]] found seen
    if {$found != -1} { error "found $found, want -1" }
    harness::near [dict get $seen -2] -0.612 1e-9
    harness::near [dict get $seen 0] 0.49 1e-9
}

harness::case "garbled or missing tester result fails" {
    harness::fails { trim::read_tester [file join $here cases tester_garbled.result] } "*garbled*"
    harness::fails { trim::read_tester [file join $here cases tester_unfinished.result] } "*names no measured code*"
    harness::fails { trim::read_tester [file join $here cases none.result] } "*wrote no result*"
}

harness::case "settled code 0 passes in both directions" {
    harness::near [trim::check_settled 0.74 0.70 0.125] -0.04 1e-9
    harness::near [trim::check_settled -0.20 -0.10 0.125] 0.10 1e-9
}

harness::case "moving code 0 fails" {
    harness::fails { trim::check_settled -1.99 0.74 0.125 } "*moved by 2.730 mV*warm-up*"
    harness::fails { trim::check_settled 0.5 0.3 0.125 } "*moved by -0.200 mV*"
}

harness::finish
