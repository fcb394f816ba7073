# Accuracy of Scathe's tables against the shipped NLDM (reports and tests only; nothing read
# from the shipped tables is ever written into a model), and the aged "morning answer".
#
# Error per table point: delay and transition arcs, relative (ours - ref) / ref; constraint
# arcs relative too, except where |ref| < 5 ps: there in ps (bound 2 ps). Bounds (issue 4):
# median |error| <= 5% for delay and transition arcs, <= 10% for constraint arcs.
# Reference values at our index points are bilinear interpolations of the shipped table
# (exact where our grid is a subset of the shipped grid, as char_timing's grids are).

namespace eval scathe::accuracy {
    variable abs_below 5.0     ;# ps: a smaller |reference| constraint is compared in ps
    variable abs_bound 2.0     ;# ps
    variable bound {delay 0.05 constraint 0.10}
    # The specification ("Proof: bounds"): against the kit's shipped timing tables, median error
    # at most 25% for plain (schematic) netlists, per arc type (tests/timing_schematic.test; its gate: tests/liberty_verdict.test).
    variable schematic_bound 0.25
    variable constraint_types {setup hold recovery removal min_pulse_width}
}

# Arc type a table belongs to: the table name for delay tables, the timing family for constraints.
proc scathe::accuracy::arc_type {timing_type table} {
    variable constraint_types
    if {[string match *_constraint $table]} {
        foreach c $constraint_types { if {[string match $c* $timing_type]} { return $c } }
        return $timing_type
    }
    return $table
}
proc scathe::accuracy::is_constraint {type} {
    variable constraint_types
    return [expr {$type in $constraint_types}]
}

# Reference timing groups of one arc (same pin, related_pin and timing_type): for an arc of ours
# with a `when`, the reference's groups with the same `when`; for an unconditional one, every group
# of the arc, its `when` groups and its unconditional one: ours holds whatever the other inputs do,
# so its reference is their worst (ref_value: the largest), not the first `when` group (which
# hid a min_pulse_width taken under one data level, issue 16). {} when the reference has none.
proc scathe::accuracy::ref_groups {path cell pin related timing_type when} {
    set out {}
    foreach c [scathe::liberty::timing_groups $path $cell $pin $related $timing_type] {
        if {$when eq "" || [lindex $c 0] eq $when} { lappend out [lindex $c 1] }
    }
    return $out
}

# Reference value of table TABLE at (X1, X2) over GROUPS: the largest of the groups' interpolated
# values (delays, transitions and constraints: the largest is the worst); "" when no group has it.
proc scathe::accuracy::ref_value {groups table x1 {x2 ""}} {
    return [worst_interp [lmap g $groups {ref_values $g $table}] $x1 $x2]
}

# The largest of the tables REFS (ref_values dicts; "" entries, groups without the table, skipped)
# interpolated at (X1, X2); "" when there is none.
proc scathe::accuracy::worst_interp {refs x1 {x2 ""}} {
    set vals {}
    foreach ref $refs { if {$ref ne ""} { lappend vals [interp $ref $x1 $x2] } }
    if {![llength $vals]} { return "" }
    return [tcl::mathfunc::max {*}$vals]
}

proc scathe::accuracy::ref_values {tg table} {
    set tb [lindex [scathe::liberty::find_groups $tg $table] 0]
    if {$tb eq ""} { return "" }
    set ba [dict get $tb attrs]
    set rows {}
    foreach r [lindex [dict get $ba values] 0] { lappend rows [scathe::liberty::numbers $r] }
    set d [dict create values $rows]
    foreach k {index_1 index_2} {
        if {[dict exists $ba $k]} { dict set d $k [scathe::liberty::numbers [lindex [dict get $ba $k] 0]] }
    }
    return $d
}

