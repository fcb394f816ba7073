# make bench: decks per second for 64 INVx1 decks on all cores (cold cache), the pool overhead
# ratio (wall time x processes / sum of the ngspice processes' own wall times) and the time of a
# fully cached rerun. A benchmark, not a test: it prints, it does not assert.
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require scathe
set scathe::log::quiet 1
set ::env(SCATHE_CACHE) [file join $here build bench-cache]
file delete -force $::env(SCATHE_CACHE)
load_cells comb
set decks {}
foreach s {5 8 10 15 20 30 40 60} {
    foreach l {0.72 1.0 1.44 2.0 2.88 4.0 5.76 8.0} {
        lappend decks [scathe::comb::deck INVx1 A Y negative_unate {} [expr {$s*1e-12}] [expr {$l*1e-15}]]
    }
}
set pool [scathe::run::pool_size]
set t0 [clock microseconds]
scathe::run::batch $decks bench
set wall [expr {([clock microseconds] - $t0) / 1e6}]
set procs $scathe::run::stats(proc_seconds)
set ratio [expr {$wall * min($pool, [llength $decks]) / $procs}]
set t1 [clock microseconds]
scathe::run::batch $decks bench
set cached [expr {([clock microseconds] - $t1) / 1e6}]
puts [format "bench: %d INVx1 decks, %d processes, %s" [llength $decks] $pool [scathe::env::ngspice_version]]
puts [format "bench: cold  %.2f s wall, %.1f decks/s, overhead ratio %.3f (target <= 1.15)" $wall [expr {[llength $decks]/$wall}] $ratio]
puts [format "bench: warm  %.3f s for the fully cached rerun (target < 1 s)" $cached]
