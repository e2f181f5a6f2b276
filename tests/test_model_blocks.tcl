# Model parameter fit tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts model_blocks.tcl]

# Make a ramp of held outputs and summing nodes for a gain curve in dB
proc ramp {flat bend} {
    set outputs {}
    set sums {}
    foreach v {-1.0 -1.5 -1.0 -0.5 0.0 0.5 1.0 1.5 1.0} {
        set side [expr {abs($v) / 2}]
        set gain [expr {10 ** (($flat + $bend * $side * $side) / 20.0)}]
        lappend outputs $v
        lappend sums [expr {-$v / $gain + 0.002}]
    }
    return [list $outputs $sums]
}

puts "model fit tests"

harness::case "least squares finds known coefficients" {
    set rows {}
    set targets {}
    foreach x {-1 0 1 2 3} z {1 -1 2 0 1} {
        lappend rows [list 1.0 $x $z]
        lappend targets [expr {0.3 - 2.0 * $x + 0.5 * $z}]
    }
    lassign [blocks::least_squares $rows $targets] a b c
    harness::near $a 0.3 1e-9
    harness::near $b -2.0 1e-9
    harness::near $c 0.5 1e-9
}

harness::case "a singular fit fails" {
    harness::fails { blocks::least_squares {{1 2} {2 4} {3 6}} {1 2 3} } "*singular*"
}

harness::case "a flat gain reads the same at every swing" {
    lassign [ramp 73.5 0] outputs sums
    lassign [blocks::gain_curve $outputs $sums OTA] g0 g04 g08
    harness::near $g0 73.5 0.01
    harness::near $g08 73.5 0.01
}

harness::case "a falling gain reads lower at 0.8 V" {
    # -5.8 dB per V squared gives 69.8 dB at 0.8 V a side
    lassign [ramp 73.5 -5.78] outputs sums
    lassign [blocks::gain_curve $outputs $sums OTA] g0 g04 g08
    harness::near $g0 73.5 0.05
    harness::near $g04 72.58 0.05
    harness::near $g08 69.8 0.05
}

harness::case "half the gain reads 6 dB lower" {
    lassign [ramp 73.5 0] outputs sums
    set doubled [lmap s $sums {expr {2 * $s}}]
    harness::near [lindex [blocks::gain_curve $outputs $doubled OTA] 0] 67.48 0.01
}

harness::case "summing nodes that move with the output fail" {
    lassign [ramp 73.5 0] outputs sums
    set turned [lmap s $sums {expr {-$s}}]
    harness::fails { blocks::gain_curve $outputs $turned OTA } "*move with the output*"
}

harness::case "too few points fail" {
    harness::fails { blocks::gain_curve {0 0.5 1.0} {0 -1e-4 -2e-4} OTA } "*too few or too narrow*"
}

harness::case "median of even and odd lists, in both orders" {
    harness::near [blocks::median {3 1 2}] 2 0
    harness::near [blocks::median {1 2 3}] 2 0
    harness::near [blocks::median {4 1 3 2}] 2.5 0
}

harness::case "sampling-capacitor nets are found by connectivity without labels" {
    set nets [blocks::sampling_nets [file join $here cases sampling_nets_unlabelled.sp]]
    harness::near [string equal [dict get $nets rsp] net_75_945_320_26] 1 0
    harness::near [string equal [dict get $nets rsn] net_76_945_320_26] 1 0
    harness::near [string equal [lsort [dict get $nets lp]] {net_12_40_30_26 net_14_40_30_26}] 1 0
    harness::near [string equal [lsort [dict get $nets ln]] {net_13_40_30_26 net_15_40_30_26}] 1 0
}

harness::case "a netlist without four sampling halves fails" {
    harness::fails { blocks::sampling_nets [file join $here cases sampling_nets_three_halves.sp] } "*3 sampling-capacitor halves*"
}

# The comparator deck's output, as ngspice would print it, without ngspice:
# deck::run_batch is replaced for these cases and put back after them
rename deck::run_batch deck::run_batch_real
proc deck::run_batch {deck log {label ""}} {
    return $::comparator_output
}
set scratch [file join [file dirname [file normalize [info script]]] .. build tests model_blocks]
file mkdir $scratch

harness::case "the comparator offset is read with its sign" {
    set ::comparator_output "comparator_offset_mv = -0.0213\nservo_span_mv = 0.0982\n"
    harness::near [blocks::comparator_offset $here/.. $scratch header.spice cells.spice] -0.0213 1e-9
}

harness::case "a servo that never locked fails" {
    set ::comparator_output "comparator_offset_mv = 0.35\nservo_span_mv = 1.55\n"
    harness::fails { blocks::comparator_offset $here/.. $scratch header.spice cells.spice } "*never locked*"
}

harness::case "a deck that printed no offset fails" {
    set ::comparator_output "comparator_offset_mv = \nservo_span_mv = 0.0982\n"
    harness::fails { blocks::comparator_offset $here/.. $scratch header.spice cells.spice } "*printed no offset*"
}

rename deck::run_batch {}
rename deck::run_batch_real deck::run_batch

harness::finish
