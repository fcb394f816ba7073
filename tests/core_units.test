# Reference: issue 14 item 2 (a unit on every quantity option, case-insensitive where unambiguous,
# a plausible range per option checked before any deck) and the kinds table of units.tcl, whose
# ranges for slews, loads, wire loads, shifts and supply are the issue's own (units-table-1).
# Every option is checked at its command's parsing layer: the first procedure a command calls
# after reading its options is replaced by a stub that records its arguments and stops, so a value
# that passes reaches the stub and no ngspice deck is ever run here (units-deck-1 counts them).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache units
load_cells comb
load_cells seq
load_cells seq_qcrit

set ::V [file join $::T(root) tests cases path_inv3.v]
# Every ngspice run of this process is counted (units-deck-1 asserts there was none).
set ::COUNT [count_ngspice]

# Run a script through bin/scathe under a time limit (a bare -slew 20 once ran for hours); returns
# {exit_code output}.
proc run_script {text {env {}}} {
    set f [file join [scathe::env::cache_dir] script.tcl]
    set h [open $f w]; puts $h $text; close $h
    set rc [catch {exec env {*}$env timeout 60 [file join $::T(root) bin scathe] $f 2>@1} out]
    return [list $rc [string trim $out]]
}
proc clean_message {out id} {
    expr {[string match "*Error $id:*" $out] && ![string match "*while executing*" $out]
          && ![string match "*internal error*" $out]}
}

# The first procedure each command calls once its options are read.
set ::STUBS {
    scathe::comb::measure scathe::chartiming::run scathe::fittab::train scathe::pathnl::load_spec
    scathe::qcrit::references scathe::fitq::with_search scathe::qcrit::with_qs scathe::fitq::fitted_result
    scathe::ageing_report::shipped
}
proc stub_hit {name args} { return -code error -errorcode STUB [list $name $args] }

