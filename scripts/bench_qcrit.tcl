# make bench-qcrit: the full critical-charge table of one flavour/corner (default R, TT): 7 cells,
# every storage node, both stored values, both clock phases, fresh + 22/41/77 mV under AC and
# DC, with the independent check (direct runs at Qcrit +- 2 x resolution). All cores unless
# $SCATHE_JOBS says otherwise. Cold cache in build/bench-qcrit-cache unless QCRIT_WARM=1 or
# $SCATHE_CACHE is set. Prints wall time, decks run and decks per bisection, and writes
# reports/qcrit_<flavour>_<corner>.{csv,md}. A benchmark, not a test: it asserts nothing.
# Usage: tclsh scripts/bench_qcrit.tcl ?FLAVOUR? ?CORNER?
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require scathe
set scathe::log::quiet [expr {![info exists ::env(SCATHE_VERBOSE)]}]
set flavour [expr {[llength $argv] > 0 ? [lindex $argv 0] : "R"}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "TT"}]
if {![info exists ::env(SCATHE_CACHE)] || $::env(SCATHE_CACHE) eq ""} {
    set ::env(SCATHE_CACHE) [file join $here build bench-qcrit-cache]
    if {![info exists ::env(QCRIT_WARM)]} { file delete -force $::env(SCATHE_CACHE) }
}
set_corner -corner $corner -flavour $flavour -view extracted
load_cells seq_qcrit
set t0 [clock milliseconds]
set r [char_qcrit -ages {0 22mV 41mV 77mV} -stress {ac dc} -verify]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
lassign [write_qcrit $r] csv md
set m [dict get $r meta]
set rows [dict get $r rows]
set up [scathe::qcrit::rows_where $r status upset]
set nd 0
foreach x $up { incr nd [dict get $x decks] }
puts [format "bench-qcrit: flavour %s corner %s, %d processes, %s, strike tr %s ps tf %s ps" $flavour $corner \
    [scathe::run::pool_size] [scathe::env::ngspice_version] [dict get $m tr_ps] [dict get $m tf_ps]]
puts [format "bench-qcrit: wall %.1f s, %d decks run (%.2f decks/s), %d cache hits" $wall \
    $scathe::run::stats(ran) [expr {$scathe::run::stats(ran) / max($wall, 1e-3)}] $scathe::run::stats(hits)]
puts [format "bench-qcrit: %d rows: %d upset, %d no upset up to %s fC, %d unreachable" [llength $rows] [llength $up] \
    [llength [scathe::qcrit::rows_where $r status no_upset]] [dict get $m ceiling_fC] \
    [llength [scathe::qcrit::rows_where $r status unreachable]]]
if {[llength $up]} {
    puts [format "bench-qcrit: decks per bisection: max %d, mean %.2f (at %s fC resolution)" \
        [dict get $m decks_per_bisection_max] [expr {double($nd) / [llength $up]}] [dict get $m resolution_fC]]
}
puts "bench-qcrit: independent check: [dict get $m verified]"
puts "bench-qcrit: wrote $csv $md"