# Linear interpolation position of x in xs: index i and fraction f (clamped to the ends).
proc scathe::accuracy::locate {xs x} {
    set n [llength $xs]
    if {$n == 1} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

proc scathe::accuracy::interp {ref x1 {x2 ""}} {
    set v [dict get $ref values]
    lassign [locate [dict get $ref index_1] $x1] i f
    if {![dict exists $ref index_2] || $x2 eq ""} {
        set row [expr {[llength $v] == 1 ? [lindex $v 0] : [lmap r $v {lindex $r 0}]}]
        set a [lindex $row $i]; set b [lindex $row [expr {$i + 1}]]
        if {$b eq ""} { return $a }
        return [expr {$a + $f * ($b - $a)}]
    }
    lassign [locate [dict get $ref index_2] $x2] j g
    set j1 [expr {[llength [lindex $v 0]] > 1 ? $j + 1 : $j}]
    set i1 [expr {[llength $v] > 1 ? $i + 1 : $i}]
    set a [lindex $v $i $j]; set b [lindex $v $i $j1]
    set c [lindex $v $i1 $j]; set d [lindex $v $i1 $j1]
    return [expr {(1 - $f) * ((1 - $g) * $a + $g * $b) + $f * ((1 - $g) * $c + $g * $d)}]
}

# Point errors of one table file against the shipped library: list of dicts
# {cell pin related timing_type table type ours ref mode err} with mode rel (err a fraction)
# or abs (err in ps).
proc scathe::accuracy::compare_table {t} {
    variable abs_below
    set cell [dict get $t cell]
    set flavour [dict get $t flavour]
    set corner [dict get $t corner]
    set full [scathe::netlist::cell_name $cell $flavour]
    set group [scathe::libwriter::group_of $cell $flavour $corner]
    set path [scathe::libwriter::shipped_path $group $flavour $corner]
    set out {}
    foreach tg [dict get $t timing] {
        set pin [dict get $tg pin]
        set rel [dict get $tg related_pin]
        set tt [dict get $tg timing_type]
        set when [expr {[dict exists $tg when] ? [dict get $tg when] : ""}]
        set rgs [ref_groups $path $full $pin $rel $tt $when]
        if {![llength $rgs]} continue
        dict for {tname tb} [dict get $tg tables] {
            # The reference tables are read once per table, not once per point.
            set refs [lsearch -all -inline -not -exact [lmap g $rgs {ref_values $g $tname}] ""]
            if {![llength $refs]} continue
            set type [arc_type $tt $tname]
            set tpls [scathe::libwriter::templates $group $flavour $corner]
            set tpl [dict get $tpls [scathe::libwriter::resolve_template [dict get $tb template] $tpls $flavour $corner]]
            set i1 [expr {[dict exists $tb index_1] ? [dict get $tb index_1] : [dict get $tpl index_1]}]
            set vals [dict get $tb values]
            if {![dict exists $tb index_2] && ![dict exists $tpl index_2]} {
                if {[llength $vals] == 1} { set vals [lindex $vals 0] }
                foreach x $i1 v $vals {
                    lappend out [point $cell $pin $rel $tt $tname $type $v [worst_interp $refs $x]]
                }
                continue
            }
            set i2 [expr {[dict exists $tb index_2] ? [dict get $tb index_2] : [dict get $tpl index_2]}]
            foreach x $i1 row $vals {
                foreach y $i2 v $row {
                    lappend out [point $cell $pin $rel $tt $tname $type $v [worst_interp $refs $x $y]]
                }
            }
        }
    }
    # Input pin capacitances.
    dict for {p a} [dict get $t pins] {
        foreach k {capacitance rise_capacitance fall_capacitance} {
            if {![dict exists $a $k]} continue
            if {[catch {scathe::liberty::ref_pin_attr $path $full $p $k} r]} continue
            lappend out [point $cell $p "" "" $k capacitance [dict get $a $k] $r]
        }
    }
    return $out
}

proc scathe::accuracy::point {cell pin rel tt tname type ours ref} {
    variable abs_below
    foreach {what v} [list "our value" $ours "shipped value" $ref] {
        if {![string is double -strict $v]} {
            scathe_error 2037 "accuracy: $cell $rel->$pin $tt $tname: $what '$v' is not a number (garbled table?)."
        }
    }
    if {[is_constraint $type] && abs($ref) < $abs_below} {
        set mode abs
        set err [expr {$ours - $ref}]
    } else {
        set mode rel
        set err [expr {($ours - $ref) / double($ref)}]
    }
    return [dict create cell $cell pin $pin related $rel timing_type $tt table $tname type $type \
        ours $ours ref $ref mode $mode err $err]
}

proc scathe::accuracy::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} { return "" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# Summary per (type, mode): n, median |err|, worst signed err (largest magnitude), bound, pass.
# BOUNDS (default the namespace's bound): dict {delay fraction constraint fraction}.
proc scathe::accuracy::summarise {points {bounds ""}} {
    variable bound
    variable abs_bound
    if {$bounds eq ""} { set bounds $bound }
    set groups {}
    foreach p $points { dict lappend groups [list [dict get $p type] [dict get $p mode]] $p }
    set out {}
    foreach key [lsort [dict keys $groups]] {
        lassign $key type mode
        set ps [dict get $groups $key]
        set abs {}
        set worst 0.0
        set wp ""
        foreach p $ps {
            set e [dict get $p err]
            lappend abs [expr {abs($e)}]
            if {abs($e) >= abs($worst)} { set worst $e; set wp $p }
        }
        set med [median $abs]
        if {$mode eq "abs"} {
            set b $abs_bound
        } elseif {[is_constraint $type]} {
            set b [dict get $bounds constraint]
        } else {
            set b [dict get $bounds delay]
        }
        lappend out [dict create type $type mode $mode n [llength $ps] median $med worst $worst worst_point $wp \
            bound $b pass [expr {$med <= $b}] abs $abs errs [lmap p $ps {dict get $p err}]]
    }
    return $out
}

# verdict POINTS TYPES BOUND -> list of failures, empty when the gate passes: every arc type of
# TYPES has points, every point's error is a finite number, and per (type, mode) the median
# |error| is at most BOUND (a fraction, delay and constraint types alike), or abs_bound ps where
# the reference constraint is under abs_below ps. Capacitance is not a timing table: not judged.
proc scathe::accuracy::verdict {points types bound} {
    variable abs_bound
    set bad {}
    set good {}
    foreach p $points {
        set e ""
        if {[dict exists $p err]} { set e [dict get $p err] }
        if {![dict exists $p type] || ![string is double -strict $e] || [string is double -strict $e] && ($e != $e || abs($e) > 1e30)} {
            lappend bad "garbled point (no type or no finite error): $p"
            continue
        }
        if {[dict get $p type] ne "capacitance"} { lappend good $p }
    }
    set seen {}
    foreach s [summarise $good [dict create delay $bound constraint $bound]] {
        lappend seen [dict get $s type]
        if {![dict get $s pass]} {
            set f [expr {[dict get $s mode] eq "abs" ? 1.0 : 100.0}]
            set u [expr {[dict get $s mode] eq "abs" ? " ps" : "%"}]
            lappend bad [format "%s (%s, n %d): median |error| %.2f%s > %g%s" [dict get $s type] [dict get $s mode] \
                [dict get $s n] [expr {$f * [dict get $s median]}] $u [expr {$f * [dict get $s bound]}] $u]
        }
    }
    foreach t $types { if {$t ni $seen} { lappend bad "$t: no points to judge" } }
    return $bad
}

# Text histogram of |err|: bins in % (rel) or ps (abs).
proc scathe::accuracy::histogram {abs mode} {
    set edges [expr {$mode eq "abs" ? {0.5 1 2 5} : {0.01 0.02 0.05 0.10 0.20}}]
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach a $abs {
        set k 0
        while {$k < [llength $edges] && $a > [lindex $edges $k]} { incr k }
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    set n [llength $abs]
    set lines {}
    set lo 0
    for {set k 0} {$k <= [llength $edges]} {incr k} {
        set hi [lindex $edges $k]
        set f [expr {$mode eq "abs" ? 1.0 : 100.0}]
        set u [expr {$mode eq "abs" ? "ps" : "%"}]
        set label [expr {$hi eq "" ? [format ">%g%s" [expr {$lo * $f}] $u] : [format "%g-%g%s" [expr {$lo * $f}] [expr {$hi * $f}] $u]}]
        set c [lindex $counts $k]
        set bar [string repeat # [expr {$n ? int(round(40.0 * $c / $n)) : 0}]]
        lappend lines [format "  %-10s %5d %s" $label $c $bar]
        set lo $hi
    }
    return [join $lines \n]
}

proc scathe::accuracy::fmt_err {e mode} {
    if {$mode eq "abs"} { return [format "%+.2f ps" $e] }
    return [format "%+.2f%%" [expr {$e * 100}]]
}

# Table files of a set directory -> list of table dicts.
proc scathe::accuracy::load_set {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tcl]] { lappend out [scathe::libwriter::read_set_table $f] }
    return $out
}

# ---- morning answer -----------------------------------------------------------------------

# Values of clk-to-Q (cell_rise/cell_fall of rising_edge/falling_edge) and setup (constraints of
# setup_*) of a table, as a dict "what,pin,related,table" -> flat list of values.
proc scathe::accuracy::age_values {t} {
    set out {}
    foreach tg [dict get $t timing] {
        set tt [dict get $tg timing_type]
        if {$tt in {rising_edge falling_edge}} {
            set what clk_to_q
            set tabs {cell_rise cell_fall}
        } elseif {[string match setup_* $tt]} {
            set what setup
            set tabs {rise_constraint fall_constraint}
        } else continue
        foreach tn $tabs {
            if {![dict exists $tg tables $tn]} continue
            # Keyed by grid point, so an aged set on a sub-grid (char_timing -points sample)
            # pairs with the fresh full grid at the points both hold.
            set tb [dict get $tg tables $tn]
            set pts {}
            foreach a [dict get $tb index_1] row [dict get $tb values] {
                foreach b [dict get $tb index_2] v $row { dict set pts [list [expr {double($a)}] [expr {double($b)}]] $v }
            }
            dict set out "$what,[dict get $tg pin],[dict get $tg related_pin],$tn" $pts
        }
    }
    return $out
}

# Compare an aged set with the fresh one: per cell and what, mean/worst shift in ps and %, and
# whether every point grew. Returns list of dicts.
proc scathe::accuracy::morning {fresh aged} {
    set byc {}
    foreach t $fresh { dict set byc [dict get $t cell] [age_values $t] }
    set out {}
    foreach t $aged {
        set cell [dict get $t cell]
        if {![dict exists $byc $cell]} continue
        set f [dict get $byc $cell]
        set acc {}
        dict for {k vals} [age_values $t] {
            if {![dict exists $f $k]} continue
            set what [lindex [split $k ,] 0]
            set fk [dict get $f $k]
            dict for {pt a} $vals {
                if {![dict exists $fk $pt]} continue
                set b [dict get $fk $pt]
                if {$a eq "" || $b eq ""} continue
                dict lappend acc $what [list $b $a "[lindex [split $k ,] 3] [join $pt /]"]
            }
        }
        dict for {what pairs} $acc {
            set d {}; set pct {}; set grew 1; set nnot 0; set least ""; set at ""
            foreach pr $pairs {
                lassign $pr b a where
                lappend d [expr {$a - $b}]
                if {$b != 0} { lappend pct [expr {($a - $b) / abs($b)}] }
                if {$a <= $b} { set grew 0; incr nnot }
                if {$least eq "" || $a - $b < $least} { set least [expr {$a - $b}]; set at $where }
            }
            lappend out [dict create cell $cell what $what age [dict get $t age] stress [dict get $t stress] \
                n [llength $pairs] median_ps [median $d] max_ps [tcl::mathfunc::max {*}$d] \
                median_pct [median $pct] every_point_grew $grew not_slower $nnot least_ps $least least_at $at]
        }
    }
    return $out
}
