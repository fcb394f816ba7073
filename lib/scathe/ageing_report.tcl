# The morning answer for an aged die (report_ageing's measurements and text): clock-to-output,
# setup, hold and min_pulse_width of a sequential cell fresh and at each NBTI age, with the change
# in ps and %, the kit's shipped value at the same point for scale, and Qcrit of storage nodes.
# Every number comes from ngspice runs made here: clock-to-output from seq_delay.tcl's deck
# (templates/seq_delay.sp; an ICG's CLK->GCLK from comb.tcl's, templates/comb_delay.sp), setup
# and hold from constraint.tcl's search and min_pulse_width from mpw.tcl's bisection (both
# templates/seq_check.sp), Qcrit from char_qcrit (templates/qcrit_cell.sp + qcrit_strike.sp).
# Each quantity is measured on the cell's own arc with that arc's -side levels held (cells/seq.tcl);
# where other inputs are left free, a constraint is the worst (largest) over their levels, as in
# the tables char_timing writes.

namespace eval scathe::ageing_report {
    # Search resolution of setup, hold and min_pulse_width (s): finer than char_timing's 0.25 ps,
    # for changes of a few tenths of a ps (22 mV DC moves DFFHQNx1 setup rise by about 0.3 ps).
    variable resolution 0.05e-12
    # Shown resolution of clock-to-output (s): .measure crossing times interpolated within 1 ps
    # time steps, shown to 0.01 ps.
    variable delay_resolution 0.01e-12
}

# The data pin of the answer when none is given: the pin of CELL's first setup arc that is not
# an asynchronous pin (D of a flop or latch, ENA of an ICG; cells/seq.tcl lists it first).
proc scathe::ageing_report::data_pin {cell} {
    foreach a [scathe::cells::arcs $cell] {
        if {[string match setup_* [dict get $a timing_type]] && ![scathe::constraint::is_async $cell [dict get $a to]]} {
            return [dict get $a to]
        }
    }
    scathe_error 2603 "report_ageing: $cell has no setup arc on a data pin; the morning answer is for clocked cells."
}

# The arcs the answer measures on CELL with data pin PIN: dict clock, setup, hold, mpw -> arc
# ("" where the cell has none). clock: the arc from the clock pin to an output (rising_edge or
# falling_edge; an ICG's combinational CLK->GCLK).
proc scathe::ageing_report::arcs {cell pin} {
    set clk [dict get [scathe::seqdeck::clocking $cell] clock]
    set outs [dict get [scathe::cells::get $cell] outputs]
    set out [dict create clock "" setup "" hold "" mpw ""]
    foreach a [scathe::cells::arcs $cell] {
        set tt [dict get $a timing_type]
        set key ""
        if {[dict get $a from] eq $clk && [dict get $a to] in $outs && $tt in {rising_edge falling_edge combinational}} {
            set key clock
        } elseif {[dict get $a to] eq $pin && [regexp {^(setup|hold)_} $tt -> k]} {
            set key $k
        } elseif {$tt eq "min_pulse_width" && [dict get $a to] eq $clk} {
            set key mpw
        }
        if {$key ne "" && [dict get $out $key] eq ""} { dict set out $key $a }
    }
    if {[dict get $out clock] eq ""} { scathe_error 2604 "report_ageing: $cell has no arc from its clock $clk to an output." }
    if {[dict get $out setup] eq ""} { scathe_error 2601 "report_ageing: $cell has no setup arc on pin '$pin'." }
    return $out
}

# What is held while each quantity is measured, in words: one line per arc with its -side levels
# and the inputs over whose levels a constraint takes the worst.
proc scathe::ageing_report::held_text {cell arcs} {
    set out {}
    foreach {k what} {clock "clock-to-output" setup "setup" hold "hold" mpw "min_pulse_width"} {
        set a [dict get $arcs $k]
        if {$a eq ""} continue
        set parts {}
        dict for {p l} [dict get $a side] { lappend parts "$p=$l" }
        if {$k in {setup hold}} {
            set free {}
            foreach c [scathe::constraint::conditions $cell $a] { foreach p [dict keys $c] { if {$p ni $free} { lappend free $p } } }
            if {[llength $free]} { lappend parts "worst over [join $free {, }] at 0 and 1" }
        }
        if {$k eq "mpw"} {
            set free {}
            foreach c [scathe::mpw::conditions $cell $a] { foreach p [dict keys [dict get $c levels]] { if {$p ni $free} { lappend free $p } } }
            lappend parts "worst over [join $free {, }] at 0 and 1 during the pulse"
        }
        if {![llength $parts]} { set parts [list "no other input"] }
        lappend out "$what: [join $parts {, }]"
    }
    return [join $out "; "]
}

