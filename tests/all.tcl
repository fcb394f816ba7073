# Runs every tests/*.test file with tcltest and ends with "N passed, N failed".
# Usage: tclsh tests/all.tcl [-file pattern] [other tcltest options]
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
# Fresh cache for the whole suite unless the caller set one (CI characterises afresh).
if {![info exists ::env(SCATHE_CACHE)]} {
    set ::env(SCATHE_CACHE) [file join [file dirname $here] build test-cache]
    file delete -force $::env(SCATHE_CACHE)
}
set outfile [file join [file dirname $here] build tests.out]
file mkdir [file dirname $outfile]
file delete -force $outfile
configure -testdir $here -singleproc 1 -outfile $outfile {*}$argv
runAllTests
set f [open $outfile]; set text [read $f]; close $f
puts -nonewline $text
set p 0; set n 0; set s 0
foreach {- t p1 s1 n1} [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text] {
    incr p $p1; incr s $s1; incr n $n1
}
puts "$p passed, $n failed, $s skipped"
exit [expr {$n > 0 || $p == 0}]
