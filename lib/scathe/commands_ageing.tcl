# The morning answer for an aged die (report_ageing): how much slower clk-to-Q and setup are,
# and how much less charge flips a storage node, at each NBTI age, against the fresh cell.
# Every number comes from ngspice runs made here: clk-to-Q from seq_delay.tcl's deck
# (templates/seq_delay.sp), setup from constraint.tcl's bisection (templates/seq_check.sp),
# Qcrit from char_qcrit (templates/qcrit_cell.sp + qcrit_strike.sp).

namespace eval scathe::ageing_report {
    # Setup bisection resolution (s): finer than char_timing's 0.25 ps, for changes of a few ps.
    variable setup_resolution 0.05e-12
}

# Setup (s) of CELL's setup arc on PIN at one constrained/related slew, both data directions.
# The search is bracketed over the whole window, to setup_resolution.
proc scathe::ageing_report::setup {cell pin slew} {
    set arc ""
    foreach a [scathe::cells::arcs $cell] {
        if {[string match setup_* [dict get $a timing_type]] && [dict get $a to] eq $pin} { set arc $a; break }
    }
    if {$arc eq ""} { scathe_error 2601 "report_ageing: $cell has no setup arc on pin '$pin'." }
    set plans {}
    foreach dir {rise fall} { lappend plans [scathe::constraint::plan $cell $arc $dir $slew $slew] }
    set r [scathe::constraint::solve $plans "setup $cell [scathe::age::tag]" $scathe::ageing_report::setup_resolution]
    return [dict create setup_rise [dict get [lindex $r 0] x] setup_fall [dict get [lindex $r 1] x]]
}

proc scathe::ageing_report::clk_to_q {cell slew load} {
    set v [lindex [scathe::seqdelay::measure_clock $cell {} [list [list $slew $load]]] 0]
    return [dict create clkq_rise [dict get $v cell_rise] clkq_fall [dict get $v cell_fall]]
}

define_cmd_args report_ageing {cell [-pin data_pin] [-slew 20ps] [-load 1.44fF] [-ages {22mV 41mV 77mV}] [-stress {dc ac}] [-qcrit_nodes {node ...}]} \
    "The morning answer: clk-to-Q (cell_rise/cell_fall at -slew/-load, default 20ps/1.44fF) and setup of -pin (default D; rise/fall at -slew) fresh and at each age and stress, with the change in ps and %; with -qcrit_nodes, Qcrit of those storage nodes held high (their most age-sensitive state) and SERR. Returns the text table."
proc report_ageing {args} {
    parse_key_args report_ageing args keys {-pin -slew -load -ages -stress -qcrit_nodes} flags {}
    check_argc report_ageing $args 1 1
    set cell [lindex $args 0]
    scathe::cells::get $cell
    set pin [expr {[info exists keys(-pin)] ? $keys(-pin) : "D"}]
    set slew [expr {[info exists keys(-slew)] ? [scathe::units::value report_ageing -slew $keys(-slew) slew] : 20e-12}]
    set load [expr {[info exists keys(-load)] ? [scathe::units::value report_ageing -load $keys(-load) load] : 1.44e-15}]
    set ages [expr {[info exists keys(-ages)] ? $keys(-ages) : {22mV 41mV 77mV}}]
    set dvts [scathe::units::values report_ageing -ages $ages aged_shift 1]
    set stresses [expr {[info exists keys(-stress)] ? $keys(-stress) : {dc ac}}]
    foreach s $stresses { if {$s ni {ac dc}} { scathe_error 2602 "report_ageing: -stress takes ac and/or dc." } }
    set saved [array get scathe::age::state]
    set rows {}
    try {
        set conds [list [list 0 dc]]
        foreach dvt $dvts {
            foreach s $stresses { lappend conds [list $dvt $s] }
        }
        set k 0
        foreach c $conds {
            lassign $c dvt s
            set label [scathe::ageing_report::age_label $dvt $s]
            scathe::log::msg "report_ageing $cell: [incr k] of [llength $conds], $label: clk-to-Q and setup"
            if {$dvt == 0} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age $dvt $s p dVth }
            set v [dict merge [scathe::ageing_report::clk_to_q $cell $slew $load] [scathe::ageing_report::setup $cell $pin $slew]]
            lappend rows [list $label [expr {[scathe::age::applied] * 1e3}] $v]
        }
    } finally {
        array set scathe::age::state $saved
    }
    set q ""
    if {[info exists keys(-qcrit_nodes)]} {
        scathe::log::msg "report_ageing $cell: Qcrit of [join $keys(-qcrit_nodes) {, }] (bisection steps below)"
        set q [char_qcrit -cells $cell -nodes $keys(-qcrit_nodes) -states {1} -ages $ages -stress $stresses]
    }
    return [scathe::ageing_report::text $cell $pin $slew $load $rows $q]
}

# Row label of an age: "fresh", "22mV DC", "41mV AC".
proc scathe::ageing_report::age_label {dvt stress} {
    if {$dvt == 0} { return fresh }
    return "[format %g [expr {round($dvt * 1e4) / 10.0}]]mV [string toupper $stress]"
}

