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

# Bisect for the code that cancels the offset

# measure is a command prefix that returns the input-referred offset for a
# code; a larger code must raise it. seen holds codes already measured, which
# are not measured again. Returns the found code and a dict of every code
# measured.
proc trim::search {measure {seen {}}} {
    foreach code {0 31 -31} {
        if {![dict exists $seen $code]} { dict set seen $code [{*}$measure $code] }
    }
    set low -31
    set high 31
    if {[dict get $seen $low] > 0} { return [list $low $seen] }
    if {[dict get $seen $high] < 0} { return [list $high $seen] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {![dict exists $seen $middle]} { dict set seen $middle [{*}$measure $middle] }
        if {[dict get $seen $middle] <= 0} { set low $middle } else { set high $middle }
    }
    set found [nearer $low [dict get $seen $low] $high [dict get $seen $high]]
    return [list $found $seen]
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
