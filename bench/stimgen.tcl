#!/usr/bin/env tclsh
# Stimulus generator bench under Icarus

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build stimgen_bench]
}
file mkdir $folder

# Settings of the reset runs: test_en, level, fsel, delay
set reset_settings {
    {1 2 0 7}
    {1 0 0 0}
    {1 7 1 15}
    {1 1 1 3}
    {0 4 0 9}
}

# Run a compiled bench and return what it printed
proc simulate {binary log arguments} {
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} printed]} {
        error "vvp $binary failed: $printed"
    }
    set handle [open $log a]
    puts $handle $printed
    close $handle
    if {[regexp -line {^(ERROR|.*error:)} $printed]} { error "vvp $binary reported an error" }
    return $printed
}

# Read one count that a bench printed
proc count {printed pattern what} {
    set found [regexp -all -line -inline $pattern $printed]
    if {[llength $found] != 2} { error "the bench printed [expr {[llength $found] / 2}] $what lines, not one" }
    return [lindex $found 1]
}

if {[catch {
    set rtl [file join $root rtl stimgen.sv]
    set check [file join $folder stimgen_check.vvp]
    set reset [file join $folder stimgen_reset.vvp]
    set log [file join $folder stimgen.log]
    file delete $log

    # compile both benches
    puts "stimgen: compiling the RTL with both benches"
    exec iverilog -g2012 -Wall -o $check $rtl [file join $root tests stimgen_check.sv] 2>@1
    exec iverilog -g2012 -Wall -o $reset $rtl [file join $root tests stimgen_reset.sv] 2>@1

    # self-checking bench against the reference model
    puts "stimgen: self-checking bench"
    set started [clock milliseconds]
    set printed [simulate $check $log {}]
    set failures [count $printed {^stimgen_check: failures = (\d+)$} "failure count"]
    foreach line [split $printed \n] {
        if {[string match "stimgen_check: FAIL*" $line]} { puts $line }
    }
    puts "stimgen: [lindex [regexp -inline -line {\d+ clocks compared.*} $printed] 0]"
    puts "stimgen: bench took [expr {([clock milliseconds] - $started) / 1000}] s"

    # reset test, one run from time zero for each setting
    set unknown 0
    foreach setting $reset_settings {
        lassign $setting enable level fsel delay
        puts "stimgen: reset test with test_en $enable, level $level, fsel $fsel, delay $delay"
        set printed [simulate $reset $log [list +enable=$enable +level=$level +fsel=$fsel +delay=$delay]]
        incr unknown [count $printed {^stimgen_reset: unknown_outputs = (\d+)$} "unknown output count"]
        foreach line [split $printed \n] {
            if {[string match "stimgen_reset: unknown output*" $line]} { puts $line }
        }
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
} failure]} {
    puts "stimgen: $failure"
    exit 1
}
