package require tcltest 2

set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach name {Total Passed Skipped Failed} {
        dict set ::totals $name $numTests($name)
    }
}

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
tcltest::runAllTests
puts "tcltest: [dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
exit [expr {[dict get $totals Failed] > 0 || [dict get $totals Total] == 0}]
