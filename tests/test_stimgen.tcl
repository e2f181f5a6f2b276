# Stimulus generator bench under Icarus

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root [file dirname $here]

harness::case "stimgen bench runs clean on the RTL" {
    cd $root
    set folder [file join $root build tests stimgen]
    file mkdir $folder
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root bench stimgen.tcl] 2>@1]
    puts $output
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} { error "no failure count" }
    if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]} { error "no unknown output count" }
    if {$failures != 0} { error "$failures failures" }
    if {$unknown != 0} { error "$unknown unknown outputs" }
}

harness::finish
