# User side of the table fits (lib/scathe/fit_tables.tcl): fit_tables (train on
# fit::training_grid with char_timing, fit every table point, write <CELL>.tables.fit beside the
# Liberty), write_liberty -fitted (table files and Liberty at the current age and supply from those
# fits, no ngspice), and the held-out proof that verify_fit -tables adds to reports/fit_*.md.

namespace eval scathe::fittab {}

proc scathe::fittab::default_fit_dir {} {
    return [file join $scathe::home build liberty "[fit_tag]_fit"]
}

# <flavour>_<corner> and one part per condition other than the corner's nominal except the
# supply, which the fits span (temperature _150C, view _schematic, card _rawcard): the fits and
# the fit report of one condition never overwrite another's.
proc scathe::fittab::fit_tag {} {
    return "[scathe::corner::get flavour]_[scathe::corner::get corner][scathe::corner::condition_tag {} {} {} {temp view card_compat}]"
}
proc scathe::fittab::default_work {} {
    return [file join $scathe::home build fit]
}

# char_timing grid options from -points / -slews / -loads keys (array in the caller); slews and
# loads are checked here (units and ranges, before any deck) and passed on as ps and fF.
proc scathe::fittab::ctargs {keysvar} {
    upvar 1 $keysvar keys
    set a {}
    if {[info exists keys(-slews)] || [info exists keys(-loads)]} {
        foreach {k kind u scale} {-slews slew ps 1e-12 -loads load fF 1e-15} {
            if {[info exists keys($k)]} {
                lappend a $k [lmap x [scathe::units::values fit_tables $k $keys($k) $kind] { string cat [scathe::units::in $x $scale] $u }]
            }
        }
    } else {
        set p [expr {[info exists keys(-points)] ? $keys(-points) : "sample"}]
        if {$p ni {sample full}} { scathe_error 1806 "fit_tables: -points wants sample or full, not '$p'." }
        lappend a -points $p
    }
    return $a
}

proc scathe::fittab::grid_name {ctargs} {
    if {[dict exists $ctargs -points]} {
        set g [scathe::chartiming::grids]
        if {[dict get $ctargs -points] eq "full"} { return "full 7x7 header grids" }
        set i $scathe::chartiming::sample_idx
        return "sample (header indices $i: slews {[scathe::chartiming::pick [dict get $g slews] $i]} ps, loads {[scathe::chartiming::pick [dict get $g loads] $i]} fF, constraint slews {[scathe::chartiming::pick [dict get $g cslews1] $i]} ps)"
    }
    return "custom ([join [lmap {k v} $ctargs {list [string range $k 1 end] $v}] {, }])"
}

# train CELLS CTARGS ARCS WORK DEVICES -> dict vnom train sweep meta fits (cell -> fit_cell dict).
proc scathe::fittab::train {cells ctargs arcs work devices} {
    set vnom [dict get [scathe::corner::header] nom_voltage]
    if {abs([scathe::corner::voltage] - $vnom) > 1e-9} {
        scathe_error 1807 "fit_tables: trains around the corner's nominal supply ($vnom V); set_corner -voltage [scathe::corner::voltage] is set."
    }
    set train [scathe::fit::training_grid $vnom]
    set t0 [clock milliseconds]
    set sw [sweep $cells $ctargs $arcs [file join $work train] $train $devices dc]
    set fits {}
    foreach c $cells { dict set fits $c [fit_cell $c $sw $vnom] }
    set meta [dict create stress dc devices $devices train $train grid [grid_name $ctargs] arcs $arcs \
        resolution_ps [format %g [expr {$scathe::fittab::resolution * 1e12}]] \
        criterion [criterion_at_res] ngspice [scathe::env::ngspice_version] \
        wall_s [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]]
    return [dict create vnom $vnom train $train sweep $sw meta $meta fits $fits]
}

proc scathe::fittab::criterion_at_res {} {
    set saved $scathe::constraint::resolution
    set scathe::constraint::resolution $scathe::fittab::resolution
    try { return [scathe::constraint::criterion_text] } finally { set scathe::constraint::resolution $saved }
}

proc scathe::fittab::write_all {r dir} {
    set files {}
    dict for {c f} [dict get $r fits] {
        set m [dict merge [dict get $r meta] [dict create cell $c]]
        lappend files [write_file $dir $c $f $m]
    }
    return $files
}

define_cmd_args fit_tables {[-cells {CELL ...}] [-points sample|full] [-slews {20ps ..}] [-loads {1.44fF ..}] [-arcs {timing_type/pin ..}] [-devices p|n] [-fit_dir dir] [-work dir]} \
    "Fit whole Liberty tables over threshold shift and supply. Runs char_timing for each cell at every point of fit::training_grid (shifts 0, 22, 41, 77 mV DC x VDD 0.9, 1.0, 1.1 x nominal; constraint bisection to 0.02 ps), tables under <work>/train/<set>/ (default build/fit), then fits every table point of every timing table (cell_rise/fall, transitions, setup/hold/recovery/removal, min_pulse_width) and every pin capacitance with the response surface of lib/scathe/fit.tcl, and writes <fit_dir>/<CELL>.tables.fit (default build/liberty/<flavour>_<corner>_fit). -points sample (default: header indices 0 3 6) or full; -slews/-loads as char_timing; -arcs keeps only arcs whose timing_type/pin matches a glob (default all). -devices n trains with the shift on the n-devices (planted-fault mode). Read back by write_liberty -fitted. Returns a dict {files {..} wall_s s}."
