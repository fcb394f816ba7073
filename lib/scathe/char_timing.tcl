# char_timing: measure every arc of a cell (cells/*.tcl) on the header's index grids and write
# the table file build/tables/<flavour>_<corner>_<age>_<stress>/<CELL>.tcl that the Liberty
# writer reads (format: docs/ARCHITECTURE.md, "Table files"; Liberty units ps and fF).
# Measurement is delegated: comb.tcl, seq_delay.tcl, constraint.tcl, mpw.tcl, pincap.tcl.

namespace eval scathe::chartiming {
    # Fixed output load of constraint decks (F): the smallest load index of the delay grid
    # (set from the header at run time); stated in the table meta.
    variable sample_idx {0 3 6}
    # Root of the table folders; "" = <repo>/build/tables (the benchmark writes elsewhere).
    variable out_root ""
    # Meta entries that record the run itself (when, how long, how many decks came from the
    # cache), not what was measured: left out of the content hash that tells whether a rewrite
    # changes a table file.
    variable run_record {date wall_s decks_run decks_cached}
}

# Grids in library units (ps, fF) and the scale to SI.
proc scathe::chartiming::grids {} {
    set h [scathe::corner::header]
    set t [dict get $h templates]
    return [dict create \
        delay_template delay_template_7x7 constraint_template constraint_template_7x7 mpw_template mpw_constraint_template_7x7 \
        slews [dict get $t delay_template_7x7 index_1] loads [dict get $t delay_template_7x7 index_2] \
        cslews1 [dict get $t constraint_template_7x7 index_1] cslews2 [dict get $t constraint_template_7x7 index_2] \
        ts [scathe::liberty::time_scale $h] cs [scathe::liberty::cap_scale $h]]
}

proc scathe::chartiming::pick {list idx} {
    set out {}
    foreach i $idx { lappend out [lindex $list $i] }
    return $out
}

proc scathe::chartiming::fmt {x} { return [format %.6g $x] }

# Table dict from a flat list of values (s or F) in row-major order, converted by scale.
proc scathe::chartiming::table {template i1 i2 flat scale} {
    set rows {}
    set k 0
    foreach a $i1 {
        set r {}
        if {[llength $i2]} {
            foreach b $i2 { lappend r [fmt [expr {[lindex $flat $k] / $scale}]]; incr k }
        } else {
            lappend r [fmt [expr {[lindex $flat $k] / $scale}]]; incr k
        }
        lappend rows $r
    }
    set d [dict create template $template index_1 $i1]
    if {[llength $i2]} { dict set d index_2 $i2 }
    dict set d values $rows
    return $d
}

# Content hash of a table file's text: the first 12 hex digits of the SHA-256 of its lines without
# the meta lines of the run record, so a rerun that measures the same tables hashes the same.
proc scathe::chartiming::content_sha {text} {
    variable run_record
    set keep {}
    set in_meta 0
    foreach l [split $text \n] {
        if {$l eq "meta \{"} { set in_meta 1 } elseif {$in_meta && $l eq "\}"} { set in_meta 0 }
        if {$in_meta && [regexp {^  (\S+) } $l -> k] && $k in $run_record} continue
        lappend keep $l
    }
    return [string range [sha2::sha256 -hex [join $keep \n]] 0 11]
}

# Write a table file (docs/ARCHITECTURE.md): a comment header, then one key per line, the pins,
# timing and meta groups one entry per line. Written atomically. Replacing a file that exists is
# said on the log: "unchanged" when only the run record differs, else both content hashes.
# Returns new, unchanged or {replaced OLD NEW}.
proc scathe::chartiming::write_table_file {path d title writer {origin "Every number from ngspice runs."}} {
    variable run_record
    set text "# Scathe table file: $title\n"
    append text "# $writer Units: ps, fF. $origin\n"
    dict for {k v} $d {
        if {$k in {pins timing meta}} {
            append text "$k \{\n"
            if {$k eq "timing"} {
                foreach e $v { append text "  [list $e]\n" }
            } else {
                dict for {k2 v2} $v { append text "  [list $k2 $v2]\n" }
            }
            append text "\}\n"
        } else {
            append text "[list $k $v]\n"
        }
    }
    set status new
    if {[file exists $path]} {
        set new [content_sha $text]
        set old [expr {[catch {scathe::cache::read_file $path} was] ? "unreadable" : [content_sha $was]}]
        set status [expr {$old eq $new ? "unchanged" : [list replaced $old $new]}]
    }
    scathe::cache::write_atomic $path $text
    if {$status eq "unchanged"} {
        scathe::log::msg "table file $path rewritten: unchanged (content sha256 $new; only the run record differs: [join $run_record {, }])"
    } elseif {$status ne "new"} {
        scathe::log::msg "table file $path replaced: its tables or meta changed (content sha256 $old before, $new now; run record left out)"
    }
    return $status
}

