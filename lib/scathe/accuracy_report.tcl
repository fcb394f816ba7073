# reports/accuracy_<flavour>_<corner>.md (+ .png by gnuplot): per arc type, the median and worst
# error over every table point of the fresh tables against the shipped NLDM, a text histogram,
# and, when aged tables exist, the morning answer (how much slower clk-to-Q and setup are).

namespace eval scathe::accuracy {}

proc scathe::accuracy::sets {tables flavour corner} {
    set out {}
    foreach d [lsort [glob -nocomplain -types d -directory $tables ${flavour}_${corner}_*]] {
        # Only the nominal sets <flavour>_<corner>_<age>_<stress>: not the ones at another supply
        # (_0p63V) or with the shift on the n-devices (_ndevices), which are no age of this corner.
        set parts [split [file tail $d] _]
        if {[llength $parts] != 4} continue
        lassign $parts f c age stress
        lappend out [dict create dir $d age $age stress $stress]
    }
    return $out
}

# Histogram PNG: one small panel per arc type (signed error, % or ps).
proc scathe::accuracy::plot {summary png workdir} {
    if {[auto_execok gnuplot] eq ""} { scathe_error 2040 "report_accuracy: gnuplot not found (Debian package gnuplot-nox)." }
    file mkdir $workdir
    set n [llength $summary]
    set cols 3
    set rows [expr {($n + $cols - 1) / $cols}]
    set gp "set terminal pngcairo size 900,[expr {220 * $rows}] font ',8'\nset output '$png'\n"
    append gp "set multiplot layout $rows,$cols\nset style fill solid 0.6\nunset key\nset ylabel 'points'\n"
    set k 0
    foreach s $summary {
        set mode [dict get $s mode]
        set f [expr {$mode eq "abs" ? 1.0 : 100.0}]
        set dat [file join $workdir hist_[incr k].dat]
        set h [open $dat w]
        foreach e [dict get $s errs] { puts $h [format %.6g [expr {$e * $f}]] }
        close $h
        set u [expr {$mode eq "abs" ? "ps" : "%"}]
        # Bin width: about a tenth of the largest |error|, rounded to 1, 2 or 5 x 10^k.
        set m [expr {max(1e-3, [tcl::mathfunc::max {*}[dict get $s abs]] * $f)}]
        set raw [expr {$m / 10.0}]
        set p10 [expr {10 ** floor(log10($raw))}]
        foreach c {1 2 5 10} { set w [expr {$c * $p10}]; if {$w >= $raw} break }
        set lim [expr {(floor($m / $w) + 1) * $w}]
        append gp "set title '[dict get $s type], $u ([dict get $s n] points)' noenhanced\nset xlabel 'error ($u)'\n"
        append gp "set xrange \[[format %.4g [expr {-$lim}]]:[format %.4g $lim]\]\nset boxwidth [format %.4g [expr {0.9 * $w}]] absolute\n"
        append gp "bw=[format %.4g $w]\nplot '$dat' using (bw*floor(\$1/bw)+bw/2):(1.0) smooth frequency with boxes\n"
    }
    append gp "unset multiplot\n"
    set script [file join $workdir accuracy.gp]
    set h [open $script w]; puts -nonewline $h $gp; close $h
    if {[catch {exec gnuplot $script 2>@1} msg opts] && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        scathe_error 2042 "report_accuracy: gnuplot failed on $script: $msg"
    }
    return $png
}

# Medians of an earlier report's summary table: dict "type|compared" -> median text, and the
# source line ("Written by ...") and model-card line of that report.
proc scathe::accuracy::earlier {path} {
    set text [scathe::cache::read_file $path]
    set med {}
    set src ""
    set card "the kit's card as shipped (no model card line)"
    foreach l [split $text \n] {
        if {[string match "Written by*" $l] && $src eq ""} { set src $l }
        if {[regexp {^Model card: (.*)$} $l -> c]} { set card $c }
        if {[regexp {^\| ([a-z_]+) \| (relative|ps) \| [0-9]+ \| ([^|]+) \|} $l -> t m v]} { dict set med "$t|$m" [string trim $v] }
    }
    if {![dict size $med]} { scathe_error 2044 "report_accuracy: $path has no summary table to compare with." }
    return [dict create medians $med source $src card $card]
}