proc fit_tables {args} {
    parse_key_args fit_tables args keys {-cells -points -slews -loads -arcs -devices -fit_dir -work} flags {}
    check_argc fit_tables $args 0 0
    set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [dict keys $scathe::fitseq::spec]}]
    foreach c $cells { scathe::cells::get $c }
    set devices [expr {[info exists keys(-devices)] ? $keys(-devices) : "p"}]
    if {$devices ni {p n}} { scathe_error 1808 "fit_tables: -devices must be p or n." }
    set arcs [expr {[info exists keys(-arcs)] ? $keys(-arcs) : "*"}]
    set work [expr {[info exists keys(-work)] ? $keys(-work) : [scathe::fittab::default_work]}]
    set dir [expr {[info exists keys(-fit_dir)] ? $keys(-fit_dir) : [scathe::fittab::default_fit_dir]}]
    set ct [scathe::fittab::ctargs keys]
    set r [scathe::fittab::train $cells $ct $arcs $work $devices]
    set files [scathe::fittab::write_all $r $dir]
    scathe::log::msg "fit_tables: [llength $files] table fit files under $dir ([dict get $r meta wall_s] s)"
    return [dict create files $files wall_s [dict get $r meta wall_s] result $r]
}

# ---- write_liberty -fitted ----------------------------------------------------------------------

# Table dicts of CELLS (default: every <CELL>.tables.fit in DIR) at the current age and supply,
# with their status; refuses outside the training box unless EXTRAPOLATE. No ngspice.
proc scathe::fittab::fitted_tables {dir cells extrapolate} {
    if {[scathe::age::get devices] ne "p"} { scathe_error 1809 "write_liberty -fitted: the fits are of p-device NBTI; set_age -devices n has no fit." }
    if {![llength $cells]} {
        set cells [lmap f [lsort [glob -nocomplain -directory $dir *.tables.fit]] {string map {.tables.fit ""} [file tail $f]}]
        if {![llength $cells]} { scathe_error 1803 "write_liberty -fitted: no .tables.fit files under $dir (run fit_tables first)." }
    }
    set dvt [scathe::age::applied]
    set vdd [scathe::corner::voltage]
    set vnom [dict get [scathe::corner::header] nom_voltage]
    set out {}
    foreach c $cells {
        set f [read_file [file join $dir $c.tables.fit]]
        set m [dict get $f meta]
        if {[dict get $m stress] ne "dc" || [dict get $m devices] ne "p"} {
            scathe_error 1810 "write_liberty -fitted: $c.tables.fit was trained with stress [dict get $m stress] on the [dict get $m devices]-devices; only a DC p-device training has the applied shift as its axis."
        }
        if {abs([dict get [lindex [dict get $f fits] 0] vnom] - $vnom) > 1e-9} {
            scathe_error 1811 "write_liberty -fitted: $c.tables.fit was trained around [dict get [lindex [dict get $f fits] 0] vnom] V, the corner's nominal is $vnom V."
        }
        set skc [dict get $f skeleton]
        if {[dict get $skc flavour] ne [scathe::corner::get flavour] || [dict get $skc corner] ne [scathe::corner::get corner]} {
            scathe_error 1811 "write_liberty -fitted: $c.tables.fit is for [dict get $skc flavour] [dict get $skc corner], not [scathe::corner::get flavour] [scathe::corner::get corner]."
        }
        set dist [outside $f $dvt $vdd]
        set status fitted
        if {$dist ne ""} {
            if {!$extrapolate} {
                scathe_error 1812 "write_liberty -fitted: $c at [format %.1f [expr {$dvt*1e3}]] mV applied, [format %.4g $vdd] V is outside the training box ($dist); give -extrapolate to accept extrapolated tables."
            }
            set status extrapolated
        }
        lappend out [list $c [evaluate $f $dvt $vdd $status $dist] $status $dist]
    }
    return $out
}

