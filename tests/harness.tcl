# Test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Run one case and report it
proc harness::case {name body} {
    variable passed
    variable failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

# Check a value against a bound
proc harness::near {got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "got $got, want $want within $tolerance"
    }
}

# Check that a script fails
proc harness::fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "expected an error matching '$pattern'" }
    if {![string match $pattern $message]} { error "error '$message' does not match '$pattern'" }
}

# Print the closing line
proc harness::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
