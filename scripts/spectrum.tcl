# Spectra and signal-to-noise ratios

package require math::fourier

namespace eval spectrum {
    # Half-width in bins of the 4-term Blackman-Harris main lobe
    variable lobe 4
}

# Read one number a line, or a bit as 0 and 1, into a list
proc spectrum::read_values {path {column 0}} {
    if {![file readable $path]} { error "spectrum: no data file $path" }
    set handle [open $path]
    set values {}
    set row 0
    while {[gets $handle line] >= 0} {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set word [lindex $words $column]
        if {![string is double -strict $word]} {
            close $handle
            error "spectrum: line $row of $path has no number in column [expr {$column + 1}]"
        }
        lappend values $word
    }
    close $handle
    if {[llength $values] < 2} { error "spectrum: $path holds fewer than two values" }
    return $values
}

# Turn 0 and 1 bits into -1 and +1
proc spectrum::levels {bits} {
    set result {}
    foreach bit $bits {
        if {$bit == 1} { lappend result 1.0 } elseif {$bit == 0} { lappend result -1.0 } else { error "spectrum: '$bit' is not a bit" }
    }
    return $result
}

# Four-term Blackman-Harris window
proc spectrum::window {count} {
    set pi [expr {acos(-1)}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {2 * $pi * $n / $count}]
        lappend result [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2 * $x) - 0.01168 * cos(3 * $x)}]
    }
    return $result
}

# Windowed power spectrum, bins 0 to N/2

# The record must be a power of two long. Bin powers are scaled so that a
# full-scale sine of amplitude 1 sums to 0.5 over its main lobe.
proc spectrum::power {values} {
    set count [llength $values]
    if {$count < 64 || ($count & ($count - 1)) != 0} { error "spectrum: record of $count samples is not a power of two of at least 64" }
    set window [window $count]
    set squares 0.0
    set weighted {}
    foreach value $values weight $window {
        if {![string is double -strict $value]} { error "spectrum: '$value' is not a number" }
        lappend weighted [expr {$value * $weight}]
        set squares [expr {$squares + $weight * $weight}]
    }
    set transform [::math::fourier::dft $weighted]
    set scale [expr {2.0 / ($count * $squares)}]
    set result {}
    foreach pair [lrange $transform 0 [expr {$count / 2}]] {
        lassign $pair re im
        lappend result [expr {($re * $re + $im * $im) * $scale}]
    }
    return $result
}

# Signal and noise in a band

# tone is the signal's bin and band the last bin of the band. Bins next to
# DC and the signal's main lobe are left out, and so are harmonics 2 to 9
# for the SNR. The noise over the counted bins is scaled to the whole band,
# so that the left-out bins count as average noise. Returns a dict with
# signal (power), sndr_db, snr_db and harmonics_db (relative to the signal).
proc spectrum::analyse {bins tone band} {
    variable lobe
    set last [expr {[llength $bins] - 1}]
    if {$tone <= $lobe || $tone + $lobe > $last} { error "spectrum: signal bin $tone lies too near DC or the end" }
    if {$band < $tone || $band > $last} { error "spectrum: band edge bin $band does not hold the signal bin $tone" }
    set signal 0.0
    for {set k [expr {$tone - $lobe}]} {$k <= $tone + $lobe} {incr k} {
        set signal [expr {$signal + [lindex $bins $k]}]
    }
    if {$signal <= 0} { error "spectrum: no signal at bin $tone" }

    # mark the harmonics inside the band
    set harmonic_bins [dict create]
    for {set order 2} {$order <= 9} {incr order} {
        set centre [expr {$order * $tone}]
        if {$centre - $lobe > $band} break
        for {set k [expr {$centre - $lobe}]} {$k <= $centre + $lobe} {incr k} { dict set harmonic_bins $k 1 }
    }

    # sum the noise with and without the harmonics
    set everything 0.0
    set counted_all 0
    set noise 0.0
    set counted 0
    set distortion 0.0
    set usable 0
    for {set k [expr {$lobe + 1}]} {$k <= $band} {incr k} {
        if {abs($k - $tone) <= $lobe} continue
        incr usable
        set value [lindex $bins $k]
        set everything [expr {$everything + $value}]
        incr counted_all
        if {[dict exists $harmonic_bins $k]} {
            set distortion [expr {$distortion + $value}]
        } else {
            set noise [expr {$noise + $value}]
            incr counted
        }
    }
    if {$counted == 0 || $noise <= 0} { error "spectrum: no noise bins in the band" }
    set noise_band [expr {$noise * $band / $counted}]
    set total_band [expr {($noise * $band / $counted) + $distortion}]
    set result [dict create signal $signal noise $noise_band]
    dict set result snr_db [expr {10 * log10($signal / $noise_band)}]
    dict set result sndr_db [expr {10 * log10($signal / $total_band)}]
    dict set result harmonics_db [expr {$distortion > 0 ? 10 * log10($distortion / $signal) : -999.0}]
    return $result
}

# Bin of the nearest whole number of cycles in a record
proc spectrum::coherent_bin {frequency rate count} {
    set bin [expr {int(round($frequency * $count / $rate))}]
    if {$bin < 1} { error "spectrum: $frequency Hz is below one cycle in the record" }
    return $bin
}
