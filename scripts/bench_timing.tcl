# make bench-timing: the full fresh TT characterisation of DFFHQNx1 (header 7x7 grids, every arc,
# pin capacitances) on all cores ($SCATHE_JOBS to change), cold cache. Prints wall time, decks
# run, and decks per constraint point (setup/hold table entries, incl. relaxed and bracket decks).
# A benchmark, not a test. Writes its table file under build/bench-tables (not the real tables).
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require scathe
set scathe::log::quiet [expr {![info exists ::env(SCATHE_VERBOSE)]}]
set ::env(SCATHE_CACHE) [file join $here build bench-timing-cache]
file delete -force $::env(SCATHE_CACHE)
load_cells seq
set scathe::chartiming::out_root [file join $here build bench-tables]
set cell DFFHQNx1
# Count decks per concern by wrapping the batch runner.
array set per {}
rename scathe::run::batch scathe::run::batch_inner
proc scathe::run::batch {decks {label ngspice}} {
    set before $scathe::run::stats(ran)
    set r [scathe::run::batch_inner $decks $label]
    set kind [lindex $label 0]
    if {[string match {*_rising} $kind] || [string match {*_falling} $kind]} { set kind constraint }
    incr ::per($kind) [expr {$scathe::run::stats(ran) - $before}]
    return $r
}
set t0 [clock milliseconds]
set path [char_timing $cell]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set f [open $path]; set d [dict create {*}[read $f]]; close $f
set npts 0
foreach e [dict get $d timing] {
    if {[regexp {^(setup|hold|recovery|removal)_} [dict get $e timing_type]]} {
        dict for {t tb} [dict get $e tables] { incr npts [llength [concat {*}[dict get $tb values]]] }
    }
}
puts [format "bench-timing: %s fresh TT full grid, %d processes, %s" $cell [scathe::run::pool_size] [scathe::env::ngspice_version]]
puts [format "bench-timing: wall %.1f s, %d decks run (%.1f decks/s)" $wall $scathe::run::stats(ran) [expr {$scathe::run::stats(ran) / $wall}]]
foreach k [lsort [array names per]] { puts [format "bench-timing:   %-12s %5d decks" $k $per($k)] }
if {$npts} { puts [format "bench-timing: %d constraint points, %.1f decks per constraint point" $npts [expr {double($per(constraint)) / $npts}]] }
puts "bench-timing: table file $path"
