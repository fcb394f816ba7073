# Table files for calc_path when char_timing's own files (build/tables) do not hold a cell yet:
# the same measurement (scathe::chartiming::measure_arcs and ::pins: comb.tcl, seq_delay.tcl,
# constraint.tcl, pincap.tcl) and the same file format, written under another root
# (default build/path/tables) so that the timing engineer's folder is never touched.

namespace eval scathe::pathtables {}

proc scathe::pathtables::default_root {} { return [file join $scathe::home build path tables] }

# make CELL ROOT ?SLEWS? ?LOADS? ?TYPES? -> path of ROOT/<set>/<CELL>.tcl (slews ps, loads fF;
# default the header's 7x7 grid). Constraint grids use the same slews for both indices. TYPES
# (globs on "timing_type/pin", default all) limits the arcs measured, e.g.
# {rising_edge setup_rising/D} for a setup-only path test; the file then holds only those arcs
# (stated in its meta). RSLEWS (default SLEWS) gives the constraint tables' related-pin (clock)
# slews separately: a test path with one clock slew needs one column only.
proc scathe::pathtables::make {cell root {slews ""} {loads ""} {types "*"} {rslews ""}} {
    set g [scathe::chartiming::grids]
    if {$slews eq ""} { set slews [dict get $g slews] }
    if {$loads eq ""} { set loads [dict get $g loads] }
    if {$rslews eq ""} { set rslews $slews }
    set c [scathe::cells::get $cell]
    set t0 [clock milliseconds]
    set all [scathe::cells::arcs $cell]
    set keep [scathe::cells::arcs_matching $cell $types]
    # measure_arcs reads the registry: hand it the kept arcs only, and restore the registry after.
    set scathe::cells::arcs($cell) $keep
    set rc [catch {scathe::chartiming::measure_arcs $cell $g $slews $loads $slews $rslews} timing opts]
    set scathe::cells::arcs($cell) $all
    if {$rc} { return -options $opts $timing }
    set pins [scathe::chartiming::pins $cell $g $slews]
    set meta [dict create ngspice [scathe::env::ngspice_version] describe [scathe::corner::describe] \
        age [scathe::age::describe] grid "slews {$slews} ps, loads {$loads} fF, constraint related-pin slews {$rslews} ps" \
        criterion [scathe::constraint::criterion_text] \
        pin_capacitance [scathe::pincap::method_text] \
        source "lib/scathe/path_tables.tcl (chartiming measurement, calc_path root)" arcs $types \
        wall_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]]
    set st [scathe::seqinfo::get $cell]
    set d [dict create cell $cell flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] \
        age [scathe::age::tag] stress [scathe::age::get stress] meta $meta \
        kind [dict get $c kind] area [scathe::area::of $cell]]
    if {[scathe::age::get devices] ne "p"} { dict set d devices [scathe::age::get devices] }
    dict set d conditions [scathe::corner::conditions]
    foreach grp {ff latch statetable} {
        if {[dict exists $st $grp]} { dict set d $grp [dict get $st $grp] }
    }
    if {[dict exists $st clock_gating_integrated_cell]} {
        dict set d clock_gating_integrated_cell [dict get $st clock_gating_integrated_cell value]
    }
    dict set d pins $pins
    dict set d timing $timing
    set path [file join $root [scathe::pathcalc::set_name] $cell.tcl]
    scathe::chartiming::write_table_file $path $d "$cell, [scathe::corner::describe], [scathe::age::describe]" \
        "Written by lib/scathe/path_tables.tcl for calc_path."
    return $path
}
