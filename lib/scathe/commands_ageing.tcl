# report_ageing, the morning answer for an aged die: the command's arguments and its file.
# What is measured, and how, is in ageing_report.tcl.

define_cmd_args report_ageing {cell [-pin data_pin] [-slew 20ps] [-load 1.44fF] [-ages {22mV 41mV 77mV}] [-stress {dc ac}] [-qcrit_nodes {node ...}] [-file path]} \
    "The morning answer for a sequential cell: clock-to-output (cell_rise/cell_fall of its clock arc at -slew/-load, default 20ps/1.44fF), setup and hold of -pin (default the first data pin with a setup arc: D, an ICG's ENA; rise/fall at -slew), and min_pulse_width of the clock (high/low at -slew), fresh and at each age and stress, with the change in ps and %, and the kit's shipped value at the same point; every arc with its own -side levels held (stated in the output). With -qcrit_nodes, Qcrit of those storage nodes held high and SERR. Writes the answer to -file (default build/reports/morning_<cell>_<flavour>_<corner>.md) and returns the text."
proc report_ageing {args} {
    parse_key_args report_ageing args keys {-pin -slew -load -ages -stress -qcrit_nodes -file} flags {}
    check_argc report_ageing $args 1 1
    set cell [lindex $args 0]
    scathe::cells::get $cell
    set pin [expr {[info exists keys(-pin)] ? $keys(-pin) : [scathe::ageing_report::data_pin $cell]}]
    set arcs [scathe::ageing_report::arcs $cell $pin]
    set slew [expr {[info exists keys(-slew)] ? [scathe::units::value report_ageing -slew $keys(-slew) slew] : 20e-12}]
    set load [expr {[info exists keys(-load)] ? [scathe::units::value report_ageing -load $keys(-load) load] : 1.44e-15}]
    set ages [expr {[info exists keys(-ages)] ? $keys(-ages) : {22mV 41mV 77mV}}]
    set dvts [scathe::units::values report_ageing -ages $ages aged_shift 1]
    set stresses [expr {[info exists keys(-stress)] ? $keys(-stress) : {dc ac}}]
    foreach s $stresses { if {$s ni {ac dc}} { scathe_error 2602 "report_ageing: -stress takes ac and/or dc." } }
    set path [expr {[info exists keys(-file)] ? $keys(-file) : [scathe::ageing_report::file_path $cell]}]
    set conds [list [list 0 dc]]
    foreach dvt $dvts {
        foreach s $stresses { lappend conds [list $dvt $s] }
    }
    set what "clock-to-output, setup and hold of $pin[expr {[dict get $arcs mpw] ne "" ? ", min_pulse_width" : ""}]"
    scathe::log::msg "report_ageing $cell: $what at [llength $conds] ages; [scathe::corner::describe]"
    set shipped [scathe::ageing_report::shipped $cell $arcs $slew $load]
    set saved [array get scathe::age::state]
    set rows {}
    try {
        set k 0
        foreach c $conds {
            lassign $c dvt s
            set label [scathe::ageing_report::age_label $dvt $s]
            scathe::log::msg "report_ageing $cell: age [incr k] of [llength $conds], $label"
            if {$dvt == 0} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age $dvt $s p dVth }
            lappend rows [list $label [expr {[scathe::age::applied] * 1e3}] [scathe::ageing_report::measure $cell $arcs $slew $load "report_ageing $cell $label"]]
        }
    } finally {
        array set scathe::age::state $saved
    }
    set q ""
    if {[info exists keys(-qcrit_nodes)]} {
        scathe::log::msg "report_ageing $cell: Qcrit of [join $keys(-qcrit_nodes) {, }] (bisection steps below)"
        set q [char_qcrit -cells $cell -nodes $keys(-qcrit_nodes) -states {1} -ages $ages -stress $stresses]
    }
    set text [scathe::ageing_report::text $cell $pin $slew $load $arcs $rows $shipped $q]
    file mkdir [file dirname $path]
    scathe::cache::write_atomic $path "# Morning answer: $cell\n\n```\n$text```\n"
    # Named from the working folder when it lies below it, as a user typed paths there.
    set here [pwd]/
    set shown [expr {[string first $here $path] == 0 ? [string range $path [string length $here] end] : $path}]
    append text "Written: $shown\n"
    scathe::log::msg "report_ageing $cell: written $shown"
    return $text
}
