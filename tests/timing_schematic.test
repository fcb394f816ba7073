# Reference: the specification ("Proof: bounds"): against the kit's shipped timing tables (the Liberate NLDM: SEQ RVT TT 220123 for DFFHQNx1, INVBUF RVT TT 220122 for INVx2), median |error| at most 25% per arc type for plain (schematic) netlists; the bound is scathe::accuracy::schematic_bound, judged by scathe::accuracy::verdict (constraints whose |reference| is under 5 ps in ps, at most 2 ps, as for the extracted view).
#
# Sample: INVx2 and DFFHQNx1, R flavour, TT, fresh, `set_corner -view schematic`, `char_timing
# CELL -points sample` (header grid indices 0 3 6: slews 5/40/320 ps, loads 0.72/5.76/46.08 fF).
# Not INVx1: on the schematic view with the translated card every INVx1 deck stops with 'Timestep
# too small' (2026-12-17: ngspice's operating point puts the pmos's internal drain node at -52 kV;
# with .option noopiter, a nodeset or the card as shipped it is 0.7 V); INVx2, BUFx2, NAND2x1 and
# NOR2x1 run. That failure is reported, not hidden here.
# Tables go below this file's cache (scathe::chartiming::out_root); the table file judged is the
# path char_timing returns, whatever the set folder is called. build/ is never touched.
# Measured 2026-12-17 (tclsh tests/all.tcl -file ci_schematic.test, as this file was first named; taskset -c 4,5, SCATHE_JOBS=2,
# cold cache): 170 s (INVx2 12 decks 0.7 s, DFFHQNx1 501 decks 167 s). Medians: cell_fall 16.96%,
# cell_rise 13.97%, fall_transition 4.68%, rise_transition 5.69%, min_pulse_width 0.70% (pass);
# setup 51.62%, hold 70.20% and 4.37 ps where |reference| < 5 ps (fail: ci-schem-2 fails on
# measurement, the bound is not widened). DFFHQNx1 alone: cell_rise 38.4%, cell_fall 38.1%.
# The bound is not met on this view (above), so this file runs in `make test-gaps`, not in the
# landing suite; the gate itself is proven on synthetic errors through the same verdict in
# tests/liberty_verdict.test (CI): just inside and just past 25% on each side, the ps mode, one
# failing arc type among passing ones, and missing or garbled input.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache timing_schematic
load_cells INVx2 DFFHQNx1

set ::S(cells) {INVx2 DFFHQNx1}
set ::S(types) {cell_fall cell_rise fall_transition hold min_pulse_width rise_transition setup}
set ::S(errors) {}
set ::S(paths) {}
set scathe::chartiming::out_root [file join [scathe::env::cache_dir] tables]
reset_scathe
set_corner -view schematic
set ::S(t0) [clock milliseconds]
foreach c $::S(cells) {
    set t0 [clock milliseconds]
    if {[catch {char_timing $c -points sample} p]} { lappend ::S(errors) "$c: $p"; continue }
    lappend ::S(paths) $p
    set m [dict get [scathe::libwriter::read_table $p] meta]
    puts [format "stage char %-8s schematic decks run %4d cached %4d %7.1f s" $c [dict get $m decks_run] \
        [dict get $m decks_cached] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
puts [format "stage characterisation total %.1f s" [expr {([clock milliseconds] - $::S(t0)) / 1000.0}]]
reset_scathe

proc need_char {} {
    if {[llength $::S(errors)]} { error "characterisation failed: [join $::S(errors) {; }]" }
}
# The judging procedure: every point of the table files against the shipped tables -> failures.
proc judge {paths} {
    set pts {}
    foreach p $paths { lappend pts {*}[scathe::accuracy::compare_table [scathe::libwriter::read_table $p]] }
    return [scathe::accuracy::verdict $pts $::S(types) $scathe::accuracy::schematic_bound]
}

test ci-schem-1 {the sample's tables are of the schematic view and hold every arc type judged} -body {
    need_char
    set views {}
    foreach p $::S(paths) { lappend views [string match "*view schematic*" [dict get [scathe::libwriter::read_table $p] meta describe]] }
    set types {}
    foreach p $::S(paths) {
        foreach x [scathe::accuracy::compare_table [scathe::libwriter::read_table $p]] { lappend types [dict get $x type] }
    }
    list $views [lsort -unique [lsearch -all -inline -not $types capacitance]]
} -result [list {1 1} $::S(types)]

test ci-schem-2 {schematic sample: median |error| against the shipped tables at most 25% per arc type (medians printed)} -body {
    need_char
    set pts {}
    foreach p $::S(paths) { lappend pts {*}[scathe::accuracy::compare_table [scathe::libwriter::read_table $p]] }
    foreach s [scathe::accuracy::summarise $pts] {
        set f [expr {[dict get $s mode] eq "abs" ? 1.0 : 100.0}]
        set u [expr {[dict get $s mode] eq "abs" ? "ps" : "%"}]
        puts [format "schematic accuracy %-16s %-3s n %3d median %6.2f %s worst %+7.2f %s" [dict get $s type] [dict get $s mode] \
            [dict get $s n] [expr {$f * [dict get $s median]}] $u [expr {$f * [dict get $s worst]}] $u]
    }
    set by {}
    foreach x $pts { dict lappend by "[dict get $x cell] [dict get $x type] [dict get $x mode]" [expr {abs([dict get $x err])}] }
    dict for {k v} $by { puts [format "schematic accuracy-cell %-32s n %2d median %.4g" $k [llength $v] [scathe::accuracy::median $v]] }
    judge $::S(paths)
} -result {}

cleanupTests