# Every quantity of CELL at the current age, in s: clock_rise clock_fall (cell_rise/cell_fall of
# the clock arc at SLEW/LOAD), setup_rise setup_fall hold_rise hold_fall (pin rising/falling,
# pin and clock slews SLEW), mpw_rise mpw_fall (narrowest high/low clock pulse at SLEW). The
# measurements advance in one lockstep (lockstep.tcl), so each batch holds all their decks;
# PROGRESS labels a line per batch.
proc scathe::ageing_report::measure {cell arcs slew load {progress ""}} {
    set jobs [list [list scathe::ageing_report::clock_delay $cell [dict get $arcs clock] $slew $load]]
    foreach k {setup hold} {
        if {[dict get $arcs $k] ne ""} { lappend jobs [list scathe::ageing_report::constraint $cell [dict get $arcs $k] $slew] }
    }
    if {[dict get $arcs mpw] ne ""} { lappend jobs [list scathe::ageing_report::pulse_width $cell [dict get $arcs mpw] $slew] }
    set v {}
    foreach r [scathe::lockstep::run $jobs $progress] { set v [dict merge $v $r] }
    return $v
}

proc scathe::ageing_report::clock_delay {cell arc slew load} {
    set pt [list [list $slew $load]]
    if {[dict get $arc timing_type] eq "combinational"} {
        set v [lindex [scathe::comb::measure $cell [dict get $arc from] [dict get $arc to] [dict get $arc timing_sense] [dict get $arc side] $pt] 0]
    } else {
        set v [lindex [scathe::seqdelay::measure_clock $cell [dict get $arc side] $pt] 0]
    }
    return [dict create clock_rise [dict get $v cell_rise] clock_fall [dict get $v cell_fall]]
}

# Setup or hold of ARC, both pin directions, worst (largest) over the free inputs' levels.
proc scathe::ageing_report::constraint {cell arc slew} {
    variable resolution
    set kind [expr {[string match setup_* [dict get $arc timing_type]] ? "setup" : "hold"}]
    set dirs [scathe::constraint::directions $cell $arc]
    set conds [scathe::constraint::conditions $cell $arc]
    set plans {}
    foreach dir $dirs { foreach c $conds { lappend plans [scathe::constraint::plan $cell $arc $dir $slew $slew $c] } }
    set r [scathe::constraint::solve $plans "$kind $cell [dict get $arc to] [scathe::age::tag]" $resolution]
    set out {}
    set k 0
    foreach dir $dirs {
        set xs {}
        foreach c $conds { lappend xs [dict get [lindex $r $k] x]; incr k }
        dict set out ${kind}_$dir [tcl::mathfunc::max {*}$xs]
    }
    return $out
}

proc scathe::ageing_report::pulse_width {cell arc slew} {
    variable resolution
    set pulses [scathe::mpw::pulses $cell $arc]
    set out {}
    foreach p $pulses x [scathe::mpw::solve $cell $arc $pulses [list $slew] $resolution] { dict set out mpw_$p $x }
    return $out
}

# The kit's shipped value (s) of each quantity at the same point, for scale (never written into a
# model): the table of the same pin, related pin and timing_type in the shipped Liberty of the
# current flavour and corner, bilinear at (SLEW, LOAD) for the clock arc and (SLEW, SLEW) for
# constraints: the largest over the arc's groups, `when` and unconditional (accuracy::ref_value),
# as our arcs are the worst over the other inputs. A key is missing where the shipped library has
# no such table.
proc scathe::ageing_report::shipped {cell arcs slew load} {
    set flavour [scathe::corner::get flavour]
    set corner [scathe::corner::get corner]
    set path [scathe::libwriter::shipped_path [scathe::libwriter::group_of $cell $flavour $corner] $flavour $corner]
    set h [scathe::corner::header]
    set ts [scathe::liberty::time_scale $h]
    set x1 [expr {$slew / $ts}]
    set x2 [expr {$load / [scathe::liberty::cap_scale $h]}]
    set full [scathe::netlist::cell_name $cell $flavour]
    set out {}
    foreach {k tables} {clock {cell_rise clock_rise cell_fall clock_fall} setup {rise_constraint setup_rise fall_constraint setup_fall}
                         hold {rise_constraint hold_rise fall_constraint hold_fall} mpw {rise_constraint mpw_rise fall_constraint mpw_fall}} {
        set a [dict get $arcs $k]
        if {$a eq ""} continue
        set groups [scathe::accuracy::ref_groups $path $full [dict get $a to] [dict get $a from] [dict get $a timing_type] ""]
        foreach {tname key} $tables {
            set v [scathe::accuracy::ref_value $groups $tname $x1 [expr {$k eq "clock" ? $x2 : $x1}]]
            if {$v ne ""} { dict set out $key [expr {$v * $ts}] }
        }
    }
    return $out
}

