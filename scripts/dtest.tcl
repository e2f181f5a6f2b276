#!/usr/bin/env tclsh
# Test-mode against normal-mode SNR on the model, swept over DELAY

source [file join [file dirname [file normalize [info script]]] model_run.tcl]

lassign $argv level_db delay noise_uv folder image
if {$image eq ""} {
    puts stderr "usage: dtest.tcl LEVEL_DBFS DELAY NOISE_UV_IN_BAND FOLDER IMAGE.png"
    exit 2
}

if {[catch {
    foreach {name value} [list LEVEL $level_db DELAY $delay NOISE $noise_uv] {
        if {![string is double -strict $value]} { error "$name '$value' is not a number" }
    }

    # The generator steps its level by 3 dB from code 1 at -3 dBFS.
    set code [expr {int(round(-$level_db / 3.0))}]
    if {$code < 1 || $code > 7 || abs($code * -3.0 - $level_db) > 0.01} {
        error "LEVEL $level_db dBFS is no generator level; use -3 to -21 in 3 dB steps"
    }
    if {$delay < 0 || $delay > 15 || $delay != int($delay)} { error "DELAY $delay is not 0 to 15" }
    set amplitude [expr {10 ** ($level_db / 20.0)}]
    file mkdir $folder

    # Ideal loop with white input noise of the given in-band level. The
    # sample noise spreads evenly up to fs/2, so the per-sample rms is the
    # in-band rms times the square root of the oversampling ratio.
    set parameters [dict create noise_on 1 noise_seed 1 noise_ph1_uv [expr {$noise_uv * sqrt(128)}]]
    puts "dtest: ideal loop, [format %.1f $noise_uv] uV rms of input noise in band, level code $code ([format %.0f $level_db] dBFS)"
    puts "dtest: records of $modelrun::record clocks after $modelrun::warmup, 4-term Blackman-Harris window, bin width [format %.2f [expr {$modelrun::rate / $modelrun::record}]] Hz, band 10 kHz, SNR without harmonics 2 to 9"

    # sweep DELAY at the low tone
    set normal [modelrun::normal $folder normal $parameters $amplitude [expr {$modelrun::rate / 1024}]]
    set normal_snr [dict get $normal snr_db]
    set table [file join $folder dtest.txt]
    set handle [open $table w]
    puts [format "%6s %12s %12s %8s %10s" DELAY normal_dB test_dB gap_dB peak_V]
    for {set n 0} {$n <= 15} {incr n} {
        set test [modelrun::test $folder test $parameters $code 0 $n]
        set gap [expr {abs($normal_snr - [dict get $test snr_db])}]
        puts [format "%6d %12.2f %12.2f %8.2f %10.3f" $n $normal_snr [dict get $test snr_db] $gap [dict get $test peak_v1]]
        puts $handle "$n $normal_snr [dict get $test snr_db] $gap"
        if {$n == $delay} { set chosen $test }
    }
    close $handle
    puts "dtest: generator alone (STIM_A) in-band SNR [format %.2f [dict get $chosen generator_snr_db]] dB at the low tone"

    # gap over the generator's tones at the chosen DELAY
    foreach fsel {0 1} {
        set frequency [expr {$fsel ? $modelrun::rate / 256 : $modelrun::rate / 1024}]
        set test [modelrun::test $folder tone$fsel $parameters $code $fsel $delay]
        set reference [modelrun::normal $folder reference$fsel $parameters $amplitude $frequency]
        set gap [expr {abs([dict get $reference snr_db] - [dict get $test snr_db])}]
        puts "dtest: tone [format %.0f $frequency] Hz, DELAY $delay: normal [format %.2f [dict get $reference snr_db]] dB, test [format %.2f [dict get $test snr_db]] dB, gap [format %.2f $gap] dB, generator alone [format %.2f [dict get $test generator_snr_db]] dB, integrator 1 peak [format %.3f [dict get $test peak_v1]] V"
    }

    # plot the sweep
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed (Debian package gnuplot-nox)" }
    file mkdir [file dirname $image]
    exec gnuplot << "set terminal pngcairo size 800,450 font ',10'
set output '$image'
set xlabel 'DELAY (clocks)'
set ylabel 'SNR (dB)'
set y2label 'gap (dB)'
set y2tics
set ytics nomirror
set key bottom right
plot '$table' using 1:2 with linespoints title 'normal mode', '$table' using 1:3 with linespoints title 'test mode', '$table' using 1:4 axes x1y2 with linespoints title 'gap'
"
    puts "dtest: wrote $image"
} message]} {
    puts stderr "dtest: $message"
    exit 1
}
