# Runs the tests/*.test files (tcltest), one tclsh process per file so each is a stage with its
# own time, and ends with the summary line "N passed, N failed, N skipped".
# Usage: tclsh tests/all.tcl [-file glob] [-notfile glob] [-lanes N]  (other args are passed to
# each file)
# -lanes N runs up to N files at once, each with SCATHE_JOBS = max(1, jobs / N) ngspice processes
# (jobs: $SCATHE_JOBS, else the cores this process may use), the longest first by the stage times
# of the last landing log (reports/ci_2core.txt; a file not in it counts as short). A search step
# with fewer open decks than processes leaves a process idle; another file's decks fill it. Every
# file runs as it does alone (own cache, own tclsh); only its SCATHE_JOBS and start time change,
# and no result depends on either. Measured on the landing suite, 2 cores, 2026-12-17 (make
# ci-log on commit d84a42f): 56.5 min in one lane, user time 100.0 min (the 2 cores 88% busy).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pattern *.test
set skip {}
set pass {}
set lanes 1
foreach {k v} $argv {
    switch -- $k {
        -file { set pattern $v }
        -notfile { set skip $v }
        -lanes {
            if {![string is integer -strict $v] || $v < 1} { puts "all.tcl: -lanes wants a positive integer, not '$v'"; exit 2 }
            set lanes $v
        }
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
if {$skip ne ""} { set files [lsearch -all -inline -not -glob $files */$skip] }

# Longest first when files run side by side: stage times of the last landing log.
if {$lanes > 1} {
    set cost {}
    set log [file join $root reports ci_2core.txt]
    if {[file readable $log]} {
        set h [open $log]
        foreach l [split [read $h] \n] {
            if {[regexp {^stage (\S+\.test)\s+([0-9.]+) s$} $l -> t s]} { dict set cost $t $s }
        }
        close $h
    }
    set files [lmap e [lsort -real -decreasing -index 1 [lmap f $files {
        list $f [expr {[dict exists $cost [file tail $f]] ? [dict get $cost [file tail $f]] : 0.0}]
    }]] { lindex $e 0 }]
    if {[info exists ::env(SCATHE_JOBS)] && [string is integer -strict $::env(SCATHE_JOBS)]} {
        set jobs $::env(SCATHE_JOBS)
    } else {
        set jobs 1
        catch {set jobs [exec env -u OMP_NUM_THREADS nproc]}
    }
    set ::env(SCATHE_JOBS) [expr {max(1, $jobs / $lanes)}]
}

set P 0; set F 0; set S 0
set failed_files {}
set t_all [clock milliseconds]

# A file has finished: print its output and stage line, count its summary.
proc finish {f out dt} {
    global P F S failed_files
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

proc readable {ch} {
    global running done_event
    dict set running $ch out "[dict get $running $ch out][read $ch]"
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    set r [dict get $running $ch]
    dict unset running $ch
    finish [dict get $r file] [dict get $r out] [expr {([clock milliseconds] - [dict get $r t0]) / 1000.0}]
    set done_event 1
}

set running {}
set queue $files
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $lanes} {
        set f [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set ch [open |[list [info nameofexecutable] $f {*}$pass 2>@1] r]
        fconfigure $ch -blocking 0
        dict set running $ch [dict create file $f out "" t0 [clock milliseconds]]
        fileevent $ch readable [list readable $ch]
    }
    vwait done_event
}
puts [format "all stages %.1f s" [expr {([clock milliseconds] - $t_all) / 1000.0}]]
if {[llength $failed_files]} { puts "files with failures: $failed_files" }
puts "$P passed, $F failed, $S skipped"
exit [expr {$F > 0 || $P == 0}]
