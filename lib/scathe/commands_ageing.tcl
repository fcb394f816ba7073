# The morning answer for an aged die (report_ageing): how much slower clk-to-Q and setup are,
# and how much less charge flips a storage node, at each NBTI age, against the fresh cell.
# Every number comes from ngspice runs made here: clk-to-Q from seq_delay.tcl's deck
# (templates/seq_delay.sp), setup from constraint.tcl's bisection (templates/seq_check.sp),
# Qcrit from char_qcrit (templates/qcrit_cell.sp + qcrit_strike.sp).

namespace eval scathe::ageing_report {}

# Setup (s) of CELL's setup arc on PIN at one constrained/related slew, both data directions.
# The search is bracketed over the whole window; resolution 0.05 ps.
proc scathe::ageing_report::setup {cell pin slew} {
    set arc ""
    foreach a [scathe::cells::arcs $cell] {
        if {[string match setup_* [dict get $a timing_type]] && [dict get $a to] eq $pin} { set arc $a; break }
    }
    if {$arc eq ""} { scathe_error 2601 "report_ageing: $cell has no setup arc on pin '$pin'." }
    set plans {}
    foreach dir {rise fall} { lappend plans [scathe::constraint::plan $cell $arc $dir $slew $slew] }
    set r [scathe::constraint::solve $plans "setup $cell [scathe::age::tag]" 0.05e-12]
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
        foreach c $conds {
            lassign $c dvt s
            if {$dvt == 0} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age $dvt $s p dVth }
            set v [dict merge [scathe::ageing_report::clk_to_q $cell $slew $load] [scathe::ageing_report::setup $cell $pin $slew]]
            lappend rows [list [expr {$dvt == 0 ? "fresh" : "[format %g [expr {$dvt*1e3}]]mV $s"}] \
                [format %.3f [expr {[scathe::age::applied] * 1e3}]] $v]
        }
    } finally {
        array set scathe::age::state $saved
    }
    set out "report_ageing $cell: [scathe::corner::describe]; NBTI on p-devices via BSIM-CMG DELVTRAND (AC = DC x 0.5^(1/6))\n"
    append out [format "clk-to-Q at %g ps input slew, %g fF load; setup of %s at %g ps constrained and clock slews, criterion: %s\n" \
        [expr {$slew*1e12}] [expr {$load*1e15}] $pin [expr {$slew*1e12}] "[scathe::constraint::criterion_text] (this report bisects setup to 0.05 ps)"]
    set names {clkq_rise clkq_fall setup_rise setup_fall}
    append out [format "%-12s %8s" age dVth_mV]
    foreach n $names { append out [format " %22s" "$n ps (d ps, d%)"] }
    append out "\n"
    set f [lindex $rows 0 2]
    foreach r $rows {
        lassign $r tag applied v
        append out [format "%-12s %8s" $tag $applied]
        foreach n $names {
            set x [expr {[dict get $v $n] * 1e12}]
            set x0 [expr {[dict get $f $n] * 1e12}]
            # A change in % of a value under 5 ps (a setup near zero) says nothing: ps only.
            set pct [expr {abs($x0) >= 5.0 ? [format "%+.1f%%" [expr {100.0 * ($x - $x0) / abs($x0)}]] : "-"}]
            append out [format " %22s" [format "%.2f (%+.2f, %s)" $x [expr {$x - $x0}] $pct]]
        }
        append out "\n"
    }
    if {[info exists keys(-qcrit_nodes)]} {
        set q [char_qcrit -cells $cell -nodes $keys(-qcrit_nodes) -states {1} -ages $ages -stress $stresses]
        append out "Qcrit (fC), node storing 1, strike [scathe::qcrit::pulse_text]; SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs), [dict get $q meta qs_source]\n"
        append out [format "%-6s %-6s %-8s %18s %10s %8s\n" node phase age Qcrit_fC change_% SERR]
        foreach r [dict get $q rows] {
            if {[dict get $r status] eq "upset"} {
                set qc [format %.2f [dict get $r qcrit_fC]]
            } else {
                set qc "no upset <= [dict get $r ceiling_fC]"
            }
            append out [format "%-6s %-6s %-8s %18s %10s %8s\n" [dict get $r node] [dict get $r phase] \
                [dict get $r age] $qc [dict get $r change_pct] [dict get $r serr]]
        }
    }
    return $out
}
