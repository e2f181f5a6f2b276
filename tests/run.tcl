# Unit test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach test [lsort [glob -directory $here test_*.tcl]] {
    puts "== [file tail $test]"
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        incr passed $good
        incr failed $bad
    } else {
        puts "[file tail $test] printed no closing line"
        incr failed
    }
    if {$status && ![regexp -line {^\d+ passed, [1-9]\d* failed$} $output]} {
        puts "[file tail $test] stopped with an error"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