# Set name of the current corner, age and conditions: <flavour>_<corner>_<age>_<stress>, with
# _ndevices when the shift is on the n-devices (planted-fault mode), then one part per condition
# that is not the corner's nominal (corner::condition_tag: supply _0p63V, temperature _150C,
# view _schematic, card _rawcard), so that no run ever overwrites the tables of another
# condition. libwriter::set_name derives the same name from a table's own `conditions`, and
# calc_path looks tables up under this name.
proc scathe::chartiming::set_tag {} {
    set tag "[scathe::corner::get flavour]_[scathe::corner::get corner]_[scathe::age::tag]_[scathe::age::get stress]"
    if {[scathe::age::get devices] ne "p"} { append tag _ndevices }
    append tag [scathe::corner::condition_tag]
    return $tag
}

proc scathe::chartiming::output_dir {} {
    set tag [set_tag]
    variable out_root
    set root [expr {$out_root eq "" ? [file join $scathe::home build tables] : $out_root}]
    return [file join $root $tag]
}

# Delay-type arcs: four tables on the (slew, load) grid. kind: clock | comb | async pairs.
proc scathe::chartiming::delay_tables {g slews loads vals names} {
    set out {}
    foreach n $names {
        set flat {}
        foreach v $vals { lappend flat [dict get $v $n] }
        dict set out $n [table [dict get $g delay_template] $slews $loads $flat [dict get $g ts]]
    }
    return $out
}

# Every arc of a cell and (with PIN_SLEWS, s) its pin capacitances, measured in one lockstep
# (lockstep.tcl): each arc's measurement (and the pin capacitances) is one script, so every batch
# the pool runs holds the decks of all of them (the constraint searches of setup and hold, the
# clock-arc, min_pulse_width and pincap decks) instead of one arc after another. Each measurement
# sees the same decks and values as it would alone. -> dict timing ENTRIES (registry order)
# ?caps CAPS? (pincap::measure's dict).
proc scathe::chartiming::measure {cell g slews loads cslews1 cslews2 {pin_slews ""}} {
    set ts [dict get $g ts]
    set cs [dict get $g cs]
    set points {}
    foreach s $slews { foreach l $loads { lappend points [list [expr {$s * $ts}] [expr {$l * $cs}]] } }
    set arcs [scathe::cells::arcs $cell]
    set jobs {}
    # Per arc, the index of the job whose result it takes.
    set job_of {}
    set async_job ""
    foreach a $arcs {
        if {[dict get $a timing_type] in {preset clear}} {
            # One deck serves the preset and the clear arc: measured once, shared by both entries.
            if {$async_job eq ""} {
                set async_job [llength $jobs]
                lappend jobs [async_script $cell $arcs $points]
            }
            lappend job_of $async_job
        } else {
            lappend job_of [llength $jobs]
            lappend jobs [list scathe::chartiming::arc_tables $cell $a $g $points $slews $loads $cslews1 $cslews2]
        }
    }
    if {$pin_slews ne ""} { lappend jobs [list scathe::pincap::measure $cell $pin_slews] }
    set res [scathe::lockstep::run $jobs]
    set timing {}
    foreach a $arcs j $job_of {
        set tt [dict get $a timing_type]
        set entry [dict create pin [dict get $a to] related_pin [dict get $a from] timing_type $tt]
        if {[dict get $a timing_sense] ne ""} { dict set entry timing_sense [dict get $a timing_sense] }
        if {[dict get $a when] ne ""} { dict set entry when [dict get $a when] }
        if {$tt in {preset clear}} {
            set names [expr {$tt eq "preset" ? {cell_rise rise_transition} : {cell_fall fall_transition}}]
            dict set entry tables [delay_tables $g $slews $loads [lindex $res $j] $names]
        } else {
            dict set entry tables [lindex $res $j]
        }
        lappend timing $entry
    }
    set out [dict create timing $timing]
    if {$pin_slews ne ""} { dict set out caps [lindex $res end] }
    return $out
}

# The script measuring a flop's preset and clear arcs (one async deck per point).
proc scathe::chartiming::async_script {cell arcs points} {
    set pre [lsearch -inline -all -index 1 [lmap x $arcs {list $x [dict get $x timing_type]}] preset]
    set clr [lsearch -inline -all -index 1 [lmap x $arcs {list $x [dict get $x timing_type]}] clear]
    if {[llength $pre] != 1 || [llength $clr] != 1} { scathe_error 2441 "$cell: need exactly one preset and one clear arc." }
    set ppin [dict get [lindex $pre 0 0] from]
    set cpin [dict get [lindex $clr 0 0] from]
    set aside [dict remove [dict merge [dict get [lindex $pre 0 0] side] [dict get [lindex $clr 0 0] side]] $ppin $cpin]
    scathe::log::msg "char_timing $cell: $ppin preset / $cpin clear ([llength $points] points)"
    return [list scathe::seqdelay::measure_async $cell $ppin $cpin $aside $points]
}

