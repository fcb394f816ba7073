# The independent check of every Liberty entry type Scathe writes, and the four planted mutations
# of each (issue 16; docs/CHECKS.md lists them). A row says where an entry type is checked: one
# timing group of one cell, named by its pin, related pin and place among that pin's groups with
# that related pin (which no mutation changes), or a pin's capacitances; the grid point; the
# other inputs' levels (one level set for a delay, every condition for a check); the tolerance.
# check_row reads what a written Liberty claims there (timing_type, timing_sense, every table of
# the group) and measures each claim with decks written by hand (indep_delay.tcl,
# indep_check.tcl): a delay or transition must lie within the tolerance of the independent
# value; a constraint or pulse width v must pass under every condition at v + tol and fail under
# some condition at v - tol; a capacitance must lie within the tolerance of the independent
# largest charge. mutate writes a copy of a Liberty text with one mutation at one row.
source [file join [file dirname [info script]] indep_common.tcl]
source [file join [file dirname [info script]] indep_delay.tcl]
source [file join [file dirname [info script]] indep_check.tcl]

namespace eval entries {
    variable delay_types {rising_edge falling_edge combinational preset clear}
    variable table_names {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    # The four mutations (issue 16): a factor of 2; rise and fall swapped; the timing sense (or,
    # where the arc has none, its related clock edge) swapped; the best condition (or the least
    # of a range) written where the worst (the largest) is meant.
    variable mutations {scale2 swap_rf sense best}
}

# --- reading a written Liberty ------------------------------------------------------------------

proc entries::cell_group {lib cell} {
    set t [scathe::liberty::parse [scathe::liberty::read_text $lib]]
    set l [lindex [dict get $t groups] 0]
    set full [scathe::netlist::cell_name $cell [scathe::corner::get flavour]]
    set c [lindex [scathe::liberty::find_groups $l cell $full] 0]
    if {$c eq ""} { error "entries: cell $full not in $lib" }
    return $c
}

proc entries::pin_group {c pin} {
    set p [lindex [scathe::liberty::find_groups $c pin $pin] 0]
    if {$p eq ""} { error "entries: pin $pin not in cell [dict get $c args]" }
    return $p
}

# The K-th timing group of PIN whose related_pin is RELATED (0 first).
proc entries::timing_group {c pin related k} {
    set gs {}
    foreach tg [scathe::liberty::find_groups [pin_group $c $pin] timing] {
        set a [dict get $tg attrs]
        if {[dict exists $a related_pin] && [dict get $a related_pin] eq $related} { lappend gs $tg }
    }
    if {$k >= [llength $gs]} { error "entries: [dict get $c args] $pin has no timing group $k related to $related" }
    return [lindex $gs $k]
}

proc entries::attr {g name {default ""}} {
    set a [dict get $g attrs]
    return [expr {[dict exists $a $name] ? [dict get $a $name] : $default}]
}

# The tables a timing group holds, in file order.
proc entries::tables_of {tg} {
    variable table_names
    set out {}
    foreach g [dict get $tg groups] { if {[dict get $g type] in $table_names} { lappend out [dict get $g type] } }
    return $out
}

# Value of TABLE at the grid point X1 (X2): a point of the table's own index, never interpolated.
proc entries::at {tg table x1 {x2 ""}} {
    set ref [scathe::accuracy::ref_values $tg $table]
    if {$ref eq ""} { error "entries: no $table in the group" }
    set i [lsearch -real -exact [dict get $ref index_1] $x1]
    if {$i < 0} { error "entries: $x1 is not on index_1 of $table ([dict get $ref index_1])" }
    set v [dict get $ref values]
    if {![dict exists $ref index_2]} { return [lindex $v 0 $i] }
    set j [lsearch -real -exact [dict get $ref index_2] $x2]
    if {$j < 0} { error "entries: $x2 is not on index_2 of $table ([dict get $ref index_2])" }
    return [lindex $v $i $j]
}

# --- the check of one row -----------------------------------------------------------------------

proc entries::tol {row v} { return [expr {max([dict get $row tol_ps], [dict get $row tol_rel] * abs($v))}] }

# check_row LIB ROW -> list of claims {what written independent ok}: one per table of the row's
# group (or per capacitance attribute of its pin). Times in ps, capacitances in fF.
proc entries::check_row {lib row} {
    set c [cell_group $lib [dict get $row cell]]
    if {[dict get $row kind] eq "pin"} { return [check_pin $c $row] }
    set tg [timing_group $c [dict get $row pin] [dict get $row related] [dict get $row k]]
    set tt [attr $tg timing_type combinational]
    variable delay_types
    if {$tt in $delay_types} { return [check_delay $tg $tt $row] }
    if {$tt eq "min_pulse_width"} { return [check_mpw $tg $row] }
    if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt]} { return [check_constraint $tg $tt $row] }
    return [list [list "timing_type $tt" $tt "not a type Scathe writes" 0]]
}

