# Runs the tests/*.test files (tcltest), one tclsh process per file so each is a stage with its
# own time, and ends with the summary line "N passed, N failed, N skipped".
# Usage: tclsh tests/all.tcl [-file glob] [-notfile glob]  (other args are passed to each file)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pattern *.test
set skip {}
set pass {}
foreach {k v} $argv {
    switch -- $k {
        -file { set pattern $v }
        -notfile { set skip $v }
        default { lappend pass $k $v }
    }
}
# Fresh cache for the whole suite unless the caller set one (CI characterises afresh).
if {![info exists ::env(SCATHE_CACHE)]} {
    set ::env(SCATHE_CACHE) [file join $root build test-cache]
    file delete -force $::env(SCATHE_CACHE)
}
set files {}
foreach p $pattern { lappend files {*}[glob -nocomplain -directory $here $p] }
set files [lsort -unique $files]
set P 0; set F 0; set S 0
set failed_files {}
set t_all [clock milliseconds]
foreach f $files {
    if {$skip ne "" && [string match $skip [file tail $f]]} continue
    set t0 [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $f {*}$pass 2>@1} out]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s n]} {
        incr P $p; incr S $s; incr F $n
        if {$n} { lappend failed_files [file tail $f] }
    } else {
        # A file that died before its summary counts as one failure.
        incr F
        lappend failed_files [file tail $f]
    }
    puts [format "stage %-28s %8.1f s" [file tail $f] $dt]
    flush stdout
}
puts [format "all stages %.1f s" [expr {([clock milliseconds] - $t_all) / 1000.0}]]
if {[llength $failed_files]} { puts "files with failures: $failed_files" }
puts "$P passed, $F failed, $S skipped"
exit [expr {$F > 0 || $P == 0}]
