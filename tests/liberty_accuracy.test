# Reference: the shipped NLDM tables (INVBUF for the REAL INVx1 3x3 table measured here; SEQ for char_timing's tables when they exist); bounds are issue 4's: median |error| <= 5% delay/transition, <= 10% constraint, 2 ps where |ref| < 5 ps.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases liberty_setup.tcl]
fresh_cache liberty_accuracy
reset_scathe
set ::ROOT [file join [scathe::env::cache_dir] acc]
file delete -force $::ROOT
set ::INV [make_inv_table [file join $::ROOT tables]]
set ::REAL [file join $::T(root) build tables]
testConstraint freshTables [file exists [file join $::REAL R_TT_fresh_dc DFFHQNx1.tcl]]
testConstraint agedTables [expr {[llength [glob -nocomplain [file join $::REAL R_TT_dvt*_dc DFFHQNx1.tcl]]] > 0 && [llength [glob -nocomplain [file join $::REAL R_TT_dvt*_ac DFFHQNx1.tcl]]] > 0}]
testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

test acc-interp-1 {reference lookup: exact on grid points, bilinear between them (hand-computed)} -body {
    set ref {index_1 {10 20} index_2 {1 3} values {{10 30} {20 60}}}
    list [scathe::accuracy::interp $ref 10 1] [scathe::accuracy::interp $ref 20 3] [scathe::accuracy::interp $ref 15 2] \
         [scathe::accuracy::interp {index_1 {5 10} values {{4 8}}} 7.5]
} -result {10.0 60.0 30.0 6.0}

# Pairing (issue 16): an unconditional arc of ours against the largest of the reference's groups
# for that arc at each point; a conditional one against the group with the same `when`. The two
# synthetic groups cross (each is the larger at one point), so a reference taken from one group,
# or the smaller, is wrong at one of the two points; both orders of the groups.
proc acc_groups {order} {
    set g(a) {timing () { related_pin : "CLK"; timing_type : min_pulse_width; when : "D"; fall_constraint (t) { index_1 ("10, 20"); values ("1, 5"); } }}
    set g(b) {timing () { related_pin : "CLK"; timing_type : min_pulse_width; when : "!D"; fall_constraint (t) { index_1 ("10, 20"); values ("4, 2"); } }}
    set text "library (x) \{ cell (C) \{ pin (CLK) \{ "
    foreach k $order { append text $g($k) " " }
    append text "\} \} \}"
    set f [file join [scathe::env::cache_dir] acc_when_[join $order ""].lib]
    set h [open $f w]; puts $h $text; close $h
    return $f
}
test acc-when-1 {unconditional arc: reference = the largest of the reference's groups at each point (crossing groups, both orders); with a when: that group only} -body {
    set out {}
    foreach order {{a b} {b a}} {
        set f [acc_groups $order]
        set all [scathe::accuracy::ref_groups $f C CLK CLK min_pulse_width ""]
        lappend out [llength $all] [scathe::accuracy::ref_value $all fall_constraint 10] [scathe::accuracy::ref_value $all fall_constraint 20]
        set nd [scathe::accuracy::ref_groups $f C CLK CLK min_pulse_width "!D"]
        lappend out [llength $nd] [scathe::accuracy::ref_value $nd fall_constraint 10] [scathe::accuracy::ref_value $nd fall_constraint 20]
    }
    set out
} -result {2 4.0 5.0 1 4.0 2.0 2 4.0 5.0 1 4.0 2.0}

test acc-when-2 {DFFHQNx1 CLK min_pulse_width low pulse in the shipped library: our unconditional arc is compared with the larger of its D and !D groups} -body {
    set path [scathe::libwriter::shipped_path SEQ R TT]
    set all [scathe::accuracy::ref_groups $path DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width ""]
    set each [lmap w {D !D} { scathe::accuracy::ref_value [scathe::accuracy::ref_groups $path DFFHQNx1_ASAP7_75t_R CLK CLK min_pulse_width $w] fall_constraint 10 }]
    list [llength $all] [expr {[scathe::accuracy::ref_value $all fall_constraint 10] == [tcl::mathfunc::max {*}$each]}] \
        [expr {[lindex $each 0] != [lindex $each 1]}]
} -result {2 1 1}

test acc-mode-1 {a constraint whose reference is under 5 ps in magnitude is compared in ps; larger ones and delays relatively} -body {
    set out {}
    foreach {type ours ref} {setup 6.0 3.0 hold -1.0 -4.9 setup 22.0 20.0 cell_rise 3.3 3.0} {
        set p [scathe::accuracy::point X D CLK setup_rising t $type $ours $ref]
        lappend out [dict get $p mode] [format %.3g [dict get $p err]]
    }
    set out
} -result {abs 3 abs 3.9 rel 0.1 rel 0.1}

