# Measurement procedures

namespace eval measure {}

# Read an ngspice wrdata file

# The file must have been written with wr_singlescale and wr_vecnames set,
# so it holds one header line and one time column. Returns a dict of
# column name to list of values.
proc measure::read_wrdata {path} {
    if {![file readable $path]} { error "measure: no data file $path" }
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} { close $handle; error "measure: no header in $path" }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != [llength $names]} {
            close $handle
            error "measure: line $row of $path has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                close $handle
                error "measure: line $row of $path has a non-number '$word'"
            }
            dict lappend columns $name $word
        }
    }
    close $handle
    if {[llength [dict get $columns [lindex $names 0]]] < 2} { error "measure: $path holds fewer than two rows" }
    return $columns
}

# Look up a column by its name, ignoring case
proc measure::column {columns name} {
    foreach key [dict keys $columns] {
        if {[string equal -nocase $key $name]} { return [dict get $columns $key] }
    }
    error "measure: no column $name (have [dict keys $columns])"
}

# Interpolate a waveform at given instants
proc measure::sample {times values instants} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} { error "measure: sample needs equal time and value lists" }
    set result {}
    set index 0
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "measure: instant $instant lies outside the record"
        }
        if {$index > 0 && [lindex $times $index] > $instant} { set index 0 }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $instant} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Slice levels into plus and minus one
proc measure::bits {levels threshold} {
    set result {}
    foreach level $levels { lappend result [expr {$level > $threshold ? 1 : -1}] }
    return $result
}

# Decimate by a sinc-squared filter

# Returns the outputs whose 2*ratio-1 taps lie wholly inside the record, one
# every ratio samples, counted from the first full window.
proc measure::sinc2 {samples ratio} {
    if {$ratio < 1} { error "measure: decimation ratio must be positive" }
    set length [expr {2 * $ratio - 1}]
    set taps {}
    for {set k 0} {$k < $length} {incr k} {
        lappend taps [expr {double($ratio - abs($k - ($ratio - 1))) / ($ratio * $ratio)}]
    }
    set count [llength $samples]
    if {$count < $length} { error "measure: $count samples are fewer than one sinc2 window of $length" }
    set outputs {}
    for {set end [expr {$length - 1}]} {$end < $count} {incr end $ratio} {
        set sum 0.0
        set start [expr {$end - $length + 1}]
        foreach tap $taps value [lrange $samples $start $end] {
            set sum [expr {$sum + $tap * $value}]
        }
        lappend outputs $sum
    }
    return $outputs
}

# Average a list
proc measure::mean {values} {
    if {![llength $values]} { error "measure: mean of nothing" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# Root mean square about the mean
proc measure::rms_ac {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# Fit a sine over whole periods

# The record must span an integer number of periods of length period
# samples. Returns amplitude, phase in radians and mean.
proc measure::sine_fit {values period} {
    set count [llength $values]
    if {$period < 2 || $count < $period || $count % $period != 0} {
        error "measure: sine_fit needs whole periods of $period samples, got $count"
    }
    set pi [expr {acos(-1)}]
    set in_phase 0.0
    set quadrature 0.0
    set sum 0.0
    set n 0
    foreach value $values {
        set angle [expr {2 * $pi * $n / $period}]
        set in_phase [expr {$in_phase + $value * sin($angle)}]
        set quadrature [expr {$quadrature + $value * cos($angle)}]
        set sum [expr {$sum + $value}]
        incr n
    }
    set in_phase [expr {2 * $in_phase / $count}]
    set quadrature [expr {2 * $quadrature / $count}]
    return [list [expr {hypot($in_phase, $quadrature)}] [expr {atan2($quadrature, $in_phase)}] [expr {$sum / $count}]]
}

# Find input offset and integrator gain from the drift

# outputs holds the integrator output at the end of each hold phase, dac the
# reference fed back in each integration between them (+1 or -1, one fewer).
# Each step is gain*(offset - dac*reference); returns offset and gain.
proc measure::offset_drift {outputs dac reference} {
    set steps [expr {[llength $outputs] - 1}]
    if {$steps < 2 || [llength $dac] != $steps} { error "measure: offset_drift needs one DAC level a step" }
    set plus 0
    set minus 0
    foreach level $dac {
        if {$level == 1} { incr plus } elseif {$level == -1} { incr minus } else { error "measure: DAC level $level is not +1 or -1" }
    }
    if {$plus != $minus} { error "measure: offset_drift needs as many +1 as -1 DAC levels" }
    set sum 0.0
    set weighted 0.0
    foreach before [lrange $outputs 0 end-1] after [lrange $outputs 1 end] level $dac {
        set step [expr {$after - $before}]
        set sum [expr {$sum + $step}]
        set weighted [expr {$weighted - $step * $level}]
    }
    set gain [expr {$weighted / ($steps * $reference)}]
    if {$gain == 0} { error "measure: the integrator shows no gain" }
    return [list [expr {$sum / $steps / $gain}] $gain]
}

# Average power drawn from a source

# current is the source's branch current in ngspice's sign (negative when it
# delivers); volts its fixed value. Trapezoidal average between from and to.
proc measure::power {times current volts from to} {
    if {$to <= $from} { error "measure: power window is empty" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} { error "measure: power window lies outside the record" }
    set energy 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        if {$t1 <= $from || $t0 >= $to} continue
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$t1 == $t0} continue
        set ia [expr {$i0 + ($i1 - $i0) * ($a - $t0) / ($t1 - $t0)}]
        set ib [expr {$i0 + ($i1 - $i0) * ($b - $t0) / ($t1 - $t0)}]
        set energy [expr {$energy - 0.5 * ($ia + $ib) * ($b - $a) * $volts}]
    }
    return [expr {$energy / ($to - $from)}]
}
