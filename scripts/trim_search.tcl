# Trim code search

namespace eval trim {}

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
# code; a larger code must raise it. Returns the found code and a dict of every
# code measured.
proc trim::search {measure} {
    set seen [dict create]
    foreach code {0 31 -31} {
        dict set seen $code [{*}$measure $code]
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