test acc-summary-1 {median and worst over the points, pass against the bound} -body {
    set ps {}
    foreach e {0.01 -0.02 0.03 0.09 -0.04} {
        lappend ps [dict create type cell_rise mode rel err $e cell X pin Y related A table cell_rise]
    }
    set s [lindex [scathe::accuracy::summarise $ps] 0]
    list [dict get $s median] [dict get $s worst] [dict get $s bound] [dict get $s pass]
} -result {0.03 0.09 0.05 1}

# Bound: issue 4's goal, median <= 5% against the shipped tables. Measured 2026-12-17 with the
# card translation (card_compat 107, docs/CARD_TRANSLATION.md): cell_fall 2.82% (worst +3.80%),
# cell_rise 2.79%, fall_transition 1.32%, rise_transition 1.38%; with the card as shipped
# cell_fall was 6.01% (worst +14.04%), which this bound catches.
test acc-inv-1 {INVx1 (real ngspice, 3x3 points of the delay grid): median |error| vs shipped INVBUF <= 5% (issue 4 goal) for each delay and transition table} -setup {
    set saved $scathe::accuracy::bound
    set scathe::accuracy::bound {delay 0.05 constraint 0.10}
} -cleanup {
    set scathe::accuracy::bound $saved
} -body {
    set out {}
    foreach s [scathe::accuracy::summarise [scathe::accuracy::compare_table [table_of $::INV]]] {
        if {[dict get $s type] eq "capacitance"} continue
        lappend out [dict get $s type] [expr {[dict get $s pass] ? "ok" : [format "median %.2f%%" [expr {100 * [dict get $s median]}]]}]
    }
    set out
} -result {cell_fall ok cell_rise ok fall_transition ok rise_transition ok}

test acc-seq-1 {char_timing's fresh R TT tables: median |error| within the issue's bound for every arc type} -constraints freshTables -body {
    set pts {}
    foreach t [scathe::accuracy::load_set [file join $::REAL R_TT_fresh_dc]] { lappend pts {*}[scathe::accuracy::compare_table $t] }
    set bad {}
    foreach s [scathe::accuracy::summarise $pts] {
        if {[dict get $s type] eq "capacitance"} continue
        if {![dict get $s pass]} { lappend bad "[dict get $s type]/[dict get $s mode] median [dict get $s median] > [dict get $s bound]" }
    }
    set bad
} -result {}

proc shifted {t d {only_first 0}} {
    set tim {}
    foreach tg [dict get $t timing] {
        dict for {k tb} [dict get $tg tables] {
            set rows {}
            set first 1
            foreach r [dict get $tb values] {
                set nr {}
                foreach v $r { lappend nr [expr {($only_first && !$first) ? $v : $v + $d}]; set first 0 }
                lappend rows $nr
            }
            dict set tg tables $k values $rows
        }
        lappend tim $tg
    }
    dict set t timing $tim
    dict set t age dvt41mV
    return $t
}

test acc-morning-1 {morning answer arithmetic: every point +2 ps is reported as +2 ps and 'every point slower'; one point not slower is caught} -body {
    set f [table_of [lindex [make_synthetic_tables [file join $::ROOT syn] {DFFHQNx1}] 0]]
    set out {}
    foreach r [scathe::accuracy::morning [list $f] [list [shifted $f 2.0]]] {
        lappend out [dict get $r what] [format %.2f [dict get $r median_ps]] [dict get $r every_point_grew]
    }
    foreach r [scathe::accuracy::morning [list $f] [list [shifted $f 2.0 1]]] {
        lappend out [dict get $r what] [dict get $r every_point_grew]
    }
    set out
} -result {clk_to_q 2.00 1 setup 2.00 1 clk_to_q 0 setup 0}

