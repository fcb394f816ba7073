# Whole Liberty tables from the ageing and voltage fit (issue 5): every number of a cell's table
# file (every point of every timing table, every pin capacitance) fitted over threshold shift and
# supply with the response surface of fit.tcl, from char_timing runs at fit::training_grid.
#
#   train     char_timing of each cell at every training point (tables under <work>/train/<set>/)
#   fit_cell  the cell's table file with each measured number replaced by an id (the skeleton,
#             identical at every training point or an error) and one fit per id
#   write_file / read_file   <CELL>.tables.fit: header comments, a meta line, the skeleton line, one line per id
#   evaluate  a table dict at (applied shift, VDD) from a .tables.fit, marked fitted (no ngspice)
#   compare   fitted against direct tables at held-out points, per cell and arc type
#
# Forms: fit::fit's auto form (ln where positive at every training point) for delays,
# transitions and capacitances; constraints (setup, hold, recovery, removal, min_pulse_width)
# are fitted in ln only where every training value is at least `small` (5 ps), else linearly:
# near zero a logarithm turns a fraction of a picosecond into a large curvature, and there the
# error is judged in ps anyway (the crossover rule of commands_fit.tcl).

namespace eval scathe::fittab {
    # Constraint bisection resolution of the training and direct runs (s): the fit quantities'
    # setup_res (0.02 ps; the table default 0.25 ps would be 5% of a 5 ps setup by itself).
    variable resolution 0.02e-12
    # Crossover (ps) under which a constraint is fitted linearly and its error judged in ps.
    variable small 5.0
    # Table entries of a table dict that are measured numbers (pins) and that are not structure.
    variable cap_attrs {capacitance rise_capacitance fall_capacitance rise_capacitance_range fall_capacitance_range}
    variable not_skeleton {age stress conditions devices meta fitted}
}

# Arc type of a table of a timing entry (the unit the report groups by).
proc scathe::fittab::arc_type {tt tn} {
    set what [expr {[string match *_transition $tn] ? "transition" : "delay"}]
    switch -glob -- $tt {
        rising_edge - falling_edge { return "clk-to-Q $what" }
        combinational { return "combinational $what" }
        preset - clear { return "async $what" }
        setup_* { return setup }
        hold_* { return hold }
        recovery_* { return recovery }
        removal_* { return removal }
        min_pulse_width { return min_pulse_width }
        default { return $tt }
    }
}

proc scathe::fittab::is_constraint {type} {
    return [expr {$type in {setup hold recovery removal min_pulse_width}}]
}

# flatten TABLE -> {skeleton items}: skeleton is the table dict without age/supply/meta and with
# every measured number replaced by @k; items lists {type unit where value} for k = 0, 1, ...
proc scathe::fittab::flatten {t} {
    variable cap_attrs
    variable not_skeleton
    set items {}
    set sk [dict remove $t {*}$not_skeleton]
    set timing {}
    foreach e [dict get $t timing] {
        set tabs {}
        dict for {tn tb} [dict get $e tables] {
            set type [arc_type [dict get $e timing_type] $tn]
            set rows {}
            set i 0
            foreach r [dict get $tb values] {
                set row {}
                set j 0
                foreach v $r {
                    lappend row @[llength $items]
                    lappend items [list $type ps "[dict get $e pin]<-[dict get $e related_pin] [dict get $e timing_type] $tn \[$i,$j\]" $v]
                    incr j
                }
                lappend rows $row
                incr i
            }
            dict set tb values $rows
            dict set tabs $tn $tb
        }
        dict set e tables $tabs
        lappend timing $e
    }
    dict set sk timing $timing
    set pins {}
    dict for {p a} [dict get $t pins] {
        foreach k $cap_attrs {
            if {![dict exists $a $k]} continue
            set ids {}
            set n 0
            foreach v [dict get $a $k] {
                lappend ids @[llength $items]
                lappend items [list "pin capacitance" fF "$p $k[expr {[llength [dict get $a $k]] > 1 ? "\[$n\]" : ""}]" $v]
                incr n
            }
            dict set a $k [expr {[llength $ids] > 1 ? $ids : [lindex $ids 0]}]
        }
        dict set pins $p $a
    }
    dict set sk pins $pins
    return [list $sk $items]
}

