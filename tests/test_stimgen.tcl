# Stimulus generator check under Icarus

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root [file dirname $here]
set binary [file join $root build tests stimgen_check.vvp]
file mkdir [file dirname $binary]

harness::case "stimgen check compiles and runs clean" {
    exec iverilog -g2012 -o $binary [file join $root rtl stimgen.sv] [file join $here stimgen_check.sv]
    set output [exec vvp -n $binary]
    puts $output
    foreach name {mean_tone amplitude_fs256 amplitude_fs1024 mean_idle} {
        if {![regexp "stimgen_check: $name = " $output]} { error "no $name figure" }
    }
    if {![regexp {stimgen_check: failures = (\d+)} $output -> failures]} { error "no failure count" }
    if {$failures != 0} { error "$failures failures" }
}

harness::finish
