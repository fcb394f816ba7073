# Reference: decks written by hand in tests/cases (indep_delay.tcl, indep_check.tcl), not Scathe's templates or judges, at the points and tolerances of tests/cases/entry_checks.tcl (docs/CHECKS.md); here the entry types the landing sample's cells lack (falling_edge, preset, clear, recovery_rising, removal_rising), characterised afresh on a 1x1 grid (5 ps; 46.08 fF for DLLx1, 0.72 fF for DFFASRHQNx1), DFFHQNx1's pulse widths at 10 ps and SDFHx1's scan-enable checks (a constraint taken as the worst of two conditions).
# The sample's entry types are checked in tests/ci_sample.test on its own written library.
# Each of the four mutations (issue 16) of every entry is applied to a copy of the written
# Liberty and must be caught by the same check on value; ngspice exits 0 in every check (a
# failed run or measure would raise, and counts as not caught).
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases entry_checks.tcl]
fresh_cache checks_entries
reset_scathe
source [file join $::T(root) tests cases entry_cells.tcl]

set ::E(root) [scathe::env::cache_dir]
set scathe::chartiming::out_root [file join $::E(root) tables]
set ::E(error) ""
if {[catch {
    char_timing DLLx1 -slews {5ps} -loads {46.08fF}
    char_timing DFFASRHQNx1 -slews {5ps} -loads {0.72fF}
    char_timing DFFHQNx1 -slews {10ps} -loads {0.72fF}
    char_timing SDFHx1 -slews {5ps} -loads {0.72fF}
    write_liberty -tables [file join $::E(root) tables] -out [file join $::E(root) liberty]
    set ::E(lib) [lindex [merge_liberty -in [file join $::E(root) liberty] -out [file join $::E(root) lib]] 0]
} msg]} { set ::E(error) $msg }
proc need_lib {} { if {$::E(error) ne ""} { error "characterisation failed: $::E(error)" } }

test entries-extra-1 {every claim of the extra rows holds against the hand-written decks (claims printed)} -body {
    need_lib
    set bad {}
    foreach row [entries::rows extra] {
        foreach cl [entries::check_row $::E(lib) $row] {
            puts [format "entry %-16s %-32s written %-10s independent %s %s" [dict get $row id] [lindex $cl 0] [lindex $cl 1] [lindex $cl 2] [expr {[lindex $cl 3] ? "ok" : "FAILS"}]]
            if {![lindex $cl 3]} { lappend bad "[dict get $row id] [lindex $cl 0]" }
        }
    }
    set bad
} -result {}

# Listed misses (stay in; they do not fail the suite, docs/CHECKS.md says why): SDFHx1 SE
# hold_rising rise_constraint at 5/5 ps is -8.50 ps under its worst condition and -8.75 ps under
# the other (measured 2026-12-17), 0.25 ps apart, below the 1 ps tolerance, so writing the best
# condition cannot be told from the worst there.
set ::E(listed) {{hold_rising_worst rise_constraint best missed}}

test entries-extra-mut-1 {each of the four mutations of every extra entry is caught on value by its check, or does not apply (listed with its reason); a listed miss is printed, not failed} -body {
    need_lib
    set bad {}
    foreach r [entries::mutation_run $::E(lib) [entries::rows extra] [file join $::E(root) mutants]] {
        lassign $r id t kind status detail
        set key [list $id $t $kind $status]
        puts [format "mutation %-16s %-18s %-8s %-7s %s%s" $id $t $kind $status $detail [expr {$key in $::E(listed) ? " (listed miss)" : ""}]]
        if {$status in {missed error} && $key ni $::E(listed)} { lappend bad $key }
    }
    set bad
} -result {}

cleanupTests
