# Runs of the real-number model

source [file join [file dirname [info script]] spectrum.tcl]

namespace eval modelrun {
    variable binary [file join [file dirname [file dirname [file normalize [info script]]]] build model kowsig_model]
    variable rate 2.56e6
    variable record 65536
    # The stimulus generator restarts its tone every 1024 clocks at the low
    # tone, so a warm-up of whole periods keeps the record coherent.
    variable warmup 1024
    variable band_hz 10e3
}

# Write a parameter file from a dict
proc modelrun::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        if {![string is double -strict $value]} { close $handle; error "modelrun: parameter $name = '$value' is not a number" }
        puts $handle "$name $value"
    }
    close $handle
}

# Run the model for some clocks and return its trace rows

# pins is a dict of harness plusargs (test, level, fsel, delay, trim). Each
# trace row holds the clock, the bit, integrator 1 and 2 outputs and the two
# stimulus bits.
proc modelrun::run {folder name parameters clocks {pins {}} {drive ""}} {
    variable binary
    if {![file executable $binary]} { error "modelrun: no model at $binary; run make build" }
    set parameter_path [file join $folder $name.params]
    set trace_path [file join $folder $name.trace]
    write_parameters $parameter_path $parameters
    set command [list $binary +params=$parameter_path +clocks=$clocks +trace=$trace_path]
    dict for {pin value} $pins { lappend command +$pin=$value }
    if {$drive ne ""} { lappend command +drive=$drive }
    if {[catch {exec {*}$command 2>@1} output]} { error "modelrun: the model failed: $output" }
    if {![regexp "harness: $clocks clocks" $output]} { error "modelrun: the model ran short: $output" }
    set rows {}
    set handle [open $trace_path]
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} { close $handle; error "modelrun: garbled trace row '$line' in $trace_path" }
        lappend rows $words
    }
    close $handle
    if {[llength $rows] != $clocks} { error "modelrun: $trace_path holds [llength $rows] rows, not $clocks" }
    return $rows
}

# One column of trace rows, after the warm-up
proc modelrun::column {rows index {skip 0}} {
    set result {}
    foreach row [lrange $rows $skip end] { lappend result [lindex $row $index] }
    return $result
}

# SNR and SNDR of a bit record, with the tone at a coherent bin
proc modelrun::analyse_bits {bits frequency} {
    variable rate
    variable band_hz
    set count [llength $bits]
    set tone [spectrum::coherent_bin $frequency $rate $count]
    set band [expr {int($band_hz * $count / $rate)}]
    variable last_bins [spectrum::power [spectrum::levels $bits]]
    return [spectrum::analyse $last_bins $tone $band]
}

# Write the last bit record's spectrum up to some frequency, in dB against a full-scale sine
proc modelrun::write_spectrum {path {limit 100e3}} {
    variable last_bins
    variable rate
    set count [expr {2 * ([llength $last_bins] - 1)}]
    set handle [open $path w]
    set k 0
    foreach value $last_bins {
        set frequency [expr {$k * $rate / $count}]
        if {$k > 0 && $frequency <= $limit} {
            puts $handle "[format %.3f $frequency] [format %.2f [expr {10 * log10(max($value, 1e-30) / 0.5)}]]"
        }
        incr k
    }
    close $handle
}

# Normal mode with a sine at the input
proc modelrun::normal {folder name parameters amplitude frequency} {
    variable warmup
    variable record
    variable rate
    set tone [spectrum::coherent_bin $frequency $rate $record]
    set exact [expr {$tone * $rate / $record}]
    dict set parameters tone_amplitude_v $amplitude
    dict set parameters tone_frequency_hz $exact
    set rows [run $folder $name $parameters [expr {$warmup + $record}]]
    set result [analyse_bits [column $rows 1 $warmup] $exact]
    dict set result frequency $exact
    dict set result peak_v1 [peak [column $rows 2 $warmup]]
    return $result
}

