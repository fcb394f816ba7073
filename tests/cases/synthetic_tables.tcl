# SYNTHETIC table files for the seven sequential cells, built from the cell registry
# (cells/seq.tcl: define_cell / define_state / define_arc). Their numbers are made up
# (a smooth formula, marked "SYNTHETIC" in meta) and serve ONLY to test the Liberty writer's
# syntax and structure and the OpenSTA/Yosys reading; they are never published as a model.
source [file join [file dirname [info script]] inv_table.tcl]

proc synth_values {n1 n2 base} {
    set rows {}
    for {set i 0} {$i < $n1} {incr i} {
        set r {}
        for {set j 0} {$j < $n2} {incr j} { lappend r [format %.3f [expr {$base + 3.0 * $i + 5.0 * $j}]] }
        lappend rows $r
    }
    return $rows
}

# Grid of the synthetic tables: "" (default) a 3x3 subset of the template's grid, points 2, 4, 6
# (1-based), as a table file carries it; "full" the template's whole grid (7x7); or a dict
# {slews {..} loads {..}} (ps, fF) used as char_timing -slews/-loads use theirs (delay: slews x
# loads; constraint: slews x slews; min_pulse_width: slews).
set ::synth_grid ""

proc synth_table {template base {twod 1}} {
    set tp [dict get [scathe::liberty::header [scathe::env::shipped_lib SEQ [scathe::corner::vt [scathe::corner::get flavour]] [scathe::corner::get corner]]] templates $template]
    if {$::synth_grid eq "full"} {
        set i1 [dict get $tp index_1]
        set i2 [expr {$twod ? [dict get $tp index_2] : {}}]
    } elseif {$::synth_grid ne ""} {
        set i1 [dict get $::synth_grid slews]
        set i2 [dict get $::synth_grid [expr {[string match delay* $template] ? "loads" : "slews"}]]
    } else {
        set i1 [lmap k {1 3 5} {lindex [dict get $tp index_1] $k}]
        set i2 [expr {$twod ? [lmap k {1 3 5} {lindex [dict get $tp index_2] $k}] : {}}]
    }
    # 1-D (min_pulse_width): one value per row, as char_timing writes it.
    if {!$twod} { return [dict create template $template index_1 $i1 values [synth_values [llength $i1] 1 $base]] }
    return [dict create template $template index_1 $i1 index_2 $i2 values [synth_values [llength $i1] [llength $i2] $base]]
}

# One timing entry from a registry arc (pin = -to, related_pin = -from).
proc synth_timing {a} {
    set tt [dict get $a timing_type]
    set e [dict create pin [dict get $a to] related_pin [dict get $a from] timing_type $tt]
    if {[dict get $a timing_sense] ne ""} { dict set e timing_sense [dict get $a timing_sense] }
    switch -glob -- $tt {
        rising_edge - falling_edge - combinational {
            set tabs [dict create cell_rise [synth_table delay_template_7x7 20] rise_transition [synth_table delay_template_7x7 10] \
                cell_fall [synth_table delay_template_7x7 18] fall_transition [synth_table delay_template_7x7 8]]
        }
        preset { set tabs [dict create cell_rise [synth_table delay_template_7x7 25] rise_transition [synth_table delay_template_7x7 12]] }
        clear  { set tabs [dict create cell_fall [synth_table delay_template_7x7 22] fall_transition [synth_table delay_template_7x7 9]] }
        setup_* - hold_* {
            set tabs [dict create rise_constraint [synth_table constraint_template_7x7 6] fall_constraint [synth_table constraint_template_7x7 4]]
        }
        recovery_* - removal_* { set tabs [dict create rise_constraint [synth_table constraint_template_7x7 7]] }
        min_pulse_width {
            set tabs [dict create rise_constraint [synth_table mpw_constraint_template_7x7 30 0] fall_constraint [synth_table mpw_constraint_template_7x7 28 0]]
        }
    }
    dict set e tables $tabs
    return $e
}

# make_synthetic_tables ROOT ?CELLS? ?GRID? -> list of table files under ROOT/<set>/ (GRID: as
# ::synth_grid above).
proc make_synthetic_tables {root {cells {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1 DFFASRHQNx1}} {grid ""}} {
    set ::synth_grid $grid
    if {[catch {scathe::cells::get DFFHQNx1}]} { load_cells seq }
    set setname [scathe::chartiming::set_tag]
    set out {}
    foreach cell $cells {
        set c [scathe::cells::get $cell]
        set st [scathe::seqinfo::get $cell]
        set pins {}
        foreach p [dict get $c outputs] {
            set fn [expr {[dict exists [dict get $c function] $p] ? [dict get [dict get $c function] $p] : ""}]
            dict set pins $p [dict create direction output function $fn]
        }
        set k 0
        foreach p [dict get $c inputs] {
            set a [dict create direction input]
            if {$p eq [dict get $c clock]} { dict set a clock true }
            set cap [format %.3f [expr {0.5 + 0.01 * [incr k]}]]
            set a [dict merge $a [dict create capacitance $cap rise_capacitance $cap fall_capacitance [format %.3f [expr {$cap - 0.005}]] \
                rise_capacitance_range [list [format %.3f [expr {$cap - 0.1}]] $cap]]]
            dict set pins $p $a
        }
        set t [dict create cell $cell flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] \
            age [scathe::age::tag] stress [scathe::age::get stress] \
            meta [dict create ngspice "none (SYNTHETIC)" describe [scathe::corner::describe] criterion "none (SYNTHETIC)" \
                 synthetic "numbers made up by tests/cases/synthetic_tables.tcl: writer structure test only, not a model"] \
            kind [dict get $c kind] area [scathe::area::of $cell] pins $pins conditions [scathe::corner::conditions]]
        foreach g {ff latch statetable} { if {[dict exists $st $g]} { dict set t $g [dict get $st $g] } }
        if {[dict exists $st clock_gating_integrated_cell]} {
            dict set t clock_gating_integrated_cell [dict get $st clock_gating_integrated_cell value]
        }
        set tim {}
        foreach a [scathe::cells::arcs $cell] { lappend tim [synth_timing $a] }
        dict set t timing $tim
        set dir [file join $root $setname]
        file mkdir $dir
        set path [file join $dir $cell.tcl]
        set f [open $path w]
        puts $f "# $cell SYNTHETIC table (tests/cases/synthetic_tables.tcl): structure test only, NOT a model."
        dict for {k x} $t { puts $f [list $k $x] }
        close $f
        lappend out $path
    }
    return $out
}
