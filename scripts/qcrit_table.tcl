# Qcrit table of one flavour/corner built cell by cell (so a long run leaves complete cells
# behind): after each cell the merged result is written to reports/qcrit_<flavour>_<corner>.*
# Usage: tclsh scripts/qcrit_table.tcl FLAVOUR CORNER {ages} {stress} ?cells?
#   e.g.  tclsh scripts/qcrit_table.tcl R TT {41mV} {dc ac}
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here lib]
package require scathe
set scathe::log::quiet [expr {![info exists ::env(SCATHE_VERBOSE)]}]
lassign $argv flavour corner ages stress cells
set_corner -corner $corner -flavour $flavour -view extracted
load_cells seq_qcrit
if {$cells eq ""} { set cells {DFFHQNx1 DHLx2 DLLx1 ICGx2 DFFLQx4 SDFHx1 DFFASRHQNx1} }
set all ""
set t0 [clock milliseconds]
foreach c $cells {
    set r [char_qcrit -cells $c -ages $ages -stress $stress -verify]
    if {$all eq ""} {
        set all $r
    } else {
        dict set all rows [concat [dict get $all rows] [dict get $r rows]]
        dict set all meta decks_run [expr {[dict get $all meta decks_run] + [dict get $r meta decks_run]}]
        dict set all meta decks_per_bisection_max [expr {max([dict get $all meta decks_per_bisection_max], [dict get $r meta decks_per_bisection_max])}]
        set n 0; set ok 0
        foreach x [dict get $all rows] { if {[dict get $x check] ne ""} { incr n; if {[dict get $x check] eq "pass"} { incr ok } } }
        dict set all meta verified "$ok of $n Qcrit values confirmed by direct runs at Qcrit +- 2 x resolution"
    }
    dict set all meta wall_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts "qcrit_table: $c done, [dict get $all meta wall_s] s; [write_qcrit $all]"
    flush stdout
}
