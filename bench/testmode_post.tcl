#!/usr/bin/env tclsh
# Test-mode tone gain from the bitstream

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

set warmup 16
set record 256

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set threshold [expr {[deck::env SIGNOFF_VDDD] / 2.0}]
    set columns [measure::read_wrdata [file join $folder testmode.dat]]
    set times [measure::column $columns time]

    # stimulus at each sampling edge, bitstream late in PH2
    set edges {}
    foreach instant [deck::hold_instants $warmup $record] { lappend edges [expr {$instant + 0.04 * $deck::period}] }
    set a [measure::bits [measure::sample $times [measure::column $columns v(stim_a)] $edges] $threshold]
    set b [measure::bits [measure::sample $times [measure::column $columns v(stim_b)] $edges] $threshold]
    set stimulus {}
    foreach first $a second $b { lappend stimulus [expr {($first + $second) / 2.0}] }
    set bits [measure::bits [measure::sample $times [measure::column $columns v(bs)] [deck::bit_instants $warmup $record]] $threshold]

    # fit one tone period to each
    lassign [measure::sine_fit $stimulus $record] stimulus_amplitude
    lassign [measure::sine_fit $bits $record] output_amplitude
    if {$stimulus_amplitude < 0.05} { error "the stimulus tone is missing (amplitude $stimulus_amplitude)" }
    puts "testmode: stimulus tone [format %.4f $stimulus_amplitude] of full scale, bitstream tone [format %.4f $output_amplitude]"
    puts "gain_error_db = [format %.4f [expr {abs(20 * log10($output_amplitude / $stimulus_amplitude))}]]"
} message]} {
    puts stderr "testmode: $message"
    exit 1
}