# A delay or transition claim: the largest independent value over the row's level sets (one set
# for most arcs; preset and clear are the worst over the clock's and data's levels).
proc entries::check_delay {tg tt row} {
    set tabs [tables_of $tg]
    set specs {}
    foreach cond [dict get $row conds] {
        lappend specs [dict create cell [dict get $row cell] from [dict get $row related] to [dict get $row pin] \
            timing_type $tt timing_sense [attr $tg timing_sense non_unate] levels $cond \
            slew [expr {[dict get $row x1] * 1e-12}] load [expr {[dict get $row x2] * 1e-15}] tables $tabs]
    }
    set inds [indep::delays $specs]
    set out {}
    foreach t $tabs {
        set v [at $tg $t [dict get $row x1] [dict get $row x2]]
        set ms [lmap ind $inds { expr {[dict exists $ind $t] ? [dict get $ind $t] : "none"} }]
        # "none": the deck shows no such output edge.
        if {[lsearch -not -regexp $ms {^[-+0-9.eE]+$}] >= 0} {
            lappend out [list "$tt $t" $v [join $ms /] 0]
            continue
        }
        set m [expr {[tcl::mathfunc::max {*}$ms] * 1e12}]
        lappend out [list "$tt $t" $v [format %.3f $m] [expr {abs($v - $m) <= [tol $row $m]}]]
    }
    return $out
}

# A constraint claim v holds when every condition passes at v + tol and some condition fails at
# v - tol (the boundary lies within tol of v, and v is the worst condition's).
proc entries::bracket {row v verdicts} {
    set n [llength [dict get $row conds]]
    set hi [lrange $verdicts 0 [expr {$n - 1}]]
    set lo [lrange $verdicts $n end]
    set ok [expr {[lsearch -exact $hi 0] < 0 && [lsearch -exact $lo 0] >= 0}]
    return [list $ok [format "pass at +%.2f ps {%s}, pass at -%.2f ps {%s}" [tol $row $v] $hi [tol $row $v] $lo]]
}

proc entries::check_constraint {tg tt row} {
    return [bracket_claims $tg $row $tt indep::check_verdicts [list apply {{tt row t x cond} {
        dict create cell [dict get $row cell] pin [dict get $row pin] related [dict get $row related] \
            timing_type $tt dir [expr {$t eq "rise_constraint" ? "rise" : "fall"}] levels $cond \
            cslew [expr {[dict get $row x1] * 1e-12}] rslew [expr {[dict get $row x2] * 1e-12}] x $x \
            load [scathe::constraint::load]
    }} $tt $row]]
}

proc entries::check_mpw {tg row} {
    return [bracket_claims $tg $row min_pulse_width indep::mpw_verdicts [list apply {{row t w cond} {
        dict create cell [dict get $row cell] pin [dict get $row pin] pulse [expr {$t eq "rise_constraint" ? "high" : "low"}] \
            levels $cond slew [expr {[dict get $row x1] * 1e-12}] w $w load [scathe::constraint::load]
    }} $row]]
}