# Fill a skeleton: every @k replaced by the k-th value (formatted like char_timing's tables).
proc scathe::fittab::fill {sk values} {
    set t $sk
    set timing {}
    foreach e [dict get $sk timing] {
        dict for {tn tb} [dict get $e tables] {
            dict set tb values [lmap r [dict get $tb values] {lmap v $r {fmt_id $v $values}}]
            dict set e tables $tn $tb
        }
        lappend timing $e
    }
    dict set t timing $timing
    set pins {}
    dict for {p a} [dict get $sk pins] {
        foreach k $scathe::fittab::cap_attrs {
            if {![dict exists $a $k]} continue
            set v [lmap x [dict get $a $k] {fmt_id $x $values}]
            dict set a $k [expr {[llength $v] == 1 ? [lindex $v 0] : $v}]
        }
        dict set pins $p $a
    }
    dict set t pins $pins
    return $t
}
proc scathe::fittab::fmt_id {id values} {
    return [format %.6g [lindex $values [string range $id 1 end]]]
}

# ---- training ---------------------------------------------------------------------------------

# char_timing of each cell at the current age and supply, into ROOT/<set>/, constraints searched
# to `resolution`; ARCS (globs on timing_type/pin, "*" = all) limits the arcs measured, as
# path_tables does. CTARGS: char_timing's grid options. Returns dict cell -> table dict.
proc scathe::fittab::characterise {cells ctargs arcs root} {
    variable resolution
    set saved_res $scathe::constraint::resolution
    set saved_root $scathe::chartiming::out_root
    set out {}
    try {
        set scathe::constraint::resolution $resolution
        set scathe::chartiming::out_root $root
        foreach cell $cells {
            set all [scathe::cells::arcs $cell]
            set keep [scathe::cells::arcs_matching $cell $arcs]
            if {![llength $keep]} { scathe_error 1801 "fit_tables: -arcs {$arcs} keeps no arc of $cell." }
            set scathe::cells::arcs($cell) $keep
            try {
                set path [char_timing $cell {*}$ctargs]
            } finally {
                set scathe::cells::arcs($cell) $all
            }
            dict set out $cell [scathe::libwriter::read_table $path]
        }
    } finally {
        set scathe::constraint::resolution $saved_res
        set scathe::chartiming::out_root $saved_root
    }
    return $out
}

# Sweep POINTS ({dvt vdd} list) with the shift on DEVICES: list of {dvt vdd {cell table ...}}.
proc scathe::fittab::sweep {cells ctargs arcs root points devices stress} {
    return [scathe::fit::sweep_on [list scathe::fittab::characterise $cells $ctargs $arcs $root] $points $stress $devices]
}

# ---- fit --------------------------------------------------------------------------------------

# fit_cell CELL SWEEP VNOM -> dict skeleton items fits (fits: one fit dict per item, same order).
proc scathe::fittab::fit_cell {cell sweep vnom} {
    variable small
    set sk ""
    set cols {}
    foreach r $sweep {
        lassign $r dvt vdd tabs
        lassign [flatten [dict get $tabs $cell]] s items
        if {$sk eq ""} {
            set sk $s
            set desc $items
        } elseif {$s ne $sk} {
            scathe_error 1802 "fit_tables: $cell's tables at [format %g [expr {$dvt*1e3}]] mV, [format %.4g $vdd] V differ in structure (arcs, grids or pins) from the first training point; one fit per table point needs the same tables everywhere."
        }
        set k 0
        foreach it $items { lappend col($k) [list $dvt $vdd [lindex $it 3]]; incr k }
    }
    set fits {}
    set k 0
    foreach it $desc {
        lassign $it type unit where
        set form auto
        if {[is_constraint $type]} {
            set form ln
            foreach smp $col($k) { if {[lindex $smp 2] < $small} { set form lin } }
        }
        lappend fits [scathe::fit::fit $col($k) $vnom $form]
        incr k
    }
    return [dict create skeleton $sk items [lmap it $desc {lrange $it 0 2}] fits $fits]
}