# Setup is allowed to shrink with age at one place only: rise_constraint with a slow rising data
# edge (constrained slew >= 160 ps), where direct searches to 0.02 ps confirm the aged setup is
# smaller (tests/cases/aged_setup_slowslew.tcl: 320 ps / 5 ps, fresh 36.82, 77 mV DC 33.36 ps).
# Elsewhere a setup may tie the fresh value within the tables' 0.25 ps search resolution; clk-to-Q
# must grow at every point.
test acc-morning-real-1 {char_timing's aged DFFHQNx1: clk-to-Q larger than fresh at every table point; setup larger except the measured slow-rising-data corner; DC more than AC} -constraints {freshTables agedTables} -body {
    set ft [table_of [file join $::REAL R_TT_fresh_dc DFFHQNx1.tcl]]
    set fv [scathe::accuracy::age_values $ft]
    set bad {}
    set byage {}
    set med {}
    foreach f [glob [file join $::REAL R_TT_dvt*_*c DFFHQNx1.tcl]] {
        set at [table_of $f]
        dict for {k pts} [scathe::accuracy::age_values $at] {
            lassign [split $k ,] what pin rel tab
            dict for {pt a} $pts {
                set b [dict get $fv $k $pt]
                if {$what eq "clk_to_q" && $a <= $b} { lappend bad "[dict get $at age] $k $pt not slower" }
                if {$what eq "setup" && $a < $b - 0.25 && !($tab eq "rise_constraint" && [lindex $pt 0] >= 160)} {
                    lappend bad "[dict get $at age] $k $pt setup shrank [expr {$a - $b}] ps"
                }
            }
        }
        dict set byage [dict get $at age] [dict get $at stress] [scathe::accuracy::age_values $at]
        foreach r [scathe::accuracy::morning [list $ft] [list $at]] {
            dict set med [dict get $r age] [dict get $r what] [dict get $r stress] [dict get $r median_ps]
        }
    }
    # Pointwise DC against AC at the same age: clk-to-Q strictly, setup within the 0.25 ps resolution,
    # except in the slow-rising-data corner exempted above: there the setup's direction with the
    # shift depends on the clock slew (2026-12-17: at 320/40 ps it shrinks, 41 mV DC 23.45 < AC
    # 23.78 ps, as the direct searches of tests/cases/aged_setup_slowslew.tcl do; at 320/320 ps it
    # grows, 77 mV DC 11.95 > AC 11.56 ps), so the DC/AC order is printed there, not asserted.
    dict for {age st} $byage {
        if {![dict exists $st dc] || ![dict exists $st ac]} continue
        dict for {k pts} [dict get $st dc] {
            dict for {pt d} $pts {
                set a [dict get $st ac $k $pt]
                if {[lindex [split $k ,] end] eq "rise_constraint" && [lindex $pt 0] >= 160} {
                    puts "slow rising data, not asserted: $age $k $pt DC $d AC $a"
                    continue
                }
                set wrong [expr {[string match clk_to_q* $k] ? $d <= $a : $d < $a - 0.25}]
                if {$wrong} { lappend bad "$age $k $pt DC $d <= AC $a" }
            }
        }
    }
    dict for {age w} $med {
        dict for {what s} $w {
            if {[dict exists $s dc] && [dict exists $s ac] && [dict get $s dc] <= [dict get $s ac]} { lappend bad "$age $what DC <= AC" }
        }
    }
    set bad
} -result {}

test acc-report-1 {report_accuracy writes the markdown (table, histograms, morning section) and a PNG made by gnuplot} -constraints gnuplot -body {
    set r [report_accuracy -tables [file join $::ROOT tables] -flavour R -corner TT -out [file join $::ROOT reports]]
    set md [scathe::liberty::read_text [dict get $r md]]
    set f [open [dict get $r png] rb]; set magic [read $f 4]; close $f
    list [file tail [dict get $r md]] [regexp {\| cell_rise \| relative \| 9 \|} $md] [regexp {cell_fall \(relative, 9 points\)\n  0-1%} $md] \
        [regexp {## Morning answer} $md] [string equal $magic "\x89PNG"]
} -result {accuracy_R_TT.md 1 1 1 1}

test acc-report-2 {report_accuracy -before shows an earlier report's median beside each new one (by arc type and comparison), names it and the model card of the new tables; an unreadable one is an error} -constraints gnuplot -body {
    set old [file join $::ROOT before.md]
    set h [open $old w]
    puts $h "Written by `make accuracy` (report_accuracy) on 2026-01-01 from `R_TT_fresh_dc`."
    puts $h "| cell_rise | relative | 9 | 7.77% | +9.00% (INVx1 Y <- A cell_rise) | 5% | **no** |"
    puts $h "| hold | ps | 3 | 1.23 ps | +2.00 ps (x) | 2 ps | yes |"
    close $h
    set r [report_accuracy -tables [file join $::ROOT tables] -flavour R -corner TT -out [file join $::ROOT reports2] -before $old]
    set md [scathe::liberty::read_text [dict get $r md]]
    list [regexp {\| cell_rise \| relative \| 9 \| [0-9.]+% \| 7.77% \|} $md] [regexp {\| cell_fall \| relative \| 9 \| [0-9.]+% \| - \|} $md] \
        [regexp {Before: before.md as it stood before this run} $md] [regexp {on 2026-01-01} $md] [regexp {\nModel card: 7nm_TT.pm with card_compat 107} $md] \
        [lindex [scathe_catch {report_accuracy -tables [file join $::ROOT tables] -before /nonexistent.md}] 0]
} -result {1 1 1 1 1 2043}

cleanupTests
