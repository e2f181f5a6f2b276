#!/usr/bin/env tclsh
# Model bench: block runs at the corner, then the real-number model

set root [pwd]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts model_run.tcl]

# Tones and levels of the model records
set sndr_amplitude 0.70711
set sndr_frequency 2600
set gap_amplitude 0.5
set gap_level 2
set gap_delay 7
set seeds {1 2 3}

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    set vdd [deck::env SIGNOFF_VDD]
    set started [clock milliseconds]

    # merge the extracted fingers, since the block runs draw no mismatch
    set merged [file join $folder cells_merged.sp]
    lassign [netlist::merged_copy $header $netlist $merged] before after
    puts "model: $before MOS instances merged into $after"

    # run the step ramp of integrator 1 with its real clock and bias
    puts "model: step ramp of integrator 1 at $env(SIGNOFF_CORNER)"
    set columns [blocks::step_run $root $folder $header $merged $vdd]
    set measured [blocks::step_parameters $columns]

    # run the noise decks of integrator 1 in each phase
    set noise [blocks::noise_parameters $root $folder $header $merged $vdd [dict get $measured integ1_gain] $columns]
    set measured [dict merge $measured $noise]

    # run the comparator's servo deck for its offset
    dict set measured comparator_offset_mv [blocks::comparator_offset $root $folder $header $netlist]
    set block_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # report the derived parameters
    dict for {name value} $measured { puts "model: $name [format %.6g $value]" }
    set predicted [expr {[dict get $measured integ1_gain] / (10 ** ([dict get $measured ota1_gain_0_db] / 20.0))}]
    puts "model: leak a clock [format %.3e [dict get $measured integ1_leak]] from the ramp, [format %.3e $predicted] from Cs/Ci1 over the OTA gain"
    puts "model: noise a sample, estimate from .noise: [format %.1f [dict get $measured noise_ph1_uv]] uV in PH1, [format %.1f [dict get $measured noise_ph2_uv]] uV in PH2, [format %.1f [dict get $measured noise_inband_uv]] uV in band"
    puts "model: block runs took [format %.0f $block_seconds] s"

    # The leak is left out, because the model derives it from the gain curve
    # and Cs/Ci1, so the ramp's own leak is printed only as a check.
    set parameters [dict remove $measured integ1_leak noise_inband_uv]
    dict set parameters noise_on 1
    set ideal [dict create noise_on 0]

    puts "model: records of $modelrun::record clocks after $modelrun::warmup, 4-term Blackman-Harris window, bin width [format %.2f [expr {$modelrun::rate / $modelrun::record}]] Hz, band 10 kHz"

    # SNDR at -3 dBFS over three noise seeds, and the ideal loop beside it
    # One record's SNR moves by up to about 1 dB with the noise seed, so the
    # rows take the mean in dB over three seeds.
    set values {}
    foreach seed $seeds {
        dict set parameters noise_seed $seed
        set real [modelrun::normal $folder sndr$seed $parameters $sndr_amplitude $sndr_frequency]
        if {$seed == [lindex $seeds 0]} { modelrun::write_spectrum [file join $folder sndr.spectrum] }
        lappend values [dict get $real sndr_db]
        puts "model: -3 dBFS at [format %.1f [dict get $real frequency]] Hz, seed $seed: SNDR [format %.2f [dict get $real sndr_db]] dB, SNR [format %.2f [dict get $real snr_db]] dB, harmonics [format %.1f [dict get $real harmonics_db]] dBc"
    }
    set sndr [measure::mean $values]
    set quantization [modelrun::normal $folder sqnr $ideal $sndr_amplitude $sndr_frequency]
    puts "model: SNDR [format %.2f $sndr] dB over the seeds, ideal parameters with noise off: SQNR [format %.2f [dict get $quantization sndr_db]] dB"

    # test-mode gap at -6 dBFS, both tones of the generator
    set gaps {}
    foreach fsel {0 1} {
        set normals {}
        set tests {}
        foreach seed [expr {$fsel ? [lrange $seeds 0 0] : $seeds}] {
            dict set parameters noise_seed $seed
            set test [modelrun::test $folder test$fsel $parameters $gap_level $fsel $gap_delay]
            if {$seed == [lindex $seeds 0]} { modelrun::write_spectrum [file join $folder test$fsel.spectrum] }
            set normal [modelrun::normal $folder normal$fsel $parameters $gap_amplitude [dict get $test frequency]]
            lappend normals [dict get $normal snr_db]
            lappend tests [dict get $test snr_db]
            puts "model: -6 dBFS at [format %.1f [dict get $test frequency]] Hz, DELAY $gap_delay, seed $seed: normal SNR [format %.2f [dict get $normal snr_db]] dB, test SNR [format %.2f [dict get $test snr_db]] dB, generator alone [format %.2f [dict get $test generator_snr_db]] dB"
            puts "model: integrator 1 peak [format %.3f [dict get $test peak_v1]] V differential in test mode, [format %.3f [dict get $normal peak_v1]] V in normal mode"
        }
        set gap [expr {abs([measure::mean $normals] - [measure::mean $tests])}]
        lappend gaps $gap
        puts "model: gap at [format %.1f [dict get $test frequency]] Hz [format %.2f $gap] dB, noise seeds [join [lrange $seeds 0 [expr {[llength $tests] - 1}]] {, }]"
        if {$fsel == 0} { set row_gap $gap }
    }
    puts "model: gap over the generator's tones [join [lmap gap $gaps {format %.2f $gap}] {, }] dB"
    puts "model: took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s in all"

    puts "sndr_db = [format %.3f $sndr]"
    puts "dtest_gap_db = [format %.3f $row_gap]"
} message]} {
    puts stderr "model: $message"
    exit 1
}
