#!/usr/bin/env tclsh
# SNDR against input level on the model, from a model bench's parameters
# usage: tclsh scripts/sndr_sweep.tcl PARAMETER_FILE FOLDER IMAGE.png

source [file join [file dirname [file normalize [info script]]] model_run.tcl]

lassign $argv parameter_file folder image
if {$image eq ""} {
    puts stderr "usage: sndr_sweep.tcl PARAMETER_FILE FOLDER IMAGE.png"
    exit 2
}

if {[catch {
    # read the corner's parameters, without the bench's own tone and seed
    if {![file readable $parameter_file]} { error "cannot read $parameter_file" }
    set parameters [dict create]
    set handle [open $parameter_file]
    while {[gets $handle line] >= 0} {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} { error "garbled line '$line' in $parameter_file" }
        dict set parameters {*}$line
    }
    close $handle
    foreach name {tone_amplitude_v tone_frequency_hz noise_seed} { dict unset parameters $name }
    file mkdir $folder

    # sweep the level of a 2.6 kHz tone, three noise seeds a level
    set table [file join $folder sndr_sweep.dat]
    set output [open $table w]
    puts "sndr_sweep: [format %d $modelrun::record] clocks a record, 4-term Blackman-Harris window, 10 kHz band"
    foreach level {-80 -70 -60 -50 -40 -30 -20 -12 -9 -6 -4.5 -3 -2 -1} {
        set amplitude [expr {10 ** ($level / 20.0)}]
        set values {}
        foreach seed {1 2 3} {
            dict set parameters noise_seed $seed
            set result [modelrun::normal $folder sweep $parameters $amplitude 2600]
            lappend values [dict get $result sndr_db]
        }
        set mean [expr {([tcl::mathop::+ {*}$values]) / [llength $values]}]
        puts "sndr_sweep: [format %6.1f $level] dBFS, SNDR [format %.2f $mean] dB ([join [lmap value $values {format %.2f $value}] {, }])"
        puts $output "$level $mean"
        flush stdout
    }
    close $output

    # draw it
    set script [file join $folder sndr_sweep.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,420 font ',10'
set output '$image'
set xlabel 'input level (dBFS)'
set ylabel 'SNDR in 10 kHz (dB)'
set grid
set key top left
plot '$table' using 1:2 with linespoints title 'model, mean of three noise seeds', x + 83.4 with lines dashtype 2 title 'slope of 1 dB/dB'"
    close $handle
    exec gnuplot $script
    puts "sndr_sweep: wrote $image"
} message]} {
    puts stderr "sndr_sweep: $message"
    exit 1
}