# Tables of one arc (not preset/clear: see async_script).
proc scathe::chartiming::arc_tables {cell a g points slews loads cslews1 cslews2} {
    set all4 {cell_rise cell_fall rise_transition fall_transition}
    set tt [dict get $a timing_type]
    set from [dict get $a from]
    set to [dict get $a to]
    set side [dict get $a side]
    switch -glob -- $tt {
        rising_edge - falling_edge {
            scathe::log::msg "char_timing $cell: $from -> $to $tt ([llength $points] points)"
            return [delay_tables $g $slews $loads [scathe::seqdelay::measure_clock $cell $side $points] $all4]
        }
        combinational {
            scathe::log::msg "char_timing $cell: $from -> $to combinational ([llength $points] points)"
            return [delay_tables $g $slews $loads [scathe::comb::measure $cell $from $to [dict get $a timing_sense] $side $points] $all4]
        }
        setup_* - hold_* - recovery_* - removal_* {
            scathe::log::msg "char_timing $cell: $to $tt related $from ([llength $cslews1]x[llength $cslews2] points x 2)"
            return [scathe::constraint::tables $cell $a $cslews1 $cslews2 $g]
        }
        min_pulse_width {
            scathe::log::msg "char_timing $cell: $to min_pulse_width ([llength $cslews2] slews)"
            return [scathe::mpw::tables $cell $a $cslews2 $g]
        }
        default { scathe_error 2442 "char_timing: timing_type $tt of $cell is not measured." }
    }
}

proc scathe::chartiming::measure_arcs {cell g slews loads cslews1 cslews2} {
    return [dict get [measure $cell $g $slews $loads $cslews1 $cslews2] timing]
}

# Pin dict: direction, function, clock and ICG attributes, measured capacitances (fF).
proc scathe::chartiming::pins {cell g slews} {
    return [pins_dict $cell $g [scathe::pincap::measure $cell [pin_slews $g $slews]]]
}

proc scathe::chartiming::pin_slews {g slews} { return [lmap s $slews {expr {$s * [dict get $g ts]}}] }

# Pin dict from measured capacitances (pincap::measure).
proc scathe::chartiming::pins_dict {cell g caps} {
    set c [scathe::cells::get $cell]
    set st [scathe::seqinfo::get $cell]
    set pins {}
    foreach p [dict get $c inputs] {
        set d [dict create direction input]
        if {$p eq [dict get $c clock]} { dict set d clock true }
        set r [dict get $caps $p rise]
        set f [dict get $caps $p fall]
        set cs [dict get $g cs]
        dict set d capacitance [fmt [expr {max([lindex $r 1], [lindex $f 1]) / $cs}]]
        dict set d rise_capacitance [fmt [expr {[lindex $r 1] / $cs}]]
        dict set d fall_capacitance [fmt [expr {[lindex $f 1] / $cs}]]
        dict set d rise_capacitance_range [list [fmt [expr {[lindex $r 0] / $cs}]] [fmt [expr {[lindex $r 1] / $cs}]]]
        dict set d fall_capacitance_range [list [fmt [expr {[lindex $f 0] / $cs}]] [fmt [expr {[lindex $f 1] / $cs}]]]
        if {[dict exists $st statetable]} {
            dict for {k v} [dict get $st statetable] {
                if {[string match clock_gate_*_pin $k] && $v eq $p} { dict set d $k true }
            }
        }
        dict set pins $p $d
    }
    foreach p [dict get $c outputs] {
        set d [dict create direction output]
        set fn [dict get [dict get $c function] $p]
        if {[dict get $c kind] eq "icg"} {
            dict set d state_function $fn
            dict set d clock_gate_out_pin true
        } else {
            dict set d function $fn
        }
        dict set pins $p $d
    }
    if {[dict exists $st statetable] && [dict exists $st statetable internal_node]} {
        set n [dict get $st statetable internal_node]
        dict set pins $n [dict create direction internal internal_node $n]
    }
    return $pins
}