proc scathe::fittab::form_text {} {
    variable small
    return "[scathe::fitseq::form_text] Tables: one such fit per table point and per pin capacitance; a constraint (setup, hold, recovery, removal, min_pulse_width) is fitted in ln only where every training value is at least $small ps, else linearly (near zero a logarithm turns a fraction of a picosecond into large curvature; there the error is judged in ps)."
}

proc scathe::fittab::grid_text {train} {
    return [join [lmap p $train {format "%gmV@%gV" [expr {[lindex $p 0]*1e3}] [format %.4g [lindex $p 1]]}] " "]
}

# Write CELL.tables.fit in DIR. META: dict stress devices grid train criterion resolution_ps arcs.
proc scathe::fittab::write_file {dir cell f meta} {
    file mkdir $dir
    set path [file join $dir $cell.tables.fit]
    set txt "# Scathe table fits: $cell, [scathe::corner::describe]; ngspice [scathe::env::ngspice_version]\n"
    append txt "# form: [form_text]\n"
    append txt "# training grid (dVth@VDD, stress [dict get $meta stress], devices [dict get $meta devices]): [grid_text [dict get $meta train]]\n"
    append txt "# table grid: [dict get $meta grid]; arcs: [dict get $meta arcs]; constraint bisection to [dict get $meta resolution_ps] ps\n"
    append txt "# lines: meta {..}; skeleton {the table file, every measured number replaced by @k};\n"
    append txt "#        @k {arc type} unit {where} form vnom {dvt_min dvt_max vdd_min vdd_max} {c0 .. c5}\n"
    append txt "meta [list $meta]\n"
    append txt "skeleton [list [dict get $f skeleton]]\n"
    set k 0
    foreach it [dict get $f items] fit [dict get $f fits] {
        lassign $it type unit where
        append txt "@$k [list $type] $unit [list $where] [scathe::fit::to_line $fit]\n"
        incr k
    }
    scathe::cache::write_atomic $path $txt
    return $path
}

# read PATH -> dict meta skeleton items fits (as fit_cell returns, plus meta).
proc scathe::fittab::read_file {path} {
    set lines [scathe::fit::file_lines $path 1803 "fitted tables: no fit file $path (run fit_tables first)."]
    set items {}
    set fits {}
    foreach l $lines {
        if {[string match "#*" $l] || [string trim $l] eq ""} continue
        switch -glob -- [lindex $l 0] {
            meta { set meta [lindex $l 1] }
            skeleton { set sk [lindex $l 1] }
            @* {
                if {[lindex $l 0] ne "@[llength $items]"} { scathe_error 1804 "fitted tables: $path: line [lindex $l 0] out of order." }
                lappend items [lrange $l 1 3]
                lappend fits [scathe::fit::from_line [lrange $l 4 end]]
            }
            default { scathe_error 1804 "fitted tables: $path: unknown line '[string range $l 0 40]'." }
        }
    }
    if {![info exists meta] || ![info exists sk]} { scathe_error 1804 "fitted tables: $path has no meta or skeleton line." }
    return [dict create meta $meta skeleton $sk items $items fits $fits]
}

# ---- evaluation (no ngspice) ------------------------------------------------------------------

# Box check of a fit file at (dvt, vdd): "" inside, else the distance text (fit::outside).
proc scathe::fittab::outside {f dvt vdd} {
    set out ""
    foreach x [dict get $f fits] {
        set o [scathe::fit::outside [dict get $x box] $dvt $vdd]
        if {$o ne ""} { return $o }
    }
    return $out
}