proc scathe::accuracy::write_report {tables flavour corner outdir {before ""}} {
    set all [sets $tables $flavour $corner]
    set fresh ""
    foreach s $all { if {[dict get $s age] eq "fresh" && $fresh eq ""} { set fresh $s } }
    if {$fresh eq ""} { scathe_error 2041 "report_accuracy: no fresh ${flavour}_${corner}_fresh_* tables under $tables." }
    set ft [load_set [dict get $fresh dir]]
    set points {}
    set cells {}
    set ngs {}
    foreach t $ft {
        lappend cells [dict get $t cell]
        lappend points {*}[compare_table $t]
        if {[dict exists $t meta ngspice] && [dict get $t meta ngspice] ni $ngs} { lappend ngs [dict get $t meta ngspice] }
    }
    set summary [summarise $points]
    set name accuracy_${flavour}_$corner
    file mkdir $outdir
    set png [plot $summary [file join $outdir $name.png] [file join $scathe::home build accuracy $name]]
    set o "# Accuracy of Scathe $flavour $corner tables against the shipped NLDM\n\n"
    append o "Written by `make accuracy` (report_accuracy) on [clock format [clock seconds] -format %Y-%m-%d]"
    append o " from `[file tail [dict get $fresh dir]]` ([llength $cells] cells: [join $cells {, }]; [join $ngs {, }]).\n"
    append o "Error per table point = (Scathe - shipped) / shipped; constraint points whose shipped value is"
    append o " under 5 ps in magnitude are compared in ps (bound 2 ps). Bounds: median |error| 5% for delay and"
    append o " transition arcs, 10% for constraint arcs.\n"
    append o "Shipped value: an arc of ours without `when` (the worst over the other inputs' levels) against the"
    append o " largest, at each point, of the shipped library's groups for the same arc (its `when` groups and its"
    append o " unconditional one); an arc with a `when` against the group with the same `when`.\n"
    set cards {}
    foreach t $ft { if {[dict exists $t meta card] && [dict get $t meta card] ni $cards} { lappend cards [dict get $t meta card] } }
    append o "Model card: [expr {[llength $cards] ? [join $cards {; }] : {the kit's card as shipped (tables without a card entry)}}].\n"
    set prev {}
    if {$before ne ""} {
        set prev [earlier $before]
        append o "Before: [file tail $before] as it stood before this run ([dict get $prev card]); its line: \"[dict get $prev source]\"\n"
    }
    append o "\n| arc type | compared | points | median abs error |[expr {$before ne "" ? " median before |" : ""}] worst error (at) | bound | pass |\n"
    append o "|---|---|---|---|[expr {$before ne "" ? "---|" : ""}]---|---|---|\n"
    foreach s $summary {
        set m [dict get $s mode]
        set wp [dict get $s worst_point]
        set at "[dict get $wp cell] [dict get $wp pin]"
        if {[dict get $wp related] ne ""} { append at " <- [dict get $wp related] [dict get $wp table]" }
        set med [expr {$m eq "abs" ? [format "%.2f ps" [dict get $s median]] : [format "%.2f%%" [expr {100 * [dict get $s median]}]]}]
        set bnd [expr {$m eq "abs" ? [format "%g ps" [dict get $s bound]] : [format "%g%%" [expr {100 * [dict get $s bound]}]]}]
        set comp [expr {$m eq {abs} ? {ps} : {relative}}]
        set was ""
        if {$before ne ""} {
            set k "[dict get $s type]|$comp"
            set was " [expr {[dict exists $prev medians $k] ? [dict get $prev medians $k] : {-}}] |"
        }
        append o "| [dict get $s type] | $comp | [dict get $s n] | $med |$was [fmt_err [dict get $s worst] $m] ($at) | $bnd | [expr {[dict get $s pass] ? "yes" : "**no**"}] |\n"
    }
    append o "\n[per_cell_table $points]"
    append o "\nThe model card line above says how the kit's BSIM-CMG 107 cards were read by the 111.0.0 model;"
    append o " docs/CARD_TRANSLATION.md gives the translation and what it leaves (per-fin Idsat 2.2% below the"
    append o " ASAP7 paper from two 111 core changes, reports/devices_R_TT.md); README, Known gaps, the rest.\n"
    append o "\n## Histograms of |error|\n\n!\[histograms\]($name.png)\n\n```\n"
    foreach s $summary {
        append o "[dict get $s type] ([expr {[dict get $s mode] eq {abs} ? {ps} : {relative}}], [dict get $s n] points)\n"
        append o "[histogram [dict get $s abs] [dict get $s mode]]\n"
    }
    append o "```\n"
    # Morning answer.
    set rows {}
    foreach s $all {
        if {[dict get $s age] eq "fresh"} continue
        lappend rows {*}[morning $ft [load_set [dict get $s dir]]]
    }
    append o "\n## Morning answer: how much slower after ageing\n\n"
    if {![llength $rows]} {
        append o "No aged ${flavour}_${corner} tables yet (char_timing with set_age -dvt 22mV/41mV/77mV).\n"
    } else {
        append o "Shift of every table point, aged minus fresh (median, and largest in ps).\n\n"
        append o "| cell | arc | age | stress | median ps | max ps | median % | every point slower | least shift (table, slews/load) |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach r [lsort -command scathe::accuracy::row_order $rows] {
            append o [format "| %s | %s | %s | %s | %+.2f | %+.2f | %+.2f%% | %s | %+.2f ps (%s) |\n" [dict get $r cell] \
                [string map {clk_to_q clk-to-Q} [dict get $r what]] [dict get $r age] [string toupper [dict get $r stress]] \
                [dict get $r median_ps] [dict get $r max_ps] [expr {100 * [dict get $r median_pct]}] \
                [expr {[dict get $r every_point_grew] ? "yes" : "**no**: [dict get $r not_slower] of [dict get $r n]"}] \
                [dict get $r least_ps] [dict get $r least_at]]
        }
        append o "\nWhere setup does not grow: only rise_constraint with a slow rising data edge (constrained slew"
        append o " 160-320 ps), where the aged setup is smaller. Cause: the weaker p-devices lower the D-input trip"
        append o " point (341.4 mV fresh, 323.0 mV at 41 mV DC; DC sweep, `tests/cases/trip_dffhqn.tcl`), so a slow"
        append o " rising data edge is seen earlier and the 50%-to-50% setup shrinks although every delay grows. The decrease itself is confirmed by direct"
        append o " searches to 0.02 ps (`tests/cases/aged_setup_slowslew.tcl`, DFFHQNx1 rise_constraint at"
        append o " data slew 320 ps, clock slew 5/40/160 ps: fresh 36.82/26.56/15.56, 22 mV DC 35.08/24.66/14.15,"
        append o " 77 mV DC 33.36/22.67/12.86 ps). Equal values at fast slews are ties within the tables' 0.25 ps"
        append o " search resolution. Clk-to-Q grows at every point.\n"
        append o "\n[dc_over_ac $rows]\n"
    }
    set md [file join $outdir $name.md]
    set h [open $md w]; puts -nonewline $h $o; close $h
    return [dict create md $md png $png summary $summary morning $rows]
}