# Run the whole characterisation of one cell; returns the table file path.
proc scathe::chartiming::run {cell slews loads cslews1 cslews2 grid_name} {
    set c [scathe::cells::get $cell]
    set g [grids]
    set t0 [clock milliseconds]
    array set st0 [array get scathe::run::stats]
    set m [measure $cell $g $slews $loads $cslews1 $cslews2 [pin_slews $g $slews]]
    set timing [dict get $m timing]
    set pins [pins_dict $cell $g [dict get $m caps]]
    set st [scathe::seqinfo::get $cell]
    set kind [dict get $c kind]
    set meta [dict create \
        ngspice [scathe::env::ngspice_version] \
        describe [scathe::corner::describe] \
        card [scathe::corner::card_text] \
        age [scathe::age::describe] \
        grid $grid_name \
        criterion [scathe::constraint::criterion_text] \
        constraint_load_fF [fmt [expr {[scathe::constraint::load] / [dict get $g cs]}]] \
        stimulus "header normalized_driver_waveform; delays at input/output_threshold_pct; transitions: the time between slew_lower/upper_threshold_pct / slew_derate_from_library" \
        pin_capacitance [scathe::pincap::method_text] \
        area_source [file tail [scathe::env::lef [scathe::corner::get flavour]]] \
        decks_run [expr {$scathe::run::stats(ran) - $st0(ran)}] \
        decks_cached [expr {$scathe::run::stats(hits) - $st0(hits)}] \
        wall_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S]]
    if {$cell eq "DFFASRHQNx1"} {
        dict set meta note "The kit has no ASYNC_DFFHx1 netlist; DFFASRHQNx1 is its asynchronous flop."
    }
    set d [dict create cell $cell flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] \
        age [scathe::age::tag] stress [scathe::age::get stress] meta $meta \
        kind $kind area [scathe::area::of $cell]]
    if {[scathe::age::get devices] ne "p"} { dict set d devices [scathe::age::get devices] }
    dict set d conditions [scathe::corner::conditions]
    foreach grp {ff latch statetable clock_gating_integrated_cell} {
        if {[dict exists $st $grp]} {
            if {$grp eq "clock_gating_integrated_cell"} {
                dict set d $grp [dict get $st $grp value]
            } else {
                dict set d $grp [dict get $st $grp]
            }
        }
    }
    dict set d pins $pins
    dict set d timing $timing
    set dir [output_dir]
    file mkdir $dir
    set path [file join $dir $cell.tcl]
    write_table_file $path $d "$cell, [scathe::corner::describe], [scathe::age::describe]" \
        "Written by char_timing; read by the Liberty writer."
    scathe::log::msg "char_timing $cell: wrote $path ([dict get $meta decks_run] decks run, [dict get $meta decks_cached] cached, [dict get $meta wall_s] s)"
    return $path
}

define_cmd_args char_timing {cell [-slews {10ps 40ps ..}] [-loads {1.44fF ..}] [-points full|sample]} \
    "Characterise a cell's timing arcs (Liberty names) and pin capacitances under the current corner and age; write build/tables/<flavour>_<corner>_<age>_<stress>/<cell>.tcl (the name grows _ndevices for set_age -devices n and one part per condition other than the corner's nominal: supply _0p63V, temperature _150C or _m60C, view _schematic, card _rawcard; so no run overwrites the tables of another condition). Grids default to the shipped header's 7x7 index grids; -points sample takes indices 0 3 6 (3x3); -slews/-loads give explicit values with their units (slews 0.1ps..10ns, loads 0.01fF..10pF) used for both the delay and the constraint grids."
proc char_timing {args} {
    parse_key_args char_timing args keys {-slews -loads -points} flags {}
    check_argc char_timing $args 1 1
    set cell [lindex $args 0]
    scathe::cells::get $cell
    set g [scathe::chartiming::grids]
    set pts [expr {[info exists keys(-points)] ? $keys(-points) : "full"}]
    if {$pts ni {full sample}} { scathe_error 2443 "char_timing: -points wants full or sample, not '$pts'." }
    set slews [dict get $g slews]
    set loads [dict get $g loads]
    set c1 [dict get $g cslews1]
    set c2 [dict get $g cslews2]
    if {$pts eq "sample"} {
        set idx $scathe::chartiming::sample_idx
        set slews [scathe::chartiming::pick $slews $idx]
        set loads [scathe::chartiming::pick $loads $idx]
        set c1 [scathe::chartiming::pick $c1 $idx]
        set c2 [scathe::chartiming::pick $c2 $idx]
    }
    foreach {k var kind} {-slews slews slew -loads loads load} {
        if {[info exists keys($k)]} {
            set scale [dict get $g [expr {$kind eq "slew" ? "ts" : "cs"}]]
            set $var [lsort -real [lmap x [scathe::units::values char_timing $k $keys($k) $kind] { scathe::units::in $x $scale }]]
        }
    }
    if {[info exists keys(-slews)]} { set c1 $slews; set c2 $slews }
    set name [expr {[info exists keys(-slews)] || [info exists keys(-loads)] ? "custom" : $pts}]
    return [scathe::chartiming::run $cell $slews $loads $c1 $c2 $name]
}