# observe SCRIPT -> {reached ARGS} (a stub was reached with ARGS), {ok RESULT}, {ID MESSAGE} for a
# Scathe error, or {tcl MESSAGE}.
proc observe {script} {
    foreach p $::STUBS {
        rename ::$p ::${p}__real
        proc ::$p {args} "[list stub_hit $p] {*}\$args"
    }
    try {
        set rc [catch {uplevel #0 $script} msg opts]
    } finally {
        foreach p $::STUBS { rename ::$p {}; rename ::${p}__real ::$p }
    }
    if {!$rc} { return [list ok $msg] }
    if {[lindex [dict get $opts -errorcode] 0] eq "STUB"} { return [list reached $msg] }
    set id [scathe_error_id $opts]
    return [list [expr {$id ne "" ? $id : "tcl"}] $msg]
}
proc accepted {o} { expr {[lindex $o 0] in {ok reached}} }

# Every quantity option: command, option as messages name it, kind, invocation (@ = the value).
set ::OPTIONS {
    measure_delay -slew        slew        {measure_delay INVx1 -from A -to Y -slew @ -load 1.44fF}
    measure_delay -load        load        {measure_delay INVx1 -from A -to Y -slew 20ps -load @}
    char_timing   -slews       slew        {char_timing INVx1 -slews {40ps @}}
    char_timing   -loads       load        {char_timing INVx1 -loads {@ 2.88fF}}
    fit_tables    -slews       slew        {fit_tables -cells DFFHQNx1 -slews {@}}
    fit_tables    -loads       load        {fit_tables -cells DFFHQNx1 -loads {@}}
    calc_path     -period      period      {calc_path $::V -period @}
    calc_path     -clock_slew  slew        {calc_path $::V -period 500ps -clock_slew @}
    calc_path     {-wire n1}   wire_load   {calc_path $::V -period 500ps -wire {n0 1fF n1 @}}
    calc_path     -charge      charge      {calc_path $::V -period 500ps -strike n1 -charge @}
    calc_path     -strike_time strike_time {calc_path $::V -period 500ps -strike n1 -charge 16fC -strike_time @}
    calc_path     -charges     charge      {calc_path $::V -period 500ps -strike n1 -charge 16fC -charges {4fC @}}
    calc_path     -loads       load        {calc_path $::V -period 500ps -strike n1 -charge 16fC -loads {@}}
    sim_path      -period      period      {sim_path $::V -period @}
    sim_path      -clock_slew  slew        {sim_path $::V -period 500ps -clock_slew @}
    sim_path      {-wire n2}   wire_load   {sim_path $::V -period 500ps -wire {n2 @}}
    sim_path      -charge      charge      {sim_path $::V -period 500ps -strike n1 -charge @}
    sim_path      -strike_time strike_time {sim_path $::V -period 500ps -strike n1 -charge 16fC -strike_time @}
    char_qcrit    -ages        shift       {char_qcrit -cells DFFHQNx1 -ages {@}}
    char_qcrit    -resolution  resolution  {char_qcrit -cells DFFHQNx1 -resolution @}
    char_qcrit    -max         ceiling     {char_qcrit -cells DFFHQNx1 -max @ -resolution 0.001fC}
    char_qcrit    -qs          qs          {char_qcrit -cells DFFHQNx1 -qs @}
    fit_qcrit     -resolution  resolution  {fit_qcrit -cells DFFHQNx1 -resolution @}
    fit_qcrit     -max         ceiling     {fit_qcrit -cells DFFHQNx1 -max @ -resolution 0.001fC}
    write_qcrit   -qs          qs          {write_qcrit {meta {} rows {}} -qs @}
    write_qcrit   -qs          qs          {write_qcrit -fitted -qs @}
    report_ageing -slew        slew        {report_ageing DFFHQNx1 -slew @}
    report_ageing -load        load        {report_ageing DFFHQNx1 -load @}
    report_ageing -ages        aged_shift  {report_ageing DFFHQNx1 -ages {22mV @}}
    set_age       -dvt         shift       {set_age -dvt @}
    set_age       -dnit        density     {set_age -dnit @}
    set_pulse     -tr          pulse_rise  {set_pulse -tr @ -tf 10ns}
    set_pulse     -tf          pulse_fall  {set_pulse -tr 0.1ps -tf @}
    set_corner    -voltage     supply      {set_corner -voltage @}
    set_corner    -temp        temperature {set_corner -temp @}
}

# Values of a kind, written as a user would: the example, the bare number of the example, the
# example in a wrong unit, the example with every letter's case swapped but m, and each end of
# the range just inside and just past.
set ::WRONG {V ps s mV F fC C fF degC V /cm2 /m2}
set ::BASE {V volts s seconds F farads C coulombs degC {degrees Celsius} /cm2 {per cm^2}}
proc written {kind} {
    set k [scathe::units::kind $kind]
    set ex [dict get $k example]
    regexp {^([-+0-9.]+(?:e[0-9]+)?)(.*)$} $ex -> bare suf
    set swapped $bare
    foreach c [split $suf ""] {
        append swapped [expr {$c eq "m" ? $c : ([string is upper $c] ? [string tolower $c] : [string toupper $c])}]
    }
    lassign [dict get {ps {1e-12 ps} fF {1e-15 fF} mV {1e-3 mV} V {1 V} fC {1e-15 fC} C {1 C} /cm2 {1 /cm2}} [dict get $k show]] scale u
    set lo [dict get $k min_si]; set hi [dict get $k max_si]
    set txt {{scale u x} { return "[format %.6g [expr {$x / $scale}]]$u" }}
    if {"min" in [dict get $k open]} {
        set lo_in "0.001$u"; set lo_past [apply $txt $scale $u $lo]
    } else {
        set lo_in [dict get $k min]
        set lo_past [expr {$lo == 0 ? "-0.001$u" : [apply $txt $scale $u [expr {$lo - 0.001 * abs($lo)}]]}]
    }
    set hi_in [dict get $k max]
    set hi_past [apply $txt $scale $u [expr {$hi * 1.001}]]
    return [dict create example $ex bare $bare wrong $bare[dict get $::WRONG [dict get $k unit]] swapped $swapped \
        lo_in $lo_in lo_past $lo_past hi_in $hi_in hi_past $hi_past base [dict get $::BASE [dict get $k unit]]]
}

# One option end to end at its parsing layer: what each written value gives.
proc check_option {cmd label kind template} {
    set w [written $kind]
    set run {{template v} { observe [string map [list @ $v] $template] }}
    set out {}
    lassign [apply $run $template [dict get $w bare]] id msg
    lappend out bare $id [expr {[string match "*$cmd: $label [dict get $w bare] has no unit*" $msg]
        && [string match "*not taken as [dict get $w base]*" $msg] && [string match "*such as [dict get $w example].*" $msg]}]
    lappend out wrong [lindex [apply $run $template [dict get $w wrong]] 0]
    set a [apply $run $template [dict get $w example]]
    set b [apply $run $template [dict get $w swapped]]
    lappend out case [accepted $a] [expr {$a eq $b}]
    foreach end {lo_past lo_in hi_in hi_past} {
        lassign [apply $run $template [dict get $w $end]] id msg
        if {[string match *past $end]} {
            lappend out $end $id [expr {[string match "*$cmd: $label [dict get $w $end] (read as *) is outside the plausible range [scathe::units::range_text $kind];*such as [dict get $w example].*" $msg]}]
        } else {
            lappend out $end [accepted [list $id $msg]]
        }
    }
    return $out
}

set n 0
foreach {cmd label kind template} $::OPTIONS {
    test units-option-[incr n] "$cmd $label ($kind): bare number, wrong unit, case variant, each end of the range" -setup {
        reset_scathe
        set_pulse -tr 1ps -tf 50ps
    } -body {
        check_option $cmd $label $kind $template
    } -cleanup {
        reset_scathe
        set_pulse -tr 1ps -tf 50ps
    } -result {bare 112 1 wrong 111 case 1 1 lo_past 113 1 lo_in 1 hi_in 1 hi_past 113 1}
}

# Reference: issue 14 item 2 states these ranges; the table must hold them as stated.
test units-table-1 {the issue's ranges: slews 0.1ps..10ns, loads 0.01fF..10pF, wire loads 0..10pF, shifts 0..200mV, supply (0, 1.2V]} -body {
    lmap k {slew load wire_load shift supply} { scathe::units::range_text $k }
} -result {0.1ps..10ns 0.01fF..10pF 0..10pF 0..200mV {0..1.2V, 0 excluded}}

test units-table-2 {every kind parses its own ends and example, has a reason, and help units lists it} -body {
    set help [scathe::units::help_text]
    set bad {}
    dict for {name k} $scathe::units::kinds {
        set e [scathe::units::kind $name]
        scathe::units::value test -x [dict get $k example] $name
        if {[dict get $e min_si] >= [dict get $e max_si] || [string length [dict get $k why]] < 20 || ![string match "*$name *[scathe::units::range_text $name]*" $help]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# Reference: the rule of units.tcl: prefixes and unit letters without case, m milli only.
test units-case-1 {case variants read equal; upper-case M is refused with the milli hint; µ is micro; a lone f is farad} -body {
    set v {scathe::units::value t -x}
    list [expr {[{*}$v 41mv shift] == [{*}$v 41mV shift]}] \
         [expr {[{*}$v 20PS slew] == [{*}$v 20ps slew] && [{*}$v 20Ps slew] == 20e-12}] \
         [expr {[{*}$v 1.44ff load] == [{*}$v 1.44fF load] && [{*}$v 1.44FF load] == [{*}$v 1.44fF load]}] \
         [expr {[{*}$v 0.7v supply] == 0.7 && [{*}$v 25c temperature] == 25.0 && [{*}$v 16FC charge] == [{*}$v 16fC charge]}] \
         [expr {[{*}$v 1e12/CM2 density] == 1e12 && [{*}$v 1e12cm^-2 density] == 1e12 && [{*}$v 1e12cm-2 density] == 1e12 && [{*}$v 1e12/cm^2 density] == 1e12}] \
         [lindex [scathe_catch {{*}$v 41MV shift}] 0] [string match "*write m for milli (41mV)*" [lindex [scathe_catch {{*}$v 41MV shift}] 1]] \
         [lindex [scathe_catch {{*}$v 20Ms period}] 0] \
         [expr {[{*}$v 0.001µs period] == [{*}$v 1ns period]}] \
         [lindex [scathe_catch {{*}$v 1.44f load}] 0] [string match "*lone f is the unit farad*" [lindex [scathe_catch {{*}$v 1.44f load}] 1]] \
         [lindex [scathe_catch {{*}$v 25mC temperature}] 0] [lindex [scathe_catch {{*}$v 20p slew}] 0] [lindex [scathe_catch {{*}$v 41xV shift}] 0] \
         [lindex [scathe_catch {{*}$v abc shift}] 0]
} -result {1 1 1 1 1 114 1 114 1 113 1 111 111 110 110}

test units-zero-1 {0 may be bare where the range holds 0 (ages, -dvt, a wire), and is out of range elsewhere (slew, supply, an aged report)} -setup reset_scathe -body {
    list [lindex [observe {char_qcrit -cells DFFHQNx1 -ages {0 22mV}}] 0] \
         [lindex [observe {set_age -dvt 0}] 0] [scathe::age::get dvt] \
         [lindex [observe {calc_path $::V -period 500ps -wire {n1 0}}] 0] \
         [lindex [observe {measure_delay INVx1 -from A -to Y -slew 0 -load 1.44fF}] 0] \
         [lindex [observe {set_corner -voltage 0}] 0] \
         [lindex [observe {report_ageing DFFHQNx1 -ages {0 41mV}}] 0]
} -cleanup reset_scathe -result {reached ok 0.0 reached 113 113 113}

test units-list-1 {a list option checks every element and refuses an empty grid; ages may be empty (fresh only)} -body {
    list [lindex [observe {char_timing INVx1 -slews {10ps 40 80ps}}] 0] \
         [string match "*-slews 40 has no unit*" [lindex [observe {char_timing INVx1 -slews {10ps 40 80ps}}] 1]] \
         [lindex [observe {char_timing INVx1 -loads {}}] 0] \
         [lindex [observe {calc_path $::V -period 500ps -strike n1 -charge 16fC -charges {}}] 0] \
         [lindex [observe {char_qcrit -cells DFFHQNx1 -ages {}}] 0]
} -result {112 1 115 115 reached}

# Reference: issue 14 item 2: char_timing -slews rejected 10ps and wanted bare picoseconds.
test units-issue-slews-1 {char_timing INVx1 -slews {10ps} is accepted: the grid handed on is 10 ps (and 1.44fF is 1.44 fF), the loads the header's} -setup reset_scathe -body {
    lassign [observe {char_timing INVx1 -slews {10ps}}] s a
    lassign [observe {char_timing INVx1 -slews {10PS 40ps} -loads {2.88fF 1.44ff}}] s2 a2
    set g [scathe::chartiming::grids]
    list $s [lindex $a 1 1] [expr {[lindex $a 1 2] eq [dict get $g loads]}] $s2 [lindex $a2 1 1] [lindex $a2 1 2]
} -result {reached 10 1 reached {10 40} {1.44 2.88}}

# Reference: issue 14 item 2: set_age -dvt 41 did not say 41 was read as volts; 41mv was refused.
test units-issue-dvt-1 {set_age -dvt 41mv works and equals 41mV} -setup reset_scathe -body {
    set_age -dvt 41mv
    set a [scathe::age::get dvt]
    set_age -dvt 41mV
    list $a [expr {$a == [scathe::age::get dvt]}]
} -cleanup reset_scathe -result {0.041 1}

test units-issue-dvt-2 {set_age -dvt 41 (bin/scathe): says 41 has no unit, is not taken as volts, and shows 41mV} -body {
    lassign [run_script {set_age -dvt 41}] rc out
    list $rc [clean_message $out 112] [string match "*-dvt 41 has no unit*not taken as volts*such as 41mV*" $out]
} -result {1 1 1}

test units-issue-pulse-1 {set_pulse -tr 1 -tf 50 (bin/scathe) fails: -tr has no unit, write 1ps} -body {
    lassign [run_script {set_pulse -tr 1 -tf 50}] rc out
    list $rc [clean_message $out 112] [string match "*-tr 1 has no unit*such as 1ps*" $out]
} -result {1 1 1}

# Reference: issue 14 item 2: measure_delay -slew 20 -load 1.44 wrote .tran 1p 72130 and ran until
# killed. Through bin/scathe with the counting ngspice (60 s limit so the old behaviour fails, not hangs).
test units-issue-measure-1 {measure_delay INVx1 -from A -to Y -slew 20 -load 1.44 fails at once naming -slew and 20ps; no ngspice run} -body {
    set f [file join [scathe::env::cache_dir] count-measure]
    file delete -force $f
    set t0 [clock milliseconds]
    lassign [run_script {load_cells comb; measure_delay INVx1 -from A -to Y -slew 20 -load 1.44} \
        [list SCATHE_NGSPICE=[file join $::T(root) tests cases count_ngspice.sh] SCATHE_NGSPICE_COUNT=$f]] rc out
    list $rc [clean_message $out 112] [string match "*measure_delay: -slew 20 has no unit*such as 20ps*" $out] \
        [ngspice_runs $f] [expr {[clock milliseconds] - $t0 < 30000}]
} -result {1 1 1 0 1}

test units-deck-1 {values with a unit but out of range (a 20 s slew, a 1.44 F load written 1.44f, a 150 V supply) fail through bin/scathe before any deck: no ngspice run there, nor in this file's in-process tests} -body {
    set f [file join [scathe::env::cache_dir] count-range]
    file delete -force $f
    set out {}
    foreach s {
        {measure_delay INVx1 -from A -to Y -slew 20s -load 1.44fF}
        {measure_delay INVx1 -from A -to Y -slew 20ps -load 1.44f}
        {set_corner -voltage 150V}
    } {
        lassign [run_script "load_cells comb; $s" \
            [list SCATHE_NGSPICE=[file join $::T(root) tests cases count_ngspice.sh] SCATHE_NGSPICE_COUNT=$f]] rc o
        lappend out $rc [clean_message $o 113]
    }
    lappend out [ngspice_runs $f] [ngspice_runs $::COUNT]
} -result {1 1 1 1 1 1 0 0}

# Reference: issue 14 item 2 (units in help texts and synopses) and units.tcl's table.
test units-help-1 {synopses show quantities with units; help units prints the rule and every kind} -body {
    set out [exec [file join $::T(root) bin scathe] << "help\nhelp units\n" 2>@1]
    set bare {}
    foreach pat {{{ps ..}} {{fF ..}} {{fC ..}} {-dnit cm-2} {-voltage V} {-temp C]} {-period time} {-slew time} {-load cap} {-tr time} {-qs charge} {-charge Q}} {
        if {[string first $pat $out] >= 0} { lappend bare $pat }
    }
    set missing [lmap k [dict keys $scathe::units::kinds] { if {[string match "*\n  $k *" $out]} continue; set k }]
    list $bare [string match "*Every quantity takes its unit*" $out] $missing
} -result {{} 1 {}}

# Reference: the shipped Liberty header's units (time_unit "1ps", capacitive_load_unit (1,ff)), read
# with the same parser; a regression guard for item 4 of the task, not a change of behaviour.
test units-liberty-1 {the shipped header's time and capacitance units still read as 1 ps and 1 fF} -body {
    set h [scathe::corner::header]
    list [scathe::liberty::time_scale $h] [scathe::liberty::cap_scale $h]
} -result {1e-12 1e-15}

cleanupTests
