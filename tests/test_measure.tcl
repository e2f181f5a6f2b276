# Measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts measure.tcl]

# Make an ideal second-order bitstream
proc ideal_bits {input count} {
    set first 0.0
    set second 0.0
    set feedback 1
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set first [expr {$first + 0.5 * ($input - $feedback)}]
        set second [expr {$second + 0.5 * ($first - $feedback)}]
        set feedback [expr {$second >= 0 ? 1 : -1}]
        lappend bits $feedback
    }
    return $bits
}

harness::case "sinc2 passes DC unchanged" {
    set samples [lrepeat 256 0.3]
    set out [measure::sinc2 $samples 128]
    if {[llength $out] != 1} { error "got [llength $out] outputs, want 1" }
    harness::near [lindex $out 0] 0.3 1e-12
}

harness::case "sinc2 centres a ramp" {
    set samples {}
    for {set n 0} {$n < 255} {incr n} { lappend samples $n }
    harness::near [lindex [measure::sinc2 $samples 128] 0] 127.0 1e-9
}

harness::case "sinc2 refuses a short record" {
    harness::fails { measure::sinc2 [lrepeat 100 1] 128 } "*fewer than one sinc2 window*"
}

harness::case "ideal loop decimates to its input" {
    foreach input {-0.7 0.05 0.6} {
        set bits [lrange [ideal_bits $input 288] 32 end]
        set estimate [measure::mean [measure::sinc2 $bits 128]]
        harness::near $estimate $input 1e-3
    }
}

harness::case "sine fit finds amplitude and mean" {
    set values {}
    for {set n 0} {$n < 512} {incr n} { lappend values [expr {0.2 + 0.37 * sin(2 * acos(-1) * $n / 256 + 0.4)}] }
    lassign [measure::sine_fit $values 256] amplitude phase average
    harness::near $amplitude 0.37 1e-9
    harness::near $phase 0.4 1e-9
    harness::near $average 0.2 1e-9
}

harness::case "sine fit refuses part periods" {
    harness::fails { measure::sine_fit [lrepeat 300 0] 256 } "*whole periods*"
}

harness::case "offset drift recovers offset and gain, DAC starting high" {
    set outputs {0.0}
    set dac {}
    for {set n 0} {$n < 16} {incr n} {
        set level [expr {$n % 2 ? -1 : 1}]
        lappend dac $level
        lappend outputs [expr {[lindex $outputs end] + 0.5 * (0.003 - $level * 1.0)}]
    }
    lassign [measure::offset_drift $outputs $dac 1.0] offset gain
    harness::near $offset 0.003 1e-12
    harness::near $gain 0.5 1e-12
}

harness::case "offset drift keeps the sign, DAC starting low" {
    set outputs {0.2}
    set dac {}
    for {set n 0} {$n < 16} {incr n} {
        set level [expr {$n % 2 ? 1 : -1}]
        lappend dac $level
        lappend outputs [expr {[lindex $outputs end] + 0.48 * (-0.0125 - $level * 1.0)}]
    }
    lassign [measure::offset_drift $outputs $dac 1.0] offset gain
    harness::near $offset -0.0125 1e-12
    harness::near $gain 0.48 1e-12
}

harness::case "offset drift refuses an unbalanced DAC" {
    harness::fails { measure::offset_drift {0 1 2 3} {1 1 -1} 1.0 } "*as many +1 as -1*"
}

harness::case "power of a steady current" {
    set times {0 1e-6 2e-6}
    set current {-1e-3 -1e-3 -1e-3}
    harness::near [measure::power $times $current 3.3 0 2e-6] 3.3e-3 1e-12
}

harness::case "power weights a ramp by time" {
    set times {0 1e-6 3e-6}
    set current {0 -2e-3 -2e-3}
    harness::near [measure::power $times $current 1.0 0 3e-6] [expr {(1e-9 + 4e-9) / 3e-6}] 1e-12
    harness::near [measure::power $times $current 1.0 1e-6 3e-6] 2e-3 1e-12
}

harness::case "power refuses a window outside the record" {
    harness::fails { measure::power {0 1e-6} {0 0} 1.0 0 2e-6 } "*outside the record*"
}

harness::case "wrdata file reads by column" {
    set columns [measure::read_wrdata [file join $here cases wave.dat]]
    set levels [measure::sample [measure::column $columns time] [measure::column $columns v(bs)] {0.5e-6 1.5e-6}]
    harness::near [lindex $levels 0] 0.6 1e-12
    harness::near [lindex $levels 1] 0.6 1e-12
    if {[measure::bits $levels 0.5] ne {1 1}} { error "bits wrong" }
    harness::near [measure::power [measure::column $columns time] [measure::column $columns I(VDDA)] 2.0 0 2e-6] 3e-3 1e-12
}

harness::case "garbled wrdata fails" {
    harness::fails { measure::read_wrdata [file join $here cases garbled.dat] } "*non-number*"
}

harness::case "short wrdata row fails" {
    harness::fails { measure::read_wrdata [file join $here cases short_row.dat] } "*fields*"
}

harness::case "missing wrdata fails" {
    harness::fails { measure::read_wrdata [file join $here cases absent.dat] } "*no data file*"
}

harness::case "sample refuses an instant outside the record" {
    harness::fails { measure::sample {0 1} {0 1} {2} } "*outside the record*"
}

harness::finish
