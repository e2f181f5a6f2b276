# Trim tester on one mismatch sample

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set sample [lindex $argv 0]
if {![string is integer -strict $sample] || $sample < 1} {
    puts stderr "make trim: SEED must be a sample number from 1 up, not '$sample'"
    exit 2
}

# signoff draws samples 1 to N and takes no fewer than two
set samples [expr {max(2, $sample)}]
set cores [expr {min($samples, [exec nproc])}]
set out [file join build trim]
set folder [file join $out spec trim tt_sample_$sample]
set log [file join $folder command.log]
file delete -force $out

# Run the whole bench: codes 0 and +-31 on transistors, the tester on the
# model, the tester's code and its neighbours checked in the same session,
# and the drift at that code from power-ups at -40 and 105 C, which CI leaves out.
puts "make trim: sample $sample, running samples 1 to $samples of the trim bench at tt on $cores cores"
set env(KOWSIG_TRIM_DRIFT) 1
set command [list signoff sim signoff/kowsig.toml trim --corner tt --samples $samples -j $cores --out $out]
set channel [open "|$command 2>@1" r]
fconfigure $channel -blocking 0
set summary ""
set shown 0

# Follow the sample's own log, because signoff prints a command's output at the end
proc follow {} {
    global log shown
    if {![file exists $log]} { return }
    set handle [open $log]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach line [lrange $lines $shown end] { puts "  $line" }
    set shown [llength $lines]
}

while {1} {
    append summary [read $channel]
    if {[eof $channel]} { break }
    follow
    after 5000
}
follow
fconfigure $channel -blocking 1
set status [catch {close $channel}]

# Check that the run was at 3.3 V and 27 C
set header [file join $folder header.spice]
if {![file exists $header]} {
    puts stderr "make trim: signoff wrote no header for sample $sample\n$summary"
    exit 1
}
set handle [open $header]
set text [read $handle]
close $handle
if {![regexp -line {^\.temp 27$} $text] || ![regexp -line {^\.param vdd=3\.3$} $text]} {
    puts stderr "make trim: sample $sample did not run at 3.3 V and 27 C"
    exit 1
}

puts $summary
set handle [open $log]
set text [read $handle]
close $handle
if {![regexp -line {^trim: tester chose code (-?\d+)} $text -> code] || ![regexp -line {^residual_mv = (\S+)$} $text -> residual]} {
    puts stderr "make trim: sample $sample gave no checked code, see $log"
    exit 1
}
puts "make trim: sample $sample, tester code $code, offset [format %.3f $residual] mV on transistors at that code (3.3 V, 27 C)"
if {[regexp -line {^drift_mv = (\S+)$} $text -> drift]} {
    puts "make trim: sample $sample, drift [format %.3f $drift] mV from -40 to 105 C at that code"
} else {
    puts "make trim: sample $sample, drift not measured, see $log"
}
if {$status} { puts "make trim: signoff sim ended with a failure, see its table above" }
exit $status
