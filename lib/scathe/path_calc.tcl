# Delay calculation over Scathe's own table files (docs/ARCHITECTURE.md "Table files"; ps, fF):
#  - table lookup as OpenSTA does it (liberty/TableModel.cc, Table::findValueOrder2 and
#    findValueIndex): the lower index of the enclosing segment, clamped to [0, n-2], then
#    bilinear weights; outside the grid the edge segment is extended (linear extrapolation);
#  - the arc's output slew is the transition table at the same point and becomes the next
#    stage's input slew;
#  - a net's load is the sum of the measured rise_capacitance (output rising) or
#    fall_capacitance (output falling) of every pin on it, plus an optional wire load per net
#    (OpenSTA: pin capacitance of the driving transition plus set_load on the net).
# Arrival/required/slack follow OpenSTA's setup and hold checks with an ideal clock that rises
# at 0 and falls at period/2 (or a propagated clock through the cells in front of a clock pin).

namespace eval scathe::pathcalc {
    # Table roots searched in order for <root>/<flavour>_<corner>_<age>_<stress>/<CELL>.tcl.
    variable roots {}
    variable loaded
    array set loaded {}
    # Planted fault for the tests only: {cell CELL timing_type GLOB} swaps the rise and fall
    # tables of that cell's arcs of that type (cell_rise<->cell_fall, rise_transition<->
    # fall_transition, rise_constraint<->fall_constraint). Empty in normal use.
    variable mutate {}
    # Lookups of the current calc outside their table's index range (lookup).
    variable extrapolated {}
}

proc scathe::pathcalc::default_roots {} {
    return [list [file join $scathe::home build tables] [file join $scathe::home build path tables]]
}

# The set calc_path reads: char_timing's name for the current corner, age and conditions.
proc scathe::pathcalc::set_name {} {
    return [scathe::chartiming::set_tag]
}

# Table dict of a cell for the current set (first root that holds it). Adds key 'source'.
# A table whose own flavour, corner, age, stress, devices or conditions (view, supply,
# temperature, card) differ from the current ones is refused with the differences named, so
# one path never mixes tables of different conditions.
proc scathe::pathcalc::table {cell {roots ""}} {
    variable loaded
    if {$roots eq ""} { set roots [expr {[llength $scathe::pathcalc::roots] ? $scathe::pathcalc::roots : [default_roots]}] }
    set s [set_name]
    foreach r $roots {
        set p [file normalize [file join $r $s $cell.tcl]]
        if {![file exists $p]} continue
        set mt [file mtime $p]
        set want [list [scathe::corner::describe] [scathe::age::describe]]
        if {![info exists loaded($p)] || [lindex $loaded($p) 0] != $mt || [lindex $loaded($p) 1] ne $want} {
            set t [scathe::libwriter::read_table $p]
            dict set t source $p
            check_conditions $t
            set loaded($p) [list $mt $want $t]
        }
        return [lindex $loaded($p) 2]
    }
    scathe_error 2201 "no table file for $cell in set $s under: [join $roots {, }] (run char_timing $cell under these conditions, or make path-tables)."
}

# Refuse a table made under other conditions than the current ones (error 2211, naming each).
proc scathe::pathcalc::check_conditions {t} {
    set keys {flavour corner age stress devices}
    set want [dict merge [dict create flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] \
        age [scathe::age::tag] stress [scathe::age::get stress] devices [scathe::age::get devices]] [scathe::corner::conditions]]
    # A table without `devices` is of the p-devices (char_timing writes the key for n only).
    set have [dict merge {devices p} [dict filter $t key {*}$keys] [scathe::libwriter::conditions $t]]
    set diff [scathe::corner::condition_diff $have $want]
    if {$diff ne ""} {
        scathe_error 2211 "calc_path: the table of [dict get $t cell] ([dict get $t source]) was made under other conditions: $diff; calc_path runs at [scathe::corner::describe], [scathe::age::describe] and does not mix tables of different conditions. Run char_timing [dict get $t cell] under these conditions."
    }
}