# The report as text: aligned columns, a legend for every abbreviation, numbers to their
# resolution (times 0.01 ps, changes 0.1%, Qcrit 0.01 fC, SERR 0.01). ROWS: {label dVth_mV
# values} per age, fresh first; Q: a char_qcrit result or "".
proc scathe::ageing_report::text {cell pin slew load rows q} {
    set out "report_ageing $cell: [scathe::corner::describe]\n"
    if {[scathe::corner::get card] eq "107"} {
        append out "(card_compat 107: the kit's BSIM-CMG 107 model cards, run in BSIM-CMG 111 with their 107 fin widths restored)\n"
    }
    set qo [clock_output $cell]
    set ps [format %g [expr {$slew * 1e12}]]
    append out [format "\nClock-to-Q (CLK->%s, clock slew %s ps, load %g fF) and setup of %s (%s and CLK slews %s ps), in ps\n" \
        $qo $ps [expr {$load * 1e15}] $pin $pin $ps]
    set names {clkq_rise clkq_fall setup_rise setup_fall}
    set heads {"clk-to-Q rise" "clk-to-Q fall" "setup rise" "setup fall"}
    set line [format "%-8s %7s" "" ""]
    foreach h $heads { append line [format "   %-21s" $h] }
    append out [string trimright $line] \n
    set line [format "%-8s %7s" age "dVth mV"]
    foreach h $heads { append line [format "   %7s %6s %6s" ps "d ps" "d%"] }
    append out $line \n
    set f [lindex $rows 0 2]
    set first 1
    foreach r $rows {
        lassign $r label applied v
        set line [format "%-8s %7.1f" $label $applied]
        foreach n $names {
            set x [expr {[dict get $v $n] * 1e12}]
            set x0 [expr {[dict get $f $n] * 1e12}]
            if {$first} {
                append line [format "   %7.2f %6s %6s" $x - -]
                continue
            }
            # A change in % of a value under 5 ps (a setup near zero) says nothing: ps only.
            set pct -
            if {abs($x0) >= 5.0} { set pct [format "%+.1f%%" [expr {100.0 * ($x - $x0) / abs($x0)}]] }
            append line [format "   %7.2f %+6.2f %6s" $x [expr {$x - $x0}] $pct]
        }
        set first 0
        append out $line \n
    }
    set pp [format %g [expr {$scathe::constraint::pushout * 100}]]
    append out "  rise/fall: $qo rising/falling for clk-to-Q (Liberty cell_rise/cell_fall), $pin rising/falling for setup\n"
    append out "  d ps, d%: change from fresh (no % where fresh is under 5 ps); dVth: the shift applied; DC/AC: stress ratio 1/0.5\n"
    set res [format %g [expr {$scathe::ageing_report::setup_resolution * 1e12}]]
    append out "  setup: least $pin-to-CLK time with clk-to-Q pushed out <= $pp% and $qo settled (to $res ps; full text: table files)\n"
    if {$q eq ""} { return $out }
    set m [dict get $q meta]
    set nodes [lsort -unique [lmap r [dict get $q rows] {dict get $r node}]]
    append out [format "\nCritical charge Qcrit of %s storing 1: smallest strike charge that flips it, bisected to %s fC up to %g fC\n" \
        [join $nodes {, }] [dict get $m resolution_fC] [dict get $m ceiling_fC]]
    append out [format "(double-exponential strike current, time constants tr %s ps, tf %s ps)\n" [dict get $m tr_ps] [dict get $m tf_ps]]
    append out [format "%-5s %-6s %-8s %9s %8s %6s\n" node clock age "Qcrit fC" change SERR]
    foreach r [dict get $q rows] {
        set qc "no upset"
        if {[dict get $r status] eq "upset"} { set qc [format %.2f [dict get $r qcrit_fC]] }
        set ch -
        if {[dict get $r change_pct] ne ""} { set ch [format "%+.1f%%" [dict get $r change_pct]] }
        set se -
        if {[dict get $r serr] ne ""} { set se [format "%.2f" [dict get $r serr]] }
        append out [format "%-5s %-6s %-8s %9s %8s %6s\n" [dict get $r node] [dict get $r phase] \
            [qcrit_age_label [dict get $r age]] $qc $ch $se]
    }
    append out "  [qcrit_legend $nodes]; clock: clock level during the strike[clock_note $cell]\n"
    append out [format "  no upset: no flip up to %g fC; change: against fresh at the same clock level\n" [dict get $m ceiling_fC]]
    append out "  SERR: soft-error rate against fresh, exp((Qcrit_fresh - Qcrit_aged)/Qs); Qs = [format %g [dict get $m qs_fC]] fC, the charge scale\n"
    append out "  of SER ~ exp(-Qcrit/Qs) that the references' formula implies (no measured 7 nm value is published)\n"
    return $out
}

# The output of CELL's clock-to-output arc (rising_edge or falling_edge).
proc scathe::ageing_report::clock_output {cell} {
    foreach a [scathe::cells::arcs $cell] {
        if {[dict get $a timing_type] in {rising_edge falling_edge}} { return [dict get $a to] }
    }
    return Q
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
