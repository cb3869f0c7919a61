package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set totals {passed 0 failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    dict set ::totals passed $numTests(Passed)
    dict set ::totals failed $numTests(Failed)
}
tcltest::runAllTests

puts "tcltest: [dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] > 0}]