proc scathe::accuracy::row_order {a b} {
    foreach k {cell what stress} {
        set c [string compare [dict get $a $k] [dict get $b $k]]
        if {$c} { return $c }
    }
    set x [scan [dict get $a age] dvt%g]; set y [scan [dict get $b age] dvt%g]
    return [expr {$x < $y ? -1 : $x > $y}]
}

# "DC more than AC" line: for each cell, arc and age with both stresses.
proc scathe::accuracy::dc_over_ac {rows} {
    set by {}
    foreach r $rows { dict set by [list [dict get $r cell] [dict get $r what] [dict get $r age]] [dict get $r stress] [dict get $r median_ps] }
    set ok {}; set bad {}
    dict for {k v} $by {
        if {![dict exists $v dc] || ![dict exists $v ac]} continue
        if {[dict get $v dc] > [dict get $v ac]} { lappend ok [join $k /] } else { lappend bad [join $k /] }
    }
    if {![llength $ok] && ![llength $bad]} { return "DC versus AC: only one stress present." }
    set s "DC shifts more than AC in [llength $ok] of [expr {[llength $ok] + [llength $bad]}] (cell, arc, age) cases."
    if {[llength $bad]} { append s " Not in: [join $bad {, }]." }
    return $s
}

# Per-cell medians (|error|, relative points only) of the main arc types, one row per cell.
proc scathe::accuracy::per_cell_table {points} {
    set types {cell_rise cell_fall rise_transition fall_transition setup hold recovery removal}
    set by {}
    foreach p $points {
        if {[dict get $p mode] ne "rel" || [dict get $p type] ni $types} continue
        dict lappend by [dict get $p cell] [dict get $p type] [expr {abs([dict get $p err])}]
    }
    set o "Median |error| per cell (relative points only; ps-compared constraints are in the table above).\n\n"
    append o "| cell | [join $types { | }] |\n|---|[string repeat ---| [llength $types]]\n"
    foreach cell [lsort [dict keys $by]] {
        set row "| $cell |"
        set e {}
        foreach {t a} [dict get $by $cell] { dict lappend e $t $a }
        foreach t $types {
            append row [expr {[dict exists $e $t] ? [format " %.1f%% |" [expr {100 * [median [dict get $e $t]]}]] : " - |"}]
        }
        append o "$row\n"
    }
    return $o
}
