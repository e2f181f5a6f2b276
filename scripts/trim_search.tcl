# Trim code search

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Split a signed code into sign and magnitude bits, TRIM0 first
proc trim::bits {code} {
    if {![string is integer -strict $code] || abs($code) > 31} { error "trim: code $code is outside -31 to 31" }
    set magnitude [expr {abs($code)}]
    set result {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend result [expr {($magnitude >> $bit) & 1}] }
    lappend result [expr {$code < 0 ? 1 : 0}]
    return $result
}

# Pick the code whose offset is nearer zero
proc trim::nearer {code_a offset_a code_b offset_b} {
    return [expr {abs($offset_b) < abs($offset_a) ? $code_b : $code_a}]
}

# Check the tester's code against its neighbours on transistors
# measure is a command prefix that returns the input-referred offset for a
# code; a larger code must raise it. The codes on either side of chosen are
# measured, and one more beyond the side where the offset has not yet changed
# sign, so that the code nearest zero is known whenever it lies within one
# code of chosen. Returns that code and a dict of every code measured; fails
# when the code nearest zero lies further from chosen. seen holds codes
# already measured, which are not measured again.
proc trim::confirm {measure chosen {seen {}}} {
    if {![string is integer -strict $chosen] || abs($chosen) > 31} { error "trim: code $chosen is outside -31 to 31" }
    set low [expr {max($chosen - 1, -31)}]
    set high [expr {min($chosen + 1, 31)}]
    for {set code $low} {$code <= $high} {incr code} {
        if {![dict exists $seen $code]} { dict set seen $code [{*}$measure $code] }
    }
    # the offset still below zero at the upper neighbour, or above it at the lower
    foreach {edge next side} [list $high [expr {$high + 1}] 1 $low [expr {$low - 1}] -1] {
        if {abs($next) > 31 || $side * [dict get $seen $edge] >= 0} { continue }
        if {![dict exists $seen $next]} { dict set seen $next [{*}$measure $next] }
        if {$side * [dict get $seen $next] < 0 || [nearer $edge [dict get $seen $edge] $next [dict get $seen $next]] == $next} {
            error "trim: on transistors the code nearest zero is $next or beyond, more than one code from the tester's code $chosen"
        }
        return [list $edge $seen]
    }
    set best $chosen
    for {set code $low} {$code <= $high} {incr code} {
        set best [nearer $best [dict get $seen $best] $code [dict get $seen $code]]
    }
    return [list $best $seen]
}

# Compare code 0 before and after the search

# Returns the change in mV, or fails when it exceeds limit, because the
# integrator was still settling and every reach would be biased.
proc trim::check_settled {before after limit} {
    set change [expr {$after - $before}]
    if {abs($change) > $limit} {
        error "trim: code 0 moved by [format %.3f $change] mV during the search, more than $limit mV, so the warm-up is too short"
    }
    return $change
}

# Run the cocotb tester on the model for one offset

# Writes the model's parameter file into folder and returns the tester's code
# and a dict of the offset it measured at each code. tester is the folder of
# the test module, for copies of it. Runs take a lock, because every run
# shares one Verilator build and the first one builds it.
proc trim::tester {folder offset step_up step_down seed {tester ""}} {
    global env
    variable root
    if {$tester eq ""} { set tester [file join $root tester] }
    set venv [file join $root build venv bin]
    if {![file executable [file join $venv cocotb-config]]} {
        error "trim: no cocotb under build/venv, so the tester cannot run"
    }
    foreach {name value} [list offset $offset step_up $step_up step_down $step_down] {
        if {![string is double -strict $value]} { error "trim: the tester's $name is '$value', not a number" }
    }
    file mkdir $folder
    set params [file join $folder tester.params]
    set result [file join $folder tester.result]
    set handle [open $params w]
    puts $handle "offset_mv $offset"
    puts $handle "trim_step_up_mv $step_up"
    puts $handle "trim_step_down_mv $step_down"
    puts $handle "noise_seed $seed"
    puts $handle "noise_on 1"
    close $handle
    file delete $result
    file mkdir [file join $root build tester]

    set path $env(PATH)
    set env(PATH) "$venv:$path"
    set env(TRIM_RESULT) $result
    set status [catch {
        exec flock [file join $root build tester lock] make -s -f [file join $root tester Makefile] \
            PARAMS=$params TESTER=$tester COCOTB_RESULTS_FILE=[file join $folder tester.xml] \
            > [file join $folder tester.log] 2>@1
    } failure]
    set env(PATH) $path
    unset env(TRIM_RESULT)
    if {$status} { error "trim: the tester failed, see [file join $folder tester.log] ($failure)" }
    return [trim::read_tester $result]
}

# Read the tester's result file
proc trim::read_tester {path} {
    if {![file exists $path]} { error "trim: the tester wrote no result" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set seen [dict create]
    set found ""
    foreach line [split $text \n] {
        if {[regexp {^code (-?\d+) (\S+)$} $line -> code offset] && [string is double -strict $offset]} {
            dict set seen $code $offset
        } elseif {[regexp {^found (-?\d+)$} $line -> code]} {
            set found $code
        } elseif {[string trim $line] ne ""} {
            error "trim: the tester's result has a garbled line '$line'"
        }
    }
    if {$found eq "" || ![dict exists $seen $found]} { error "trim: the tester's result names no measured code" }
    return [list $found $seen]
}
