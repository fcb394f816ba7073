# One of the Scathe processes of core_runner.test's two-process test: loads Scathe, writes READY,
# waits for GO (at most 1200 polls of 50 ms), runs one batch of four INVx1 decks on $SCATHE_CACHE
# and writes the results to OUT, so two such processes start their batches together.
# Usage: tclsh tests/cases/two_proc_batch.tcl READY GO OUT
lassign $argv ready go out
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require scathe
set scathe::log::quiet 1
load_cells comb
set decks [lmap l {1.44 2.88 5.76 11.52} { scathe::comb::deck INVx1 A Y negative_unate {} 20e-12 [expr {$l * 1e-15}] }]
close [open $ready w]
for {set i 0} {$i < 1200 && ![file exists $go]} {incr i} { after 50 }
if {![file exists $go]} { puts stderr "two_proc_batch: no go file $go"; exit 2 }
set r [scathe::run::batch $decks]
set f [open $out w]; puts $f $r; close $f