# X rounded to a multiple of RES (both s): a value as far as its search or display step knows it.
proc scathe::ageing_report::snap {x res} {
    return [expr {round($x / $res) * $res}]
}

# One aligned block of columns. COLS: list of {head key res}; ROWS: list of {label dVth_mV values
# kind} with kind shipped, fresh or aged; FRESH: the fresh values. Every column holds ps, d ps, d%.
proc scathe::ageing_report::block {cols rows fresh} {
    set cells {}
    foreach r $rows {
        lassign $r label mv v kind
        set line [list $label [expr {$mv eq "" ? "-" : [format %.1f $mv]}]]
        foreach c $cols {
            lassign $c head key res
            if {![dict exists $v $key] || [dict get $v $key] eq ""} {
                lappend line [expr {$kind eq "shipped" ? "none" : "-"}] - -
                continue
            }
            set x [dict get $v $key]
            lappend line [format %.2f [expr {[snap $x $res] * 1e12}]]
            if {$kind ne "aged" || ![dict exists $fresh $key]} {
                lappend line - -
                continue
            }
            set x0 [dict get $fresh $key]
            set dx [expr {[snap $x $res] - [snap $x0 $res]}]
            lappend line [format %+.2f [expr {$dx * 1e12}]]
            # A change in % of a value under 5 ps (a setup or hold near zero) says nothing: ps only.
            if {abs($x0) < 5e-12} {
                lappend line -
            } else {
                lappend line [scathe::units::pct [expr {100.0 * $dx / abs($x0)}] $res $x0]
            }
        }
        lappend cells $line
    }
    set heads [list "" ""]
    set units [list age "dVth mV"]
    foreach c $cols { lappend heads [lindex $c 0] "" ""; lappend units ps "d ps" d% }
    set n [llength $units]
    set w [lrepeat $n 0]
    foreach line [concat [list $units] $cells] {
        for {set i 0} {$i < $n} {incr i} { lset w $i [expr {max([lindex $w $i], [string length [lindex $line $i]])}] }
    }
    # A column group is at least as wide as its heading.
    for {set i 2} {$i < $n} {incr i 3} {
        set need [string length [lindex $heads $i]]
        set have [expr {[lindex $w $i] + [lindex $w $i+1] + [lindex $w $i+2] + 2}]
        if {$need > $have} { lset w $i [expr {[lindex $w $i] + $need - $have}] }
    }
    set out ""
    set line [format "%-*s  %*s" [lindex $w 0] "" [lindex $w 1] ""]
    for {set i 2} {$i < $n} {incr i 3} {
        append line [format "   %-*s" [expr {[lindex $w $i] + [lindex $w $i+1] + [lindex $w $i+2] + 2}] [lindex $heads $i]]
    }
    append out [string trimright $line] \n
    foreach line [concat [list $units] $cells] {
        set t [format "%-*s  %*s" [lindex $w 0] [lindex $line 0] [lindex $w 1] [lindex $line 1]]
        for {set i 2} {$i < $n} {incr i 3} {
            append t [format "   %*s %*s %*s" [lindex $w $i] [lindex $line $i] [lindex $w $i+1] [lindex $line $i+1] [lindex $w $i+2] [lindex $line $i+2]]
        }
        append out [string trimright $t] \n
    }
    return $out
}