# Test mode with the stimulus generator at a level code, tone and delay
proc modelrun::test {folder name parameters level fsel delay} {
    variable warmup
    variable record
    variable rate
    dict set parameters tone_amplitude_v 0
    set rows [run $folder $name $parameters [expr {$warmup + $record}] [dict create test 1 level $level fsel $fsel delay $delay]]
    set frequency [expr {$fsel ? $rate / 256 : $rate / 1024}]
    set generator [analyse_bits [column $rows 4 $warmup] $frequency]
    set result [analyse_bits [column $rows 1 $warmup] $frequency]
    dict set result frequency $frequency
    dict set result peak_v1 [peak [column $rows 2 $warmup]]
    dict set result generator_snr_db [dict get $generator snr_db]
    return $result
}

# Largest magnitude in a list
proc modelrun::peak {values} {
    set largest 0.0
    foreach value $values { set largest [expr {max($largest, abs($value))}] }
    return $largest
}

# Model against a transistor record over 128 clocks

# columns are the record's wrdata columns. The model starts from the record's
# held outputs at clock first and takes the record's own DAC bits (Y at the
# middle of each PH2) open loop, with the same input and noise off. The swing
# is the rms about the mean of integrator 1's held output over the 128 clocks
# from clock first. A closed-loop run from the same state counts the bits
# that agree, as a diagnostic only.
proc modelrun::agreement {folder parameters columns vin first vddd_threshold} {
    set count 128
    set times [measure::column $columns time]
    set holds [deck::hold_instants $first [expr {$count + 1}]]
    set record_v1 {}
    foreach p [measure::sample $times [measure::column $columns v(xdut.out1p)] $holds] \
            n [measure::sample $times [measure::column $columns v(xdut.out1n)] $holds] {
        lappend record_v1 [expr {$p - $n}]
    }
    set record_v2 {}
    foreach p [measure::sample $times [measure::column $columns v(xdut.out2p)] [lrange $holds 0 0]] \
            n [measure::sample $times [measure::column $columns v(xdut.out2n)] [lrange $holds 0 0]] {
        lappend record_v2 [expr {$p - $n}]
    }
    set middles [deck::instants $first [expr {$count + 1}] 0.75]
    set bits {}
    foreach y [measure::sample $times [measure::column $columns v(xdut.y)] $middles] \
            yb [measure::sample $times [measure::column $columns v(xdut.yb)] $middles] {
        if {abs($y - $yb) < $vddd_threshold} { error "modelrun: Y and YB are not apart in a PH2 of the record" }
        lappend bits [expr {$y > $yb ? 1 : 0}]
    }

    # drive the model open loop with the record's bits
    dict set parameters vin_dc_v $vin
    dict set parameters tone_amplitude_v 0
    dict set parameters noise_on 0
    dict set parameters start_v1_v [lindex $record_v1 0]
    dict set parameters start_v2_v [lindex $record_v2 0]
    dict set parameters start_bit [lindex $bits 0]
    set drive [file join $folder agreement.bits]
    set handle [open $drive w]
    puts $handle [join [lrange $bits 0 end-1] \n]
    close $handle
    set rows [run $folder open_loop $parameters $count {} $drive]
    set model_v1 [concat [list [lindex $record_v1 0]] [column [lrange $rows 0 end-1] 2]]
    set transistor_swing [measure::rms_ac [lrange $record_v1 0 end-1]]
    set model_swing [measure::rms_ac $model_v1]
    if {$transistor_swing <= 0} { error "modelrun: the record's integrator 1 does not move" }

    # run it closed loop from the same state
    set rows [run $folder closed_loop $parameters $count]
    set agree 0
    foreach row $rows bit [lrange $bits 1 end] {
        if {[lindex $row 1] == $bit} { incr agree }
    }
    return [dict create transistor_mv [expr {$transistor_swing * 1e3}] model_mv [expr {$model_swing * 1e3}] \
        swing_error_pct [expr {100 * abs($model_swing - $transistor_swing) / $transistor_swing}] bits_agree $agree]
}
