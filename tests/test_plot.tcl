# Plot table tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts plot_sim.tcl]

harness::case "table resamples the record and takes the differential output" {
    set rows [plot::table [file join $here cases modulator.dat] 5e-9]
    if {[llength $rows] != 5} { error "got [llength $rows] rows, want 5" }
    lassign [lindex $rows 1] time bs out
    harness::near $time 0.005 1e-12
    harness::near $bs 0.6 1e-9
    harness::near $out 0.1 1e-9
    lassign [lindex $rows 4] time bs out
    harness::near $time 0.02 1e-12
    harness::near $out -0.2 1e-9
}

harness::case "a record without integrator 1 fails" {
    harness::fails { plot::table [file join $here cases wave.dat] 5e-9 } "*no column v(xdut.out1p)*"
}

harness::case "a garbled record fails" {
    harness::fails { plot::table [file join $here cases garbled.dat] 5e-9 } "*non-number*"
}

harness::case "a folder without a record fails" {
    harness::fails { plot::record [file join $here cases] } "*no modulator.dat*"
}

harness::finish
