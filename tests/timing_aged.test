# Reference: the fresh DFFHQNx1 characterisation itself (same decks, same criterion); NBTI raises p-device |Vth| so clk-to-Q and setup must grow, DC (41 mV) more than AC (36.5 mV), at every sampled point. Strict ordering, no tolerance: setup searched to 0.02 ps so the AC/DC gap (> 0.02 ps) is resolved.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache timing_aged
load_cells seq

set G [scathe::chartiming::grids]
set IDX $scathe::chartiming::sample_idx
set S [scathe::chartiming::pick [dict get $G slews] $IDX]
set L [scathe::chartiming::pick [dict get $G loads] $IDX]

proc ages {} { return {fresh {0 dc} ac41 {0.041 ac} dc41 {0.041 dc}} }
proc use_age {a} {
    lassign [dict get [ages] $a] dvt stress
    if {$dvt == 0} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age $dvt $stress p dVth }
}
# Is every value of list a below the matching value of list b?
proc all_below {a b} {
    foreach x $a y $b { if {!($x < $y)} { return 0 } }
    return 1
}

test timing-aged-clkq-1 {CLK->QN cell_rise and cell_fall (3x3 sample): fresh < AC 41 mV < DC 41 mV at every point} -setup reset_scathe -body {
    set pts {}
    foreach s $S { foreach l $L { lappend pts [list [expr {$s * 1e-12}] [expr {$l * 1e-15}]] } }
    foreach a {fresh ac41 dc41} {
        use_age $a
        set v($a) [scathe::seqdelay::measure_clock DFFHQNx1 {} $pts]
    }
    set out {}
    foreach t {cell_rise cell_fall} {
        foreach a {fresh ac41 dc41} { set x($a) [lmap d $v($a) {dict get $d $t}] }
        lappend out $t [all_below $x(fresh) $x(ac41)] [all_below $x(ac41) $x(dc41)]
    }
    set out
} -cleanup reset_scathe -result {cell_rise 1 1 cell_fall 1 1}

test timing-aged-setup-1 {D setup_rising rise/fall (constrained x related slews 5, 40 ps): fresh < AC 41 mV < DC 41 mV at every point} -setup reset_scathe -body {
    foreach xa [scathe::cells::arcs DFFHQNx1] { if {[dict get $xa timing_type] eq "setup_rising"} { set arc $xa } }
    # Coarse fresh search over the whole window, then every age searched to 0.02 ps in the window
    # [fresh - 2 ps, fresh + 6 ps] (bisect checks that bracket in each run; it is never widened).
    set plans {}
    foreach dir {rise fall} { foreach a {5 40} { foreach b {5 40} {
        lappend plans [scathe::constraint::plan DFFHQNx1 $arc $dir [expr {$a*1e-12}] [expr {$b*1e-12}]]
    } } }
    set coarse [scathe::constraint::solve $plans "setup coarse"]
    set out {}
    foreach a {fresh ac41 dc41} {
        use_age $a
        set ss {}
        foreach p $plans c $coarse {
            dict set p lo [expr {[dict get $c x] - 2e-12}]
            dict set p hi [expr {[dict get $c x] + 6e-12}]
            dict set p narrowed 1
            lappend ss $p
        }
        set r($a) [lmap s [scathe::constraint::solve $ss "setup $a" 0.02e-12] {dict get $s x}]
    }
    list [all_below $r(fresh) $r(ac41)] [all_below $r(ac41) $r(dc41)]
} -cleanup reset_scathe -result {1 1}

cleanupTests
