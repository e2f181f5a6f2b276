#!/usr/bin/env tclsh
# Resolution of the conversion bench's decimation on the ideal loop
#
# Usage: tclsh scripts/sinc2_resolution.tcl [STEPS]
#
# Runs the real-number model with ideal blocks and no noise at STEPS DC inputs
# evenly across -0.9 to 0.9 V, and decimates each bitstream as the conversion
# bench does: one sinc2 output after a 16-clock warm-up. It prints the largest
# and rms error of that output against the input for the window of ratio 64
# (127 bits) and of ratio 128 (255 bits). The ideal loop has no gain error, so
# what remains is the decimation's own error: the loop states at the window's
# ends, weighted by the filter.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_run.tcl]

set steps [expr {$argc > 0 ? [lindex $argv 0] : 181}]
if {![string is integer -strict $steps] || $steps < 2} { puts stderr "sinc2_resolution: STEPS must be an integer of 2 or more"; exit 2 }
set warmup 16
set folder [file join $root build sinc2_resolution]
file mkdir $folder

foreach ratio {64 128} {
    set worst($ratio) 0.0
    set squares($ratio) 0.0
}
for {set k 0} {$k < $steps} {incr k} {
    set vin [expr {-0.9 + 1.8 * $k / ($steps - 1)}]
    set rows [modelrun::run $folder dc [dict create vin_dc_v $vin noise_on 0] [expr {$warmup + 256}]]
    set bits {}
    foreach bit [modelrun::column $rows 1 $warmup] { lappend bits [expr {$bit ? 1.0 : -1.0}] }
    foreach ratio {64 128} {
        set output [lindex [measure::sinc2 [lrange $bits 0 [expr {2 * $ratio - 2}]] $ratio] 0]
        set error [expr {abs($output - $vin) * 1e3}]
        if {$error > $worst($ratio)} { set worst($ratio) $error }
        set squares($ratio) [expr {$squares($ratio) + $error * $error}]
    }
}
puts "sinc2_resolution: $steps DC inputs from -0.9 to 0.9 V, ideal loop, noise off, $warmup-clock warm-up"
foreach ratio {64 128} {
    puts "sinc2_resolution: ratio $ratio ([expr {2 * $ratio - 1}] bits): largest error [format %.3f $worst($ratio)] mV, rms [format %.3f [expr {sqrt($squares($ratio) / $steps)}]] mV"
}