# The claims of a check or pulse-width group: for every table's value v, the verdicts of every
# condition at v + tol and v - tol (SPEC: a command prefix taking table, x in s, condition and
# returning one SPEC of VERDICTS), judged by bracket.
proc entries::bracket_claims {tg row label verdicts spec} {
    set specs {}
    set claims {}
    foreach t [tables_of $tg] {
        set v [at $tg $t [dict get $row x1] [dict get $row x2]]
        foreach sign {1 -1} {
            foreach cond [dict get $row conds] {
                lappend specs [{*}$spec $t [expr {($v + $sign * [tol $row $v]) * 1e-12}] $cond]
            }
        }
        lappend claims $t $v
    }
    set got [{*}$verdicts $specs]
    set per [expr {2 * [llength [dict get $row conds]]}]
    set out {}
    set i 0
    foreach {t v} $claims {
        lassign [bracket $row $v [lrange $got $i [expr {$i + $per - 1}]]] ok text
        lappend out [list "$label $t" $v $text $ok]
        incr i $per
    }
    return $out
}

# Pin capacitances: rise/fall_capacitance = the largest charge over the row's slews and level
# sets (x1: list of slews, ps), capacitance = the larger of the two.
proc entries::check_pin {c row} {
    set p [pin_group $c [dict get $row pin]]
    set specs {}
    foreach s [dict get $row x1] {
        foreach cond [dict get $row conds] {
            lappend specs [dict create cell [dict get $row cell] pin [dict get $row pin] levels $cond slew [expr {$s * 1e-12}]]
        }
    }
    set caps [indep::pin_caps $specs]
    set r [tcl::mathfunc::max {*}[lmap x $caps {dict get $x rise}]]
    set f [tcl::mathfunc::max {*}[lmap x $caps {dict get $x fall}]]
    set out {}
    foreach {k m} [list capacitance [expr {max($r, $f)}] rise_capacitance $r fall_capacitance $f] {
        set v [attr $p $k]
        set m [expr {$m * 1e15}]
        lappend out [list $k $v [format %.5f $m] [expr {[string is double -strict $v] && abs($v - $m) <= [tol $row $m]}]]
    }
    return $out
}

# --- mutations of a written Liberty text --------------------------------------------------------

