# User commands: argument checking, help text next to each body, keyword arguments.
# Each command hands a plan to the layer below and returns values to Tcl.

namespace eval scathe::pulse {
    variable tr 1e-12
    variable tf 50e-12
}

define_cmd_args define_cell {name -kind combinational|flop|latch|icg -inputs pins -outputs pins [-clock pin] [-function {pin expr ...}]} \
    "Declare a kit cell (base name, e.g. DFFHQNx1) with its pins; checked against the kit netlist ports."
proc define_cell {args} {
    parse_key_args define_cell args keys {-kind -inputs -outputs -clock -function} flags {}
    check_argc define_cell $args 1 1
    foreach k {-kind -inputs -outputs} {
        if {![info exists keys($k)]} { scathe_error 1401 "define_cell: $k is required." }
    }
    set clock [expr {[info exists keys(-clock)] ? $keys(-clock) : ""}]
    set fn [expr {[info exists keys(-function)] ? $keys(-function) : {}}]
    return [scathe::cells::define [lindex $args 0] $keys(-kind) $keys(-inputs) $keys(-outputs) $clock $fn]
}

define_cmd_args define_arc {cell -from pin -to pin -timing_type type [-timing_sense positive_unate|negative_unate|non_unate] [-when cond] [-side {pin 0|1 ...}]} \
    "Declare a timing arc with Liberty's own names (timing_type, timing_sense, related pin = -from); -side holds the other inputs at the given levels while it is measured."
proc define_arc {args} {
    parse_key_args define_arc args keys {-from -to -timing_type -timing_sense -when -side} flags {}
    check_argc define_arc $args 1 1
    foreach k {-from -to -timing_type} {
        if {![info exists keys($k)]} { scathe_error 1402 "define_arc: $k is required." }
    }
    set sense [expr {[info exists keys(-timing_sense)] ? $keys(-timing_sense) : ""}]
    set when [expr {[info exists keys(-when)] ? $keys(-when) : ""}]
    set side [expr {[info exists keys(-side)] ? $keys(-side) : {}}]
    return [scathe::cells::add_arc [lindex $args 0] $keys(-from) $keys(-to) $keys(-timing_type) $sense $when $side]
}

define_cmd_args set_corner {[-corner TT|FF|SS] [-flavour R|L|SL] [-view extracted|schematic] [-voltage 0.7V] [-temp 25C] [-card_compat 107|none]} \
    "Choose process corner, flavour and netlist view; supply (0..1.2V, 0 excluded) and temperature (-100C..200C) default to the shipped Liberty's nominal values. A temperature outside -40..125 C is accepted and flagged extrapolated. -card_compat 107 (default) reads the kit's BSIM-CMG 107 cards with their 107 fin widths restored in the 111 model (a derived copy, docs/CARD_TRANSLATION.md); none reads them as shipped (tables then go to sets ending _rawcard). The mode is kept until set again."
proc set_corner {args} {
    parse_key_args set_corner args keys {-corner -flavour -view -voltage -temp -card_compat} flags {}
    check_argc set_corner $args 0 0
    set corner [expr {[info exists keys(-corner)] ? $keys(-corner) : [scathe::corner::get corner]}]
    set flavour [expr {[info exists keys(-flavour)] ? $keys(-flavour) : [scathe::corner::get flavour]}]
    set view [expr {[info exists keys(-view)] ? $keys(-view) : [scathe::corner::get view]}]
    set v ""
    set t ""
    if {[info exists keys(-voltage)]} { set v [scathe::units::value set_corner -voltage $keys(-voltage) supply] }
    if {[info exists keys(-temp)]} { set t [scathe::units::value set_corner -temp $keys(-temp) temperature] }
    set card [expr {[info exists keys(-card_compat)] ? $keys(-card_compat) : [scathe::corner::get card]}]
    scathe::corner::set_corner $corner $flavour $view $v $t $card
    if {[scathe::corner::temp_flag] ne ""} {
        scathe_warn 1404 "set_corner: temperature [scathe::corner::temp] C is outside the kit's -40..125 C; every result is flagged extrapolated."
    }
    scathe::log::msg "set_corner: [scathe::corner::describe]"
    return [scathe::corner::describe]
}

define_cmd_args set_age {[-dvt 0|22mV|41mV|77mV] [-dnit 0..2e12/cm2] [-stress ac|dc] [-devices p|n]} \
    "Set the NBTI age: a DC-stress threshold shift on p-devices (BSIM-CMG DELVTRAND, 0..200mV), or an interface-trap density (per cm^2, e.g. 1e12/cm2 or 1e12cm^-2) mapped by the p-FinFET table of \"Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation\" (Section III-B, Fig. 3). AC stress applies dVth_DC * 0.5^(1/6). -devices n is for planted-fault tests only."
