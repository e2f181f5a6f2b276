# Trim code tests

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

# Count the calls of a measurement
proc counted {offset step code} {
    global calls
    lappend calls $code
    return [linear $offset $step $code]
}

harness::case "confirm keeps a tester code that is the nearest" {
    global calls
    set calls {}
    lassign [trim::confirm {counted 7.3 0.5} -15] best seen
    if {$best != -15} { error "best $best, want -15" }
    if {[lsort -integer $calls] ne {-16 -15 -14}} { error "measured $calls" }
}

harness::case "confirm finds the neighbour one code off" {
    # the offset crosses zero between codes 8 and 9, nearer 8
    lassign [trim::confirm {linear -4.1 0.5} 9] best seen
    if {$best != 8} { error "best $best, want 8" }
    lassign [trim::confirm {linear -4.1 0.5} 7] best seen
    if {$best != 8} { error "best $best, want 8" }
}

harness::case "confirm fails two codes off in either direction" {
    harness::fails { trim::confirm {linear -4.1 0.5} 6 } "*nearest zero is 8 or beyond*tester's code 6*"
    harness::fails { trim::confirm {linear -4.1 0.5} 10 } "*nearest zero is 8 or beyond*tester's code 10*"
    harness::fails { trim::confirm {linear -4.1 0.5} 0 } "*nearest zero is 2 or beyond*"
}

harness::case "confirm at the ends of the range" {
    lassign [trim::confirm {linear 20.0 0.5} -31] best seen
    if {$best != -31} { error "best $best, want -31" }
    if {[dict exists $seen -32]} { error "measured a code outside the range" }
    lassign [trim::confirm {linear -20.0 0.5} 30] best seen
    if {$best != 31} { error "best $best, want 31" }
}

harness::case "confirm reuses codes already measured" {
    global calls
    set calls {}
    set seen [dict create -4 [linear 2.2 0.5 -4] 0 [linear 2.2 0.5 0]]
    lassign [trim::confirm {counted 2.2 0.5} -4 $seen] best seen
    if {$best != -4} { error "best $best, want -4" }
    if {-4 in $calls} { error "code -4 was measured again" }
}

harness::case "confirm refuses a code outside the range" {
    harness::fails { trim::confirm {linear 0 0.5} 32 } "*outside*"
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
