# Spectrum and SNR tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts spectrum.tcl]

# Make a sine with seeded white noise
proc noisy_sine {count bin amplitude sigma seed {third 0.0}} {
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set a [expr {rand()}]
        set b [expr {rand()}]
        set gauss [expr {sqrt(-2 * log(1 - $a)) * cos(2 * $pi * $b)}]
        set phase [expr {2 * $pi * $bin * $n / $count}]
        lappend values [expr {$amplitude * sin($phase + 0.3) + $third * sin(3 * $phase) + $sigma * $gauss}]
    }
    return $values
}

puts "spectrum tests: 4096-point records"

harness::case "full-scale sine carries 0.5 in its main lobe" {
    set bins [spectrum::power [noisy_sine 4096 37 1.0 1e-5 1]]
    harness::near [dict get [spectrum::analyse $bins 37 2048] signal] 0.5 1e-3
}

harness::case "sine with known SNR over the whole band" {
    # amplitude 1 and sigma 0.01 give 0.5 / 1e-4, or 36.99 dB
    set bins [spectrum::power [noisy_sine 4096 37 1.0 0.01 2]]
    harness::near [dict get [spectrum::analyse $bins 37 2048] snr_db] 36.99 0.3
}

harness::case "half the band holds half the noise" {
    set bins [spectrum::power [noisy_sine 4096 37 1.0 0.01 3]]
    harness::near [dict get [spectrum::analyse $bins 37 1024] snr_db] 40.0 0.7
}

harness::case "twice the noise power reads 3 dB lower" {
    set first [dict get [spectrum::analyse [spectrum::power [noisy_sine 4096 37 1.0 0.01 4]] 37 2048] snr_db]
    set second [dict get [spectrum::analyse [spectrum::power [noisy_sine 4096 37 1.0 [expr {0.01 * sqrt(2)}] 4]] 37 2048] snr_db]
    harness::near [expr {$first - $second}] 3.01 0.3
}

harness::case "a third harmonic lowers SNDR and leaves SNR" {
    # a harmonic at -40 dBc over noise at -77 dB
    set bins [spectrum::power [noisy_sine 4096 37 1.0 1e-4 5 0.01]]
    set result [spectrum::analyse $bins 37 2048]
    harness::near [dict get $result snr_db] 76.99 0.7
    harness::near [dict get $result sndr_db] 40.0 0.05
    harness::near [dict get $result harmonics_db] -40.0 0.05
}

harness::case "bits read and turn into levels" {
    set path [file join [file dirname [info script]] cases bits_garbled.txt]
    harness::fails { spectrum::read_values $path } "*line 4*"
    harness::near [lindex [spectrum::levels {0 1 1}] 0] -1.0 0
}

harness::case "a missing file fails" {
    harness::fails { spectrum::read_values [file join $here cases absent.txt] } "*no data file*"
}

harness::case "a record that is no power of two fails" {
    harness::fails { spectrum::power [lrepeat 1000 0.5] } "*power of two*"
}

harness::case "a non-number in the record fails" {
    harness::fails { spectrum::power [lreplace [lrepeat 64 0.5] 3 3 abc] } "*not a number*"
}

harness::case "a signal bin at DC fails" {
    harness::fails { spectrum::analyse [spectrum::power [noisy_sine 64 5 1.0 0.01 6]] 2 32 } "*too near DC*"
}

harness::finish