# Fitted values of every id at (dvt, vdd).
proc scathe::fittab::values {f dvt vdd} {
    return [lmap x [dict get $f fits] {scathe::fit::eval $x $dvt $vdd}]
}

# evaluate F DVT VDD STATUS DIST -> table dict (set name ..._fitted), at the current corner/age.
proc scathe::fittab::evaluate {f dvt vdd status dist} {
    set m [dict get $f meta]
    set t [fill [dict get $f skeleton] [values $f $dvt $vdd]]
    dict set t age [scathe::age::tag]
    dict set t stress [scathe::age::get stress]
    dict set t conditions [dict replace [scathe::corner::conditions] vdd [format %.6g $vdd]]
    dict set t fitted 1
    set text [format "%s at dVth %.1f mV applied, VDD %.4g V%s; training grid (dVth@VDD, stress %s, devices %s): %s; table grid %s; constraint bisection to %s ps in training" \
        $status [expr {$dvt*1e3}] $vdd [expr {$dist ne "" ? " ($dist outside the training box)" : ""}] \
        [dict get $m stress] [dict get $m devices] [grid_text [dict get $m train]] [dict get $m grid] [dict get $m resolution_ps]]
    set criterion [dict get $m criterion]
    dict set t meta [dict create ngspice [dict get $m ngspice] describe [scathe::corner::describe] \
        age [scathe::age::describe] grid [dict get $m grid] criterion $criterion fitted $text \
        form [form_text] status $status]
    return $t
}

# ---- comparison -------------------------------------------------------------------------------

# Error of a fitted value against the direct one: {ps e} for a constraint under `small` ps in
# magnitude, else {rel e}.
proc scathe::fittab::error_of {type fitted direct} {
    variable small
    if {[is_constraint $type] && abs($direct) < $small} { return [list ps [expr {abs($fitted - $direct)}]] }
    if {$direct == 0} { return [list abs [expr {abs($fitted)}]] }
    return [list rel [expr {abs($fitted - $direct) / abs($direct)}]]
}

# compare CELL F DVT VDD DIRECT_TABLE -> rows {cell type where dvt vdd fitted direct kind err}.
proc scathe::fittab::compare {cell f dvt vdd direct} {
    lassign [flatten $direct] sk items
    if {$sk ne [dict get $f skeleton]} {
        scathe_error 1805 "fit_tables: the direct $cell tables at [format %g [expr {$dvt*1e3}]] mV, [format %.4g $vdd] V are not on the training tables' grid and arcs."
    }
    set rows {}
    foreach it $items yf [values $f $dvt $vdd] {
        lassign $it type unit where y
        lappend rows [list $cell $type $where $dvt $vdd $yf $y {*}[error_of $type $yf $y]]
    }
    return $rows
}

# Worst and median per cell and arc type: list of {cell type kinds worst median n worst_row}.
proc scathe::fittab::summary {rows} {
    set by [dict create]
    foreach r $rows { dict lappend by [list [lindex $r 0] [lindex $r 1]] $r }
    set out {}
    dict for {key rs} $by {
        # rel and ps rows are ranked separately; both are reported.
        foreach kind {rel ps abs} {
            set sel [lsearch -all -inline -index 7 $rs $kind]
            if {![llength $sel]} continue
            set sorted [lsort -real -index 8 $sel]
            set n [llength $sorted]
            set es [lmap x $sorted {lindex $x 8}]
            set med [expr {$n % 2 ? [lindex $es [expr {$n/2}]] : 0.5 * ([lindex $es [expr {$n/2-1}]] + [lindex $es [expr {$n/2}]])}]
            lappend out [list {*}$key $kind [lindex $es end] $med $n [lindex $sorted end]]
        }
    }
    return $out
}