# Line span {first last} of the row's timing group (or of its pin group, kind pin) in LINES: the
# writer puts one group header per line ("name (args) {") and each closing brace on its own line.
proc entries::span {lines row} {
    set full [scathe::netlist::cell_name [dict get $row cell] [scathe::corner::get flavour]]
    set stack {}
    set k -1
    set n 0
    foreach l $lines {
        if {[regexp {^\s*(\w+)\s*\(([^)]*)\)\s*\{\s*$} $l -> type args]} {
            lappend stack [list $type [string trim $args {" }] $n]
        } elseif {[regexp {^\s*\}\s*;?\s*$} $l]} {
            lassign [lindex $stack end] type args first
            set stack [lrange $stack 0 end-1]
            set cellarg [lindex [lsearch -inline -index 0 $stack cell] 1]
            set pinarg [lindex [lsearch -inline -index 0 $stack pin] 1]
            if {$type eq "pin" && [dict get $row kind] eq "pin" && $args eq [dict get $row pin] && $cellarg eq $full} {
                return [list $first $n]
            }
            if {$type eq "timing" && [dict get $row kind] ne "pin" && $cellarg eq $full && $pinarg eq [dict get $row pin]} {
                set body [join [lrange $lines $first $n] \n]
                if {[regexp "related_pin : \"[dict get $row related]\";" $body]} {
                    incr k
                    if {$k == [dict get $row k]} { return [list $first $n] }
                }
            }
        }
        incr n
    }
    error "entries: row [dict get $row id] not found in the Liberty text"
}

proc entries::partner {t} {
    return [string map {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition
        rise_constraint fall_constraint fall_constraint rise_constraint rise_capacitance fall_capacitance fall_capacitance rise_capacitance} $t]
}

# Lines of table T's values within LINES[first..last]: {from to} (inclusive), or {} when absent.
proc entries::values_span {lines first last t} {
    for {set i $first} {$i <= $last} {incr i} {
        if {[regexp "^\\s*$t \\(" [lindex $lines $i]]} {
            for {set j $i} {$j <= $last} {incr j} {
                if {[regexp {^\s*values \(} [lindex $lines $j]]} {
                    for {set e $j} {$e <= $last} {incr e} { if {[string match "*);*" [lindex $lines $e]]} { return [list $j $e $i] } }
                }
            }
        }
    }
    return {}
}

# The numbers of an index line: inside its parentheses ("index_1" itself holds a digit).
proc entries::index_numbers {line} {
    if {![regexp {\((.*)\)} $line -> inner]} { error "entries: not an index line: $line" }
    return [scathe::liberty::numbers $inner]
}

# Numbers of a values line (or an attribute line) mapped by SCRIPT (x in, result out).
proc entries::map_numbers {line script} {
    set out ""
    set rest $line
    while {[regexp -indices {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $rest m]} {
        lassign $m a b
        set x [string range $rest $a $b]
        append out [string range $rest 0 [expr {$a - 1}]] [format %g [apply [list x $script] $x]]
        set rest [string range $rest [expr {$b + 1}] end]
    }
    return "$out$rest"
}

# mutate TEXT ROW KIND TARGET ?VALUE? -> mutated text, or "" where KIND does not apply to the row.
#   scale2  TARGET (a table, or a capacitance attribute) times 2
#   swap_rf TARGET and its rise/fall partner exchange names (capacitances: values and ranges)
#   sense   timing_sense positive_unate <-> negative_unate; an arc without one (non_unate clock
#           arcs, checks) has its related clock edge swapped in timing_type (rising <-> falling)
#   best    TARGET's value at the row's point set to VALUE (the least condition's, or for a
#           capacitance the least of its range)
proc entries::mutate {text row kind target {value ""}} {
    set lines [split $text \n]
    lassign [span $lines $row] first last
    set pinrow [expr {[dict get $row kind] eq "pin"}]
    switch -- $kind {
        scale2 {
            if {$pinrow} {
                set i [lsearch -regexp [lrange $lines $first $last] "^\\s*$target : "]
                if {$i < 0} { return "" }
                incr i $first
                lset lines $i [map_numbers [lindex $lines $i] {expr {2.0 * $x}}]
            } else {
                set vs [values_span $lines $first $last $target]
                if {$vs eq ""} { return "" }
                lassign $vs a b
                for {set i $a} {$i <= $b} {incr i} { lset lines $i [map_numbers [lindex $lines $i] {expr {2.0 * $x}}] }
            }
        }
        swap_rf {
            if {$target eq "capacitance"} { return "" }
            set other [partner $target]
            for {set i $first} {$i <= $last} {incr i} {
                set l [lindex $lines $i]
                if {$pinrow} {
                    # capacitance lines: exchange the rise/fall names (values move with them)
                    set l [string map [list "rise_capacitance" "@R@" "fall_capacitance" "rise_capacitance"] $l]
                    set l [string map [list "@R@" "fall_capacitance"] $l]
                } elseif {[regexp "^(\\s*)($target|$other) \\((.*)$" $l -> ind name rest]} {
                    set l "$ind[partner $name] ($rest"
                }
                lset lines $i $l
            }
        }
        sense {
            if {$pinrow} { return "" }
            set body [join [lrange $lines $first $last] \n]
            if {[regexp {timing_type : min_pulse_width;} $body]} { return "" }
            if {[regexp {timing_sense : (positive|negative)_unate;} $body]} {
                for {set i $first} {$i <= $last} {incr i} {
                    lset lines $i [string map {positive_unate negative_unate negative_unate positive_unate} [lindex $lines $i]]
                }
            } else {
                for {set i $first} {$i <= $last} {incr i} {
                    set l [lindex $lines $i]
                    if {[regexp {^\s*timing_type : } $l]} {
                        set l [string map {rising falling falling rising} $l]
                    }
                    lset lines $i $l
                }
            }
        }
        best {
            if {$value eq ""} { return "" }
            if {$pinrow} {
                set i [lsearch -regexp [lrange $lines $first $last] "^\\s*$target : "]
                if {$i < 0} { return "" }
                incr i $first
                lset lines $i [map_numbers [lindex $lines $i] [list expr $value]]
            } else {
                set vs [values_span $lines $first $last $target]
                if {$vs eq ""} { return "" }
                lassign $vs a b hdr
                # The point's row and column from the table's own index lines.
                set idx [lrange $lines $hdr $a]
                set i1 [index_numbers [lsearch -inline -regexp $idx {index_1}]]
                set i2line [lsearch -inline -regexp $idx {index_2}]
                set r [lsearch -real -exact $i1 [dict get $row x1]]
                set col [expr {$i2line eq "" ? $r : [lsearch -real -exact [index_numbers $i2line] [dict get $row x2]]}]
                if {$r < 0 || $col < 0} { error "entries: the row's point is not on $target's index" }
                set vrow [expr {$i2line eq "" ? 0 : $r}]
                set ln [expr {$a + 1 + $vrow}]
                set nums [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} [lindex $lines $ln]]
                lset nums $col $value
                lset lines $ln [regsub {"[^"]*"} [lindex $lines $ln] "\"[join $nums {, }]\""]
            }
        }
        default { error "entries: unknown mutation $kind" }
    }
    return [join $lines \n]
}

# --- where each entry type is checked -----------------------------------------------------------
# rows SET -> list of row dicts. SET sample: groups of the landing sample's fresh SEQ library
# (tests/ci_sample.test; grid indices 0 3 6: slews 5/40/320 ps, loads 0.72/5.76/46.08 fF);
# SET extra: the entry types the sample's cells do not have (tests/checks_entries.test, a 1x1
# grid at 5 ps; DLLx1 at 46.08 fF, DFFASRHQNx1 at 0.72 fF, where its preset and clear differ
# most between the clock's levels: the worst and the least condition's transitions are 0.2%
# apart at 46.08 fF, 11% at 0.72 fF). Points: delays at the largest load, where rise and fall differ most
# (DFFHQNx1 CLK->QN at 5 ps / 46.08 fF: cell_rise 238 ps, cell_fall 210 ps, transitions 412 and
# 319 ps); checks at constrained slew 40 ps and related slew 5 ps (DFFHQNx1 setup rise 17.2 ps,
# fall 11.3 ps; hold rise -9.3 ps, fall 5.5 ps); pulse widths at 5 ps.
# tol_ps / tol_rel: the larger of the two is the tolerance.
proc entries::row {args} {
    set r [dict create k 0 levels {} conds [list {}] tol_ps 0.0 tol_rel 0.0 x2 ""]
    foreach {k v} $args { dict set r [string range $k 1 end] $v }
    return $r
}

proc entries::rows {set} {
    set dly {-tol_ps 0.3 -tol_rel 0.01}
    set chk {-tol_ps 1.0 -tol_rel 0.03}
    if {$set eq "sample"} {
        return [list \
            [row -id rising_edge -kind timing -cell DFFHQNx1 -pin QN -related CLK -x1 5 -x2 46.08 {*}$dly] \
            [row -id combinational -kind timing -cell DHLx2 -pin Q -related D -x1 5 -x2 46.08 -conds {{CLK 1}} {*}$dly] \
            [row -id setup_rising -kind timing -cell DFFHQNx1 -pin D -related CLK -k 0 -x1 40 -x2 5 {*}$chk] \
            [row -id hold_rising -kind timing -cell DFFHQNx1 -pin D -related CLK -k 1 -x1 40 -x2 5 {*}$chk] \
            [row -id setup_falling -kind timing -cell DHLx2 -pin D -related CLK -k 0 -x1 40 -x2 5 {*}$chk] \
            [row -id hold_falling -kind timing -cell DHLx2 -pin D -related CLK -k 1 -x1 40 -x2 5 {*}$chk] \
            [row -id clock_gating_setup -kind timing -cell ICGx2 -pin ENA -related CLK -k 0 -x1 40 -x2 5 -conds {{SE 0}} {*}$chk] \
            [row -id clock_gating_hold -kind timing -cell ICGx2 -pin ENA -related CLK -k 1 -x1 40 -x2 5 -conds {{SE 0}} {*}$chk] \
            [row -id min_pulse_width -kind timing -cell DFFHQNx1 -pin CLK -related CLK -x1 5 -conds {{D 0} {D 1}} {*}$chk] \
            [row -id pin_capacitance -kind pin -cell DFFHQNx1 -pin D -x1 {5 40 320} -conds {{CLK 0} {CLK 1}} -tol_ps 0 -tol_rel 0.005]]
    }
    set async {{SETN 1 RESETN 1 CLK 0 D 0} {SETN 1 RESETN 1 CLK 0 D 1} {SETN 1 RESETN 1 CLK 1 D 0} {SETN 1 RESETN 1 CLK 1 D 1}}
    return [list \
        [row -id falling_edge -kind timing -cell DLLx1 -pin Q -related CLK -x1 5 -x2 46.08 {*}$dly] \
        [row -id preset -kind timing -cell DFFASRHQNx1 -pin QN -related RESETN -x1 5 -x2 0.72 -conds $async {*}$dly] \
        [row -id clear -kind timing -cell DFFASRHQNx1 -pin QN -related SETN -x1 5 -x2 0.72 -conds $async {*}$dly] \
        [row -id recovery_rising -kind timing -cell DFFASRHQNx1 -pin RESETN -related CLK -k 0 -x1 5 -x2 5 -conds {{SETN 1 D 1}} {*}$chk] \
        [row -id removal_rising -kind timing -cell DFFASRHQNx1 -pin RESETN -related CLK -k 1 -x1 5 -x2 5 -conds {{SETN 1 D 1}} {*}$chk] \
        [row -id min_pulse_width_10ps -kind timing -cell DFFHQNx1 -pin CLK -related CLK -x1 10 -conds {{D 0} {D 1}} {*}$chk] \
        [row -id setup_rising_worst -kind timing -cell SDFHx1 -pin SE -related CLK -k 0 -x1 5 -x2 5 -conds {{D 0 SI 1} {D 1 SI 0}} {*}$chk] \
        [row -id hold_rising_worst -kind timing -cell SDFHx1 -pin SE -related CLK -k 1 -x1 5 -x2 5 -conds {{D 0 SI 1} {D 1 SI 0}} {*}$chk]]
}

# The best (least) condition's value of TABLE at ROW's point, in Liberty units, for the `best`
# mutation: what Scathe's own measurement gives under each condition (mpw::solve_each,
# constraint::solve of each condition's plan, seqdelay::async_each; the same decks as the
# characterisation, so mostly taken from the cache), or,
# for a capacitance, the least of what the written pin group holds (its range, or the smaller of
# rise and fall). "" where the entry is one measurement with no condition or range to choose from.
proc entries::best_value {lib row table} {
    set cell [dict get $row cell]
    if {[dict get $row kind] eq "pin"} {
        set p [pin_group [cell_group $lib $cell] [dict get $row pin]]
        if {$table eq "capacitance"} { return [expr {min([attr $p rise_capacitance], [attr $p fall_capacitance])}] }
        set g [string map {_capacitance _capacitance_range} $table]
        return [lindex [scathe::liberty::numbers [attr $p $g]] 0]
    }
    set tg [timing_group [cell_group $lib $cell] [dict get $row pin] [dict get $row related] [dict get $row k]]
    set tt [attr $tg timing_type combinational]
    set arc ""
    foreach a [scathe::cells::arcs $cell] {
        if {[dict get $a timing_type] eq $tt && [dict get $a to] eq [dict get $row pin] && [dict get $a from] eq [dict get $row related]} { set arc $a }
    }
    if {$tt eq "min_pulse_width"} {
        set pulse [expr {$table eq "rise_constraint" ? "rise" : "fall"}]
        lassign [scathe::mpw::solve_each $cell $arc [list $pulse] [list [expr {[dict get $row x1] * 1e-12}]] $scathe::constraint::resolution] - xs
        return [format %.4f [expr {[tcl::mathfunc::min {*}$xs] * 1e12}]]
    }
    if {[regexp {^(setup|hold|recovery|removal)_} $tt]} {
        set conds [scathe::constraint::conditions $cell $arc]
        if {[llength $conds] < 2} { return "" }
        set dir [expr {$table eq "rise_constraint" ? "rise" : "fall"}]
        set xs {}
        foreach c $conds {
            set p [scathe::constraint::plan $cell $arc $dir [expr {[dict get $row x1] * 1e-12}] [expr {[dict get $row x2] * 1e-12}] $c]
            lappend xs [dict get [lindex [scathe::constraint::solve [list $p] "best condition"] 0] x]
        }
        return [format %.4f [expr {[tcl::mathfunc::min {*}$xs] * 1e12}]]
    }
    if {$tt in {preset clear}} {
        foreach a [scathe::cells::arcs $cell] {
            if {[dict get $a timing_type] eq "preset"} { set rp [dict get $a from] }
            if {[dict get $a timing_type] eq "clear"} { set fp [dict get $a from] }
        }
        set each [lindex [scathe::seqdelay::async_each $cell $rp $fp {} [list [list [expr {[dict get $row x1] * 1e-12}] [expr {[dict get $row x2] * 1e-15}]]]] 0]
        return [format %.4f [expr {[tcl::mathfunc::min {*}[lmap e $each {dict get $e $table}]] * 1e12}]]
    }
    return ""
}

# --- the mutation run ---------------------------------------------------------------------------

# The entries of a row: the tables of its group, or a pin's three capacitances.
proc entries::targets {lib row} {
    if {[dict get $row kind] eq "pin"} { return {capacitance rise_capacitance fall_capacitance} }
    return [tables_of [timing_group [cell_group $lib [dict get $row cell]] [dict get $row pin] [dict get $row related] [dict get $row k]]]
}

# mutation_run LIB ROWS DIR -> list of {row target kind status detail}, status caught (the check
# of that entry fails on value), missed (the check passes), error (the check could not run: not
# a catch on value) or na (the mutation does not apply: detail says why). Mutated copies go to DIR.
proc entries::mutation_run {lib rows dir} {
    variable mutations
    file mkdir $dir
    set text [scathe::liberty::read_text $lib]
    set out {}
    foreach row $rows {
        foreach t [targets $lib $row] {
            foreach kind $mutations {
                set value ""
                if {$kind eq "best"} {
                    set value [best_value $lib $row $t]
                    if {$value eq ""} {
                        lappend out [list [dict get $row id] $t $kind na "one measurement: no condition or range to take the least of"]
                        continue
                    }
                }
                set m [mutate $text $row $kind $t $value]
                if {$m eq ""} {
                    lappend out [list [dict get $row id] $t $kind na [expr {$kind eq "sense" ? "no timing sense and no related clock edge to swap"
                        : "capacitance is the larger of rise and fall: exchanging them leaves it unchanged"}]]
                    continue
                }
                set f [file join $dir [dict get $row id]_${t}_$kind.lib]
                set h [open $f w]; puts -nonewline $h $m; close $h
                if {[catch {check_row $f $row} claims]} {
                    lappend out [list [dict get $row id] $t $kind error $claims]
                    continue
                }
                # The entry's own claim; for a swapped sense, any claim of its group: a transition
                # does not depend on which input edge caused it, so a group whose edge or sense is
                # swapped is caught by its delay claims.
                # A group with one direction only (preset, clear, recovery, removal) holds the
                # swapped entry under its partner's name after swap_rf: that claim is checked.
                set hit ""
                foreach cl $claims { if {[lindex [lindex $cl 0] end] eq $t} { set hit $cl } }
                if {$hit eq "" && $kind eq "swap_rf"} {
                    foreach cl $claims { if {[lindex [lindex $cl 0] end] eq [partner $t]} { set hit $cl } }
                }
                if {$kind eq "sense" && $hit ne "" && [lindex $hit 3]} {
                    foreach cl $claims { if {![lindex $cl 3]} { set hit $cl; break } }
                }
                if {$hit eq ""} {
                    lappend out [list [dict get $row id] $t $kind error "no claim on $t in the mutated file"]
                } elseif {![lindex $hit 3]} {
                    lappend out [list [dict get $row id] $t $kind caught [format "%s: written %s, independent %s" {*}[lrange $hit 0 2]]]
                } else {
                    lappend out [list [dict get $row id] $t $kind missed [format "%s: written %s, independent %s" {*}[lrange $hit 0 2]]]
                }
            }
        }
    }
    return $out
}