# Variables of a table's template, from the shipped headers (SEQ first, then the cell groups).
proc scathe::pathcalc::template_vars {name} {
    variable tvars
    if {[info exists tvars($name)]} { return $tvars($name) }
    foreach g {SEQ INVBUF SIMPLE} {
        if {[catch {scathe::corner::header $g} h]} continue
        if {[dict exists $h templates $name]} {
            set d [dict get $h templates $name]
            set v {}
            foreach k {variable_1 variable_2} { if {[dict exists $d $k]} { lappend v [dict get $d $k] } }
            set tvars($name) $v
            return $v
        }
    }
    scathe_error 2202 "table template $name is in none of the shipped headers."
}

# OpenSTA findValueIndex: lower index of the enclosing segment, clamped to [0, n-2].
proc scathe::pathcalc::axis_index {axis x} {
    set n [llength $axis]
    if {$n <= 1 || $x <= [lindex $axis 0]} { return 0 }
    if {$x >= [lindex $axis end]} { return [expr {$n - 2}] }
    set lo -1
    set hi $n
    while {$hi - $lo > 1} {
        set mid [expr {($hi + $lo) >> 1}]
        if {$x >= [lindex $axis $mid]} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# lookup TABLE X1 X2: value at (index_1 = X1, index_2 = X2) as OpenSTA's Table::findValueOrder2.
proc scathe::pathcalc::lookup2 {tb x1 x2} {
    set a1 [dict get $tb index_1]
    set vals [dict get $tb values]
    if {![dict exists $tb index_2]} {
        # One-dimensional table: a single row or a flat list.
        if {[llength $vals] == 1 && [llength [lindex $vals 0]] > 1} { set vals [lindex $vals 0] }
        return [lookup1 $a1 [lmap v $vals {lindex $v 0}] $x1]
    }
    set a2 [dict get $tb index_2]
    set n1 [llength $a1]
    set n2 [llength $a2]
    if {$n1 == 1 && $n2 == 1} { return [lindex $vals 0 0] }
    if {$n1 == 1} { return [lookup1 $a2 [lindex $vals 0] $x2] }
    if {$n2 == 1} { return [lookup1 $a1 [lmap r $vals {lindex $r 0}] $x1] }
    set i [axis_index $a1 $x1]
    set j [axis_index $a2 $x2]
    set x1l [lindex $a1 $i]; set x1u [lindex $a1 [expr {$i + 1}]]
    set x2l [lindex $a2 $j]; set x2u [lindex $a2 [expr {$j + 1}]]
    set dx1 [expr {($x1 - $x1l) / double($x1u - $x1l)}]
    set dx2 [expr {($x2 - $x2l) / double($x2u - $x2l)}]
    set y00 [lindex $vals $i $j]
    set y10 [lindex $vals [expr {$i + 1}] $j]
    set y11 [lindex $vals [expr {$i + 1}] [expr {$j + 1}]]
    set y01 [lindex $vals $i [expr {$j + 1}]]
    return [expr {(1 - $dx1) * (1 - $dx2) * $y00 + $dx1 * (1 - $dx2) * $y10
                  + $dx1 * $dx2 * $y11 + (1 - $dx1) * $dx2 * $y01}]
}

proc scathe::pathcalc::lookup1 {axis vals x} {
    if {[llength $axis] == 1} { return [lindex $vals 0] }
    set i [axis_index $axis $x]
    set xl [lindex $axis $i]; set xu [lindex $axis [expr {$i + 1}]]
    set d [expr {($x - $xl) / double($xu - $xl)}]
    return [expr {(1 - $d) * [lindex $vals $i] + $d * [lindex $vals [expr {$i + 1}]]}]
}

# Value of a table at named axis values: vars is a dict variable -> value
# (input_net_transition, total_output_net_capacitance, constrained_pin_transition, related_pin_transition).
# A value outside a table's index range is extrapolated (the edge segment extended, as OpenSTA
# does); each such lookup is recorded in `extrapolated` ({where variable value lowest highest},
# once each) for the result and its report.
proc scathe::pathcalc::lookup {tb vars where} {
    variable extrapolated
    set tv [template_vars [dict get $tb template]]
    set xs {}
    foreach v $tv idx {index_1 index_2} {
        if {![dict exists $vars $v]} { scathe_error 2203 "$where: table variable $v has no value." }
        set x [dict get $vars $v]
        lappend xs $x
        if {[dict exists $tb $idx]} {
            set ax [dict get $tb $idx]
            set lo [tcl::mathfunc::min {*}$ax]
            set hi [tcl::mathfunc::max {*}$ax]
            if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
                set e [list $where $v [format %.6g $x] [format %.6g $lo] [format %.6g $hi]]
                if {$e ni $extrapolated} { lappend extrapolated $e }
            }
        }
    }
    lassign $xs x1 x2
    if {$x2 eq ""} { set x2 0 }
    return [lookup2 $tb $x1 $x2]
}

# Timing entry of a cell: pin, related pin, timing_type (glob).
proc scathe::pathcalc::timing_entry {cell pin related tt} {
    set t [table $cell]
    foreach e [dict get $t timing] {
        if {[dict get $e pin] eq $pin && [dict get $e related_pin] eq $related && [string match $tt [dict get $e timing_type]]} {
            return $e
        }
    }
    scathe_error 2204 "$cell ([dict get $t source]): no $tt arc from $related to $pin."
}

proc scathe::pathcalc::table_of {entry name cell} {
    variable mutate
    if {[dict size $mutate] && [dict get $mutate cell] eq $cell
        && [string match [dict get $mutate timing_type] [dict get $entry timing_type]]} {
        set name [string map {rise @ fall rise} $name]
        set name [string map {@ fall} $name]
    }
    if {![dict exists $entry tables $name]} {
        scathe_error 2205 "$cell [dict get $entry related_pin]->[dict get $entry pin] [dict get $entry timing_type]: no $name table."
    }
    return [dict get $entry tables $name]
}

# Pin capacitance (fF) for a transition dir rise|fall of the net. A hold (min) analysis takes the
# low end of the measured <dir>_capacitance_range when the table has one, as OpenSTA does with
# the Liberty's rise/fall_capacitance_range; setup (max) the <dir>_capacitance.
proc scathe::pathcalc::pin_cap {cell pin dir} {
    variable capsel
    set t [table $cell]
    if {![dict exists $t pins $pin]} { scathe_error 2206 "$cell: no pin $pin in [dict get $t source]." }
    set a [dict get $t pins $pin]
    if {[info exists capsel] && $capsel eq "min" && [dict exists $a ${dir}_capacitance_range]} {
        return [lindex [dict get $a ${dir}_capacitance_range] 0]
    }
    foreach k [list ${dir}_capacitance capacitance] {
        if {[dict exists $a $k]} { return [dict get $a $k] }
    }
    scathe_error 2207 "$cell pin $pin: no measured capacitance in [dict get $t source]."
}

# Load of a net (fF) for output transition dir: pin caps of its loads + wire load.
proc scathe::pathcalc::net_load {nl net dir wires} {
    set c 0.0
    set pins {}
    foreach f [scathe::pathnl::fanout $nl $net] {
        lassign $f inst pin
        if {$inst eq "port"} continue
        set c [expr {$c + [pin_cap [scathe::pathnl::cell $nl $inst] $pin $dir]}]
    }
    if {[dict exists $wires $net]} { set c [expr {$c + [dict get $wires $net]}] }
    return $c
}

proc scathe::pathcalc::flip {dir} { return [expr {$dir eq "rise" ? "fall" : "rise"}] }

# Output transitions for an input transition through an arc's sense.
proc scathe::pathcalc::out_dirs {sense dir} {
    switch -- $sense {
        positive_unate { return [list $dir] }
        negative_unate { return [list [flip $dir]] }
        default { return {rise fall} }
    }
}

# One delay stage: arc entry, input slew, output dir, load -> {delay slew}.
proc scathe::pathcalc::arc_values {cell entry odir slew load} {
    set vars [dict create input_net_transition $slew total_output_net_capacitance $load]
    set where "$cell [dict get $entry related_pin]->[dict get $entry pin]"
    set d [lookup [table_of $entry cell_$odir $cell] $vars $where]
    set s [lookup [table_of $entry ${odir}_transition $cell] $vars $where]
    return [list $d $s]
}

# Stage record.
proc scathe::pathcalc::rec {inst cell from to idir odir slew load delay oslew arrival net} {
    return [dict create inst $inst cell $cell from $from to $to in_dir $idir out_dir $odir \
        in_slew $slew load $load delay $delay out_slew $oslew arrival $arrival net $net]
}

# Clock edge at a sequential pin through the clock stages: returns {arrival slew dir stages}.
# edge: rise|fall at the port at time t0 with slew s0.
proc scathe::pathcalc::clock_to_pin {nl clock t0 s0 dir wires} {
    set t $t0
    set s $s0
    set recs {}
    foreach st [dict get $clock stages] {
        set cell [dict get $st cell]
        set e [timing_entry $cell [dict get $st to] [dict get $st from] combinational]
        set odirs [out_dirs [dict get $e timing_sense] $dir]
        if {[llength $odirs] != 1} { scathe_error 2208 "clock through non-unate $cell is not supported." }
        set od [lindex $odirs 0]
        set net [scathe::pathnl::net $nl [dict get $st inst] [dict get $st to]]
        set load [net_load $nl $net $od $wires]
        lassign [arc_values $cell $e $od $s $load] d os
        set t [expr {$t + $d}]
        lappend recs [rec [dict get $st inst] $cell [dict get $st from] [dict get $st to] $dir $od $s $load $d $os $t $net]
        set s $os
        set dir $od
    }
    return [list $t $s $dir $recs]
}

# Active edge of a sequential cell's clock pin and its time within the clock waveform (rise at 0,
# fall at period/2).
proc scathe::pathcalc::active_edge {cell} {
    return [dict get [scathe::seqdeck::clocking $cell] active]
}

# calc NL TRACE OPTS -> result dict. OPTS (lib units ps, fF):
#   period, clock_slew, check setup|hold, wires {net fF ..}, ideal_clock 0|1
proc scathe::pathcalc::calc {nl tr opts} {
    variable extrapolated {}
    set period [dict get $opts period]
    set cs [dict get $opts clock_slew]
    set check [dict get $opts check]
    set wires [dict get $opts wires]
    variable capsel [expr {$check eq "hold" ? "min" : "max"}]
    set L [dict get $tr launch]
    set C [dict get $tr capture]
    set lact [active_edge [dict get $L cell]]
    set cact [active_edge [dict get $C cell]]
    set tl [expr {$lact eq "rise" ? 0.0 : $period / 2.0}]
    set tc [expr {$cact eq "rise" ? 0.0 : $period / 2.0}]
    if {$check eq "setup"} {
        while {$tc <= $tl} { set tc [expr {$tc + $period}] }
    } else {
        while {$tc > $tl} { set tc [expr {$tc - $period}] }
        while {$tc + $period <= $tl} { set tc [expr {$tc + $period}] }
    }
    # Clock at the launch and capture clock pins. The port edge that gives the active edge at the
    # pin: the stages in front are positive unate (ICG, buffers), checked in clock_to_pin.
    lassign [clock_to_pin $nl [dict get $L clock] $tl $cs $lact $wires] lclk lslew ldir lrecs
    lassign [clock_to_pin $nl [dict get $C clock] $tc $cs $cact $wires] cclk cslew cdir crecs
    if {$ldir ne $lact || $cdir ne $cact} { scathe_error 2209 "inverting clock stages are not supported." }
    set lcell [dict get $L cell]
    set le [timing_entry $lcell [dict get $L out_pin] [dict get $L clock_pin] [expr {$lact eq "rise" ? "rising_edge" : "falling_edge"}]]
    set onet [lindex [dict get $tr nets] 0]
    set paths {}
    foreach qdir {rise fall} {
        set load [net_load $nl $onet $qdir $wires]
        lassign [arc_values $lcell $le $qdir $lslew $load] d s
        set t [expr {$lclk + $d}]
        set recs [list [rec [dict get $L inst] $lcell [dict get $L clock_pin] [dict get $L out_pin] $lact $qdir $lslew $load $d $s $t $onet]]
        set dir $qdir
        set k 1
        foreach st [dict get $tr stages] {
            set cell [dict get $st cell]
            set e [timing_entry $cell [dict get $st to] [dict get $st from] combinational]
            set odirs [out_dirs [dict get $e timing_sense] $dir]
            if {[llength $odirs] != 1} { scathe_error 2210 "non-unate data stage $cell [dict get $st inst] is not supported." }
            set od [lindex $odirs 0]
            set net [lindex [dict get $tr nets] $k]
            set load [net_load $nl $net $od $wires]
            lassign [arc_values $cell $e $od $s $load] d os
            set t [expr {$t + $d}]
            lappend recs [rec [dict get $st inst] $cell [dict get $st from] [dict get $st to] $dir $od $s $load $d $os $t $net]
            set s $os
            set dir $od
            incr k
        }
        # Check at the capture data pin: constraint table of the data transition.
        set ccell [dict get $C cell]
        set ce [timing_entry $ccell [dict get $C data_pin] [dict get $C clock_pin] ${check}_[expr {$cact eq "rise" ? "rising" : "falling"}]]
        set vars [dict create constrained_pin_transition $s related_pin_transition $cslew]
        set cons [lookup [table_of $ce ${dir}_constraint $ccell] $vars "$ccell $check"]
        if {$check eq "setup"} {
            set req [expr {$cclk - $cons}]
            set slack [expr {$req - $t}]
        } else {
            set req [expr {$cclk + $cons}]
            set slack [expr {$t - $req}]
        }
        lappend paths [dict create launch_dir $qdir data_dir $dir data_slew $s arrival $t \
            stages $recs constraint $cons required $req slack $slack]
    }
    set worst 0
    if {[dict get [lindex $paths 1] slack] < [dict get [lindex $paths 0] slack]} { set worst 1 }
    return [dict create set [set_name] check $check period $period clock_slew $cs wires $wires \
        launch_edge $tl capture_edge $tc launch_clock $lrecs capture_clock $crecs \
        launch_clock_arrival $lclk capture_clock_arrival $cclk capture_clock_slew $cslew \
        paths $paths worst $worst tables [used_tables $nl] extrapolated $extrapolated \
        operating_point "[scathe::corner::describe]; [scathe::age::describe]"]
}

# Table files behind every cell of the netlist (for the Liberty given to OpenSTA).
proc scathe::pathcalc::used_tables {nl} {
    set out {}
    dict for {inst d} [dict get $nl instances] {
        set c [dict get $d cell]
        if {![dict exists $out $c]} { dict set out $c [dict get [table $c] source] }
    }
    return $out
}

# Text report of a calc result (ps, fF).
proc scathe::pathcalc::report {r} {
    set o [format "set %s  check %s  period %.2f ps  clock slew %.2f ps\n" [dict get $r set] [dict get $r check] [dict get $r period] [dict get $r clock_slew]]
    if {[dict exists $r operating_point]} { append o "  at [dict get $r operating_point]\n" }
    foreach {lbl k} {"launch clock" launch_clock "capture clock" capture_clock} {
        foreach s [dict get $r $k] {
            append o [format "  %-13s %-8s %-10s %3s->%-4s %4s/%-4s slew %7.2f load %6.2f delay %7.2f slew %7.2f at %8.2f\n" \
                $lbl [dict get $s inst] [dict get $s cell] [dict get $s from] [dict get $s to] [dict get $s in_dir] [dict get $s out_dir] \
                [dict get $s in_slew] [dict get $s load] [dict get $s delay] [dict get $s out_slew] [dict get $s arrival]]
        }
    }
    set i 0
    foreach p [dict get $r paths] {
        append o [format "  path %s (launch output %s)%s\n" $i [dict get $p launch_dir] [expr {$i == [dict get $r worst] ? " worst" : ""}]]
        append o [format "    %-8s %-12s %-9s %-9s %8s %8s %8s %8s %9s\n" inst cell arc edge in_slew load delay out_slew arrival]
        foreach s [dict get $p stages] {
            append o [format "    %-8s %-12s %-9s %-9s %8.2f %8.2f %8.2f %8.2f %9.2f\n" [dict get $s inst] [dict get $s cell] \
                "[dict get $s from]->[dict get $s to]" "[dict get $s in_dir]/[dict get $s out_dir]" \
                [dict get $s in_slew] [dict get $s load] [dict get $s delay] [dict get $s out_slew] [dict get $s arrival]]
        }
        append o [format "    arrival %.2f  %s %.2f (data %s, slew %.2f)  required %.2f  slack %.2f\n" \
            [dict get $p arrival] [dict get $r check] [dict get $p constraint] [dict get $p data_dir] [dict get $p data_slew] \
            [dict get $p required] [dict get $p slack]]
        incr i
    }
    if {[dict exists $r extrapolated] && [llength [dict get $r extrapolated]]} {
        append o "  extrapolated (outside the table's index range; the edge segment is extended):\n"
        foreach e [dict get $r extrapolated] {
            lassign $e where var x lo hi
            set u [expr {[string match *capacitance $var] ? "fF" : "ps"}]
            append o [format "    %s: %s %s %s outside %s..%s %s\n" $where $var $x $u $lo $hi $u]
        }
    }
    return $o
}