# write_liberty -fitted: table files under TABLES/<set>/, per-cell Liberty under OUT/<set>/ and the
# merged library under LIB/. Returns dict tables libs merged status text.
proc scathe::fittab::write_liberty {dir cells extrapolate tables out lib} {
    set ts [fitted_tables $dir $cells $extrapolate]
    set tfiles {}
    set libs {}
    set statuses {}
    foreach x $ts {
        lassign $x c t status dist
        set setname [scathe::libwriter::set_name $t]
        set path [file join $tables $setname $c.tcl]
        file mkdir [file dirname $path]
        scathe::chartiming::write_table_file $path $t "$c, [scathe::corner::describe], [scathe::age::describe], $status" \
            "Written by write_liberty -fitted from [file join $dir $c.tables.fit]; read by the Liberty writer." \
            "FITTED ([dict get $t meta fitted]): no number here is from an ngspice run at this point."
        lappend tfiles $path
        lappend libs [scathe::libwriter::write_cell $t $out]
        dict set statuses $c [list $status $dist]
    }
    set merged [scathe::libwriter::merge [file dirname [lindex $libs 0]] $lib]
    set text "write_liberty -fitted: [join [lmap {c s} $statuses {format "%s %s%s" $c [lindex $s 0] [expr {[lindex $s 1] ne "" ? " ([lindex $s 1])" : ""}]}] {, }]; [dict get [lindex $ts 0 1] meta fitted]"
    scathe::log::msg "$text -> [join $merged {, }]"
    return [dict create tables $tfiles libs $libs merged $merged status $statuses text $text]
}

# ---- held-out proof (verify_fit -tables) --------------------------------------------------------

# verify CELLS CTARGS ARCS WORK DEVICES -> train result plus heldout, direct (list of {dvt vdd
# {cell table}}) and rows (compare). The held-out direct runs are on the p-devices, on the same
# grid and arcs, chosen by fit::heldout_points and never in the training grid.
proc scathe::fittab::verify {cells ctargs arcs work devices} {
    set r [train $cells $ctargs $arcs $work $devices]
    set held [scathe::fit::heldout_points [dict get $r vnom]]
    foreach h $held {
        foreach p [dict get $r train] {
            if {abs([lindex $h 0] - [lindex $p 0]) < 1e-9 && abs([lindex $h 1] - [lindex $p 1]) < 1e-9} {
                scathe_error 1813 "fit_tables: held-out point $h is in the training grid."
            }
        }
    }
    set t0 [clock milliseconds]
    set direct [sweep $cells $ctargs $arcs [file join $work direct] $held p dc]
    set rows {}
    foreach d $direct {
        lassign $d dvt vdd tabs
        foreach c $cells { lappend rows {*}[compare $c [dict get $r fits $c] $dvt $vdd [dict get $tabs $c]] }
    }
    dict set r heldout $held
    dict set r direct $direct
    dict set r rows $rows
    dict set r direct_wall_s [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $r
}

proc scathe::fittab::fmt_err {kind e} {
    switch -- $kind {
        ps { return [format "%.3f ps" $e] }
        abs { return [format "%.4g" $e] }
        default { return [format "%.2f%%" [expr {$e * 100}]] }
    }
}

# Over the issue-5 bound (5%, or 0.25 ps for a constraint under 5 ps)?
proc scathe::fittab::over {kind e} {
    return [expr {($kind eq "rel" && $e > 0.05) || ($kind eq "ps" && $e > 0.25) || ($kind eq "abs" && $e > 0)}]
}

# Markdown section of the table proof.
proc scathe::fittab::report_section {r cells} {
    set m [dict get $r meta]
    set md "\n## Whole tables fitted (fit_tables) against direct char_timing at the held-out points\n\n"
    append md "- Training: `char_timing` of each cell at every training point ([llength [dict get $r train]]: [grid_text [dict get $r train]], DC on the [dict get $m devices]-devices), table grid [dict get $m grid], arcs [dict get $m arcs]; constraint and pulse-width bisection to [dict get $m resolution_ps] ps; [dict get $m wall_s] s.\n"
    append md "- Fit: one response surface per table point and per pin capacitance ([form_text])\n"
    append md "- Held-out: [join [lmap h [dict get $r heldout] {format "%g mV @ %.4g V" [expr {[lindex $h 0]*1e3}] [lindex $h 1]}] ", "] (fit::heldout_points, never trained), each cell characterised directly by `char_timing` on the same grid and arcs ([dict get $r direct_wall_s] s); every table point compared.\n"
    append md "- Error: |fitted - direct| / |direct|; a constraint under 5 ps in magnitude in ps. Issue 5 bound (required for clk-to-Q delay and setup): 5%, or 0.25 ps. Rows over it are marked **over**; hold, transitions, min_pulse_width and pin capacitance are reported against the same bound but it is not required of them.\n"
    append md "- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.tables.fit (`write_liberty -fitted` reads them).\n\n"
    append md "| cell | arc type | error in | worst | median | points | worst at |\n|---|---|---|---|---|---|---|\n"
    foreach c $cells {
        foreach s [summary [dict get $r rows]] {
            lassign $s cell type kind worst med n wr
            if {$cell ne $c} continue
            set mark [expr {[over $kind $worst] ? " **over**" : ""}]
            lassign $wr - - where dvt vdd yf y
            append md [format "| %s | %s | %s | %s%s | %s | %d | %s at %g mV %.4g V: fitted %.4f, direct %.4f |\n" $cell $type \
                [expr {$kind eq "ps" ? "ps" : "%"}] [fmt_err $kind $worst] $mark [fmt_err $kind $med] $n $where [expr {$dvt*1e3}] $vdd $yf $y]
        }
    }
    return $md
}
