# Runs every tests/*.test file with tcltest and ends with "N passed, N failed".
# Usage: tclsh tests/all.tcl [-file pattern] [other tcltest options]
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv
# Fresh cache for the whole suite unless the caller set one (CI characterises afresh).
if {![info exists ::env(SCATHE_CACHE)]} {
    set ::env(SCATHE_CACHE) [file join [file dirname $here] build test-cache-[pid]]
    file delete -force $::env(SCATHE_CACHE)
}
# Count results across files (singleproc keeps the counters in this interpreter).
proc tcltest::cleanupTestsHook {} {}
runAllTests
set p $tcltest::numTests(Passed)
set f $tcltest::numTests(Failed)
set s $tcltest::numTests(Skipped)
puts "$p passed, $f failed, $s skipped"
exit [expr {$f > 0 || $p == 0}]