# The answer as text. ARCS: arcs; ROWS: {label dVth_mV values} per age, fresh first (values in
# s, keys of measure); SHIPPED: shipped's dict; Q: a char_qcrit result or "".
proc scathe::ageing_report::text {cell pin slew load arcs rows shipped q} {
    variable resolution
    variable delay_resolution
    set out "report_ageing $cell: [scathe::corner::describe]\n"
    if {[scathe::corner::get card] eq "107"} {
        append out "(card_compat 107: the kit's BSIM-CMG 107 model cards, run in BSIM-CMG 111 with their 107 fin widths restored)\n"
    }
    set ca [dict get $arcs clock]
    set clk [dict get $ca from]
    set qo [dict get $ca to]
    set sp [format %g [expr {$slew * 1e12}]]
    set res [format %g [expr {$resolution * 1e12}]]
    append out "Held: [held_text $cell $arcs]\n"
    set all [list [list shipped "" $shipped shipped]]
    set f [lindex $rows 0 2]
    set first 1
    foreach r $rows {
        lappend all [list {*}$r [expr {$first ? "fresh" : "aged"}]]
        set first 0
    }
    append out [format "\nClock-to-output (%s->%s, %s slew %s ps, load %g fF) and setup of %s (%s and %s slews %s ps), in ps\n" \
        $clk $qo $clk $sp [expr {$load * 1e15}] $pin $pin $clk $sp]
    append out [block [list [list "$clk->$qo rise" clock_rise $delay_resolution] [list "$clk->$qo fall" clock_fall $delay_resolution] \
        [list "setup rise" setup_rise $resolution] [list "setup fall" setup_fall $resolution]] $all $f]
    set cols [list [list "hold rise" hold_rise $resolution] [list "hold fall" hold_fall $resolution]]
    if {[dict get $arcs mpw] ne ""} {
        set pulses [scathe::mpw::pulses $cell [dict get $arcs mpw]]
        foreach p {rise fall} h {high low} {
            if {$p in $pulses} { lappend cols [list "min_pulse_width $h" mpw_$p $resolution] }
        }
        append out [format "\nHold of %s (%s and %s slews %s ps) and min_pulse_width of %s (slew %s ps), in ps\n" $pin $pin $clk $sp $clk $sp]
    } else {
        append out [format "\nHold of %s (%s and %s slews %s ps), in ps (%s has no min_pulse_width arc)\n" $pin $pin $clk $sp $cell]
    }
    append out [block $cols $all $f]
    set pp [format %g [expr {$scathe::constraint::pushout * 100}]]
    set flavour [scathe::corner::get flavour]
    set corner [scathe::corner::get corner]
    set lib [file tail [scathe::libwriter::shipped_path [scathe::libwriter::group_of $cell $flavour $corner] $flavour $corner]]
    append out "  shipped: the kit's Liberty ($lib) at the same point, for scale; not a Scathe run;\n"
    append out "  the worst (largest) of its groups for the arc, `when` and unconditional; none: no such table\n"
    append out "  rise/fall: $qo rising/falling for clock-to-output (Liberty cell_rise/cell_fall), $pin rising/falling for setup and hold;\n"
    append out "  high/low: the clock pulse; dVth: the shift applied; DC/AC: stress ratio 1/0.5\n"
    append out "  d ps, d%: change from fresh; -: no change to show (the fresh and shipped rows; a % of a value under 5 ps)\n"
    append out "  setup, hold: least $pin-to-$clk (setup) or $clk-to-$pin (hold) time with $qo pushed out <= $pp% and settled;\n"
    append out "  min_pulse_width: narrowest clock pulse with the same criterion; all three to $res ps (search resolution),\n"
    append out "  clock-to-output to [format %g [expr {$delay_resolution * 1e12}]] ps; a change in % to 1% where the resolution is coarser than 0.1%\n"
    if {$q eq ""} { return $out }
    set m [dict get $q meta]
    set nodes [lsort -unique [lmap r [dict get $q rows] {dict get $r node}]]
    set qres [dict get $m resolution_fC]
    append out [format "\nCritical charge Qcrit of %s storing 1: smallest strike charge that flips it, bisected to %s fC up to %g fC\n" \
        [join $nodes {, }] $qres [dict get $m ceiling_fC]]
    append out [format "(double-exponential strike current, time constants tr %s ps, tf %s ps)\n" [dict get $m tr_ps] [dict get $m tf_ps]]
    set lines [list [list node clock age "Qcrit fC" change SERR]]
    set fresh_q {}
    foreach r [dict get $q rows] {
        if {[dict get $r age] eq "fresh" && [dict get $r status] eq "upset"} {
            dict set fresh_q [list [dict get $r node] [dict get $r phase]] [dict get $r qcrit_fC]
        }
    }
    foreach r [dict get $q rows] {
        set qc "no upset"
        if {[dict get $r status] eq "upset"} { set qc [format %.2f [dict get $r qcrit_fC]] }
        set ch -
        set k [list [dict get $r node] [dict get $r phase]]
        if {[dict get $r change_pct] ne "" && [dict exists $fresh_q $k]} {
            set ch [scathe::units::pct [dict get $r change_pct] $qres [dict get $fresh_q $k]]
        }
        set se -
        if {[dict get $r serr] ne ""} { set se [format "%.2f" [dict get $r serr]] }
        lappend lines [list [dict get $r node] [dict get $r phase] [qcrit_age_label [dict get $r age]] $qc $ch $se]
    }
    set w {0 0 0 0 0 0}
    foreach l $lines { for {set i 0} {$i < 6} {incr i} { lset w $i [expr {max([lindex $w $i], [string length [lindex $l $i]])}] } }
    foreach l $lines {
        append out [format "%-*s  %-*s  %-*s  %*s  %*s  %*s\n" [lindex $w 0] [lindex $l 0] [lindex $w 1] [lindex $l 1] \
            [lindex $w 2] [lindex $l 2] [lindex $w 3] [lindex $l 3] [lindex $w 4] [lindex $l 4] [lindex $w 5] [lindex $l 5]]
    }
    append out "  [qcrit_legend $nodes]; clock: clock level during the strike[clock_note $cell]\n"
    append out [format "  no upset: no flip up to %g fC; change: against fresh at the same clock level, to 1%% where one\n" [dict get $m ceiling_fC]]
    append out "  search step ($qres fC) is over 0.1% of the fresh value; -: no change to show (fresh, or no upset)\n"
    append out "  SERR: soft-error rate against fresh, exp((Qcrit_fresh - Qcrit_aged)/Qs); Qs = [format %g [dict get $m qs_fC]] fC, the charge scale\n"
    append out "  of SER ~ exp(-Qcrit/Qs) that the references' formula implies (no measured 7 nm value is published)\n"
    return $out
}