proc set_age {args} {
    parse_key_args set_age args keys {-dvt -dnit -stress -devices} flags {}
    check_argc set_age $args 0 0
    if {[info exists keys(-dvt)] && [info exists keys(-dnit)]} {
        scathe_error 1405 "set_age: give -dvt or -dnit, not both."
    }
    set stress [expr {[info exists keys(-stress)] ? [string tolower $keys(-stress)] : "dc"}]
    set dev [expr {[info exists keys(-devices)] ? $keys(-devices) : "p"}]
    if {[info exists keys(-dnit)]} {
        set dnit [scathe::units::value set_age -dnit $keys(-dnit) density]
        set dvt [scathe::age::dnit_to_dvt $dnit]
        set src "dNit [string map {e+ e} [format %g $dnit]] cm^-2 (p-FinFET table of Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation, Section III-B)"
    } elseif {[info exists keys(-dvt)]} {
        set dvt [scathe::units::value set_age -dvt $keys(-dvt) shift]
        set src "dVth"
    } else {
        set dvt 0.0
        set src fresh
    }
    scathe::age::set_age $dvt $stress $dev $src
    return [scathe::age::describe]
}

define_cmd_args set_pulse {[-tr 1ps] [-tf 50ps]} \
    "Time constants of the double-exponential strike current I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)); defaults tr = 1ps, tf = 50ps (\"Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit\", Section 3.1)."
proc set_pulse {args} {
    parse_key_args set_pulse args keys {-tr -tf} flags {}
    check_argc set_pulse $args 0 0
    set tr [expr {[info exists keys(-tr)] ? [scathe::units::value set_pulse -tr $keys(-tr) pulse_rise] : $scathe::pulse::tr}]
    set tf [expr {[info exists keys(-tf)] ? [scathe::units::value set_pulse -tf $keys(-tf) pulse_fall] : $scathe::pulse::tf}]
    if {$tr <= 0 || $tf <= $tr} { scathe_error 1407 "set_pulse: need 0 < tr < tf (got tr=$tr s, tf=$tf s)." }
    set scathe::pulse::tr $tr
    set scathe::pulse::tf $tf
    scathe::log::msg [format "set_pulse: tr = %g ps, tf = %g ps" [expr {$tr*1e12}] [expr {$tf*1e12}]]
    return [list $tr $tf]
}

define_cmd_args set_jobs {count} "Number of ngspice processes run at once, a whole number from 1 to 1024 (default: \$SCATHE_JOBS, which must be such a number when set, else the cores this process may use, as nproc counts them under taskset)."
proc set_jobs {args} {
    check_argc set_jobs $args 1 1
    scathe::run::set_jobs [lindex $args 0]
}

define_cmd_args measure_delay {cell -from pin -to pin -slew 20ps -load 1.44fF} \
    "Measure one combinational arc at one slew/load point through the whole stack; returns cell_rise cell_fall rise_transition fall_transition in ps."
proc measure_delay {args} {
    parse_key_args measure_delay args keys {-from -to -slew -load} flags {}
    check_argc measure_delay $args 1 1
    set cell [lindex $args 0]
    foreach k {-from -to -slew -load} {
        if {![info exists keys($k)]} { scathe_error 1408 "measure_delay: $k is required." }
    }
    set slew [scathe::units::value measure_delay -slew $keys(-slew) slew]
    set load [scathe::units::value measure_delay -load $keys(-load) load]
    set arc ""
    foreach a [scathe::cells::arcs $cell] {
        if {[dict get $a from] eq $keys(-from) && [dict get $a to] eq $keys(-to)} { set arc $a }
    }
    if {$arc eq ""} { scathe_error 1409 "measure_delay: $cell has no arc $keys(-from) -> $keys(-to) (define_arc it first)." }
    set side [dict get $arc side]
    set v [lindex [scathe::comb::measure $cell $keys(-from) $keys(-to) [dict get $arc timing_sense] $side [list [list $slew $load]]] 0]
    set out {}
    dict for {k x} $v { dict set out $k [format %.4f [expr {$x * 1e12}]] }
    return $out
}

define_cmd_args report_vth {} "Constant-current threshold (|Id| = 100 nA, |Vds| = 50 mV) of the flavour's pmos and nmos under the current age, in mV."
proc report_vth {args} {
    check_argc report_vth $args 0 0
    set v [scathe::device::vth]
    return [dict create vth_p_mV [format %.3f [expr {[dict get $v vth_p]*1e3}]] vth_n_mV [format %.3f [expr {[dict get $v vth_n]*1e3}]]]
}

define_cmd_args load_cells {[cell|glob|file ...]} \
    "Load cell definitions from cells/*.tcl: every file with no argument; otherwise the files that define the named cells (define_cell or define_qcrit; a glob such as DFF* matches cell names), or a file by its name without .tcl (comb, seq, seq_qcrit). A file defines all its cells, so loading one cell of cells/seq.tcl loads the seven sequential cells. A name that matches nothing is an error listing what can be loaded. Returns every cell defined so far (define_cell)."
proc load_cells {args} {
    set cat [scathe::cells::catalogue]
    set files {}
    foreach pat [expr {[llength $args] ? $args : "*"}] {
        set n 0
        dict for {f names} $cat {
            set base [file rootname [file tail $f]]
            if {[string match $pat $base] || [llength [lsearch -all -glob $names $pat]]} {
                if {$f ni $files} { lappend files $f }
                incr n
            }
        }
        if {!$n} {
            set cells [lsort -unique [concat {*}[dict values $cat]]]
            set groups [lmap f [dict keys $cat] {file rootname [file tail $f]}]
            scathe_error 1410 "load_cells: no cell or cell file under cells/ matches '$pat'. Cells: [join $cells {, }]; files: [join $groups {, }]."
        }
    }
    foreach f [lsort $files] { uplevel #0 [list source $f] }
    return [scathe::cells::names]
}
