# Trim tester tests on the model

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts trim_search.tcl]

set root [file dirname $here]
set scratch [file join $root build tests tester]
file delete -force $scratch
file mkdir $scratch

# Steps as drawn, unequal so that a swapped sign shows
set step_up 0.555
set step_down 0.543
set offsets {7.3 -4.1 3.41 -9.77 12.2 -0.2}

# Offset that the model adds at a code
proc truth {offset code} {
    global step_up step_down
    return [expr {$offset + ($code > 0 ? $code * $step_up : $code * $step_down)}]
}

# Code whose offset is nearest zero
proc best {offset} {
    set best 0
    for {set code -31} {$code <= 31} {incr code} {
        if {abs([truth $offset $code]) < abs([truth $offset $best])} { set best $code }
    }
    return $best
}

# Run a tester at one offset and judge it

# Fails unless the code is within one of the best and every offset that the
# tester measured is within a quarter step of the model's.
proc judge {tester offset} {
    global scratch step_up step_down
    set folder [file join $scratch [file tail $tester]_$offset]
    lassign [trim::tester $folder $offset $step_up $step_down 1 $tester] found seen
    set want [best $offset]
    if {abs($found - $want) > 1} { error "offset $offset mV: code $found, want $want" }
    dict for {code value} $seen {
        set error [expr {$value - [truth $offset $code]}]
        if {abs($error) > 0.125} {
            error "offset $offset mV: code $code measured [format %.3f $value] mV, [format %.3f $error] mV off"
        }
    }
    puts "  offset $offset mV: code $found (best $want), [dict size $seen] codes measured"
    return $found
}

# Copy the tester with a deliberate bug
proc faulty {name} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    file copy -force [file join $root tester trim_tester.py] $copy
    exec patch -s -d $copy -p2 < [file join $root tests cases $name.patch]
    return $copy
}

# Judge a faulty tester at every offset, which must fail at one at least
proc caught {copy} {
    global offsets
    foreach offset $offsets {
        if {[catch {judge $copy $offset} message]} {
            puts "  caught: $message"
            return
        }
    }
    error "the faulty tester passed at every offset"
}

set tester [file join $root tester]

harness::case "tester finds the code within one step at known offsets" {
    foreach offset $offsets { judge $tester $offset }
}

harness::case "tester stops at the end of the range" {
    if {[judge $tester 20.0] != -31} { error "an offset beyond reach did not give code -31" }
    if {[judge $tester -20.0] != 31} { error "an offset beyond reach did not give code 31" }
}

harness::case "tester with the sign bit inverted is caught" {
    caught [faulty tester_sign_inverted]
}

harness::case "tester deciding from one window is caught" {
    caught [faulty tester_one_window]
}

harness::case "tester with a garbled offset fails" {
    harness::fails { trim::tester [file join $scratch garbled] 1.2x 0.5 0.5 1 } "*not a number*"
}

harness::finish