# Row label of an age: "fresh", "22mV DC", "41mV AC".
proc scathe::ageing_report::age_label {dvt stress} {
    if {$dvt == 0} { return fresh }
    return "[format %g [expr {round($dvt * 1e4) / 10.0}]]mV [string toupper $stress]"
}

# "dc22mV" (char_qcrit's age tag) -> "22mV DC".
proc scathe::ageing_report::qcrit_age_label {tag} {
    if {[regexp {^(dc|ac)([0-9.]+)mV$} $tag -> s mv]} { return "${mv}mV [string toupper $s]" }
    return $tag
}

# What the node names mean: the kit schematic's nets of the flops' two latch loops (MH/MS master,
# SH/SS slave); any other node is named as the schematic names it.
proc scathe::ageing_report::qcrit_legend {nodes} {
    set say {SS "slave latch storage node" SH "slave latch storage node" MS "master latch storage node" MH "master latch storage node"}
    set parts {}
    foreach n $nodes {
        set what "storage net of the kit schematic"
        if {[dict exists $say $n]} { set what [dict get $say $n] }
        lappend parts "$n: $what"
    }
    return [join $parts {, }]
}

# For an edge-triggered flop: when its slave latch follows the master (read from the clock arc).
proc scathe::ageing_report::clock_note {cell} {
    if {[dict get [scathe::cells::get $cell] kind] ne "flop"} { return "" }
    foreach a [scathe::cells::arcs $cell] {
        switch -- [dict get $a timing_type] {
            rising_edge { return " (high: slave follows master; low: it holds)" }
            falling_edge { return " (low: slave follows master; high: it holds)" }
        }
    }
    return ""
}

# The file the answer is written to: build/reports/morning_<cell>_<flavour>_<corner><conditions>.md.
proc scathe::ageing_report::file_path {cell} {
    set tag "[scathe::corner::get flavour]_[scathe::corner::get corner][scathe::corner::condition_tag]"
    return [file join $scathe::home build reports morning_${cell}_$tag.md]
}
