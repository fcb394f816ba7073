# Reference: the shipped Liberate NLDM (asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib) DFFHQNx1 tables at a fixed 3x3 sample of its index points; bounds are issue 4's: median |err| <= 5% for delay/transition, <= 10% for constraints, and <= 2 ps absolute where |ref| < 5 ps.
# The sample is the header grid's indices 0, 3, 6 (5/40/320 ps slews, 0.72/5.76/46.08 fF loads).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache timing_dffhqn
load_cells seq

proc shipped_table {pin related tt table} {
    set lib [scathe::env::shipped_lib SEQ RVT TT]
    return [scathe::liberty::ref_table $lib DFFHQNx1_ASAP7_75t_R $pin $related $tt $table]
}

# Normalised point errors of our table (dict in ps) vs the shipped one: |rel err| / rel_bound,
# or |abs err| / 2 ps where |ref| < 5 ps (constraints only). A value <= 1 is within the bound.
proc norm_errors {ours ref rel_bound constraint} {
    set out {}
    foreach a [dict get $ours index_1] row [dict get $ours values] {
        set i [lsearch -real [dict get $ref index_1] $a]
        if {$i < 0} { error "index_1 $a not on the shipped grid" }
        foreach b [dict get $ours index_2] v $row {
            set j [lsearch -real [dict get $ref index_2] $b]
            if {$j < 0} { error "index_2 $b not on the shipped grid" }
            set r [lindex [dict get $ref values] $i $j]
            if {$constraint && abs($r) < 5.0} {
                lappend out [expr {abs($v - $r) / 2.0}]
            } else {
                lappend out [expr {abs($v - $r) / abs($r) / $rel_bound}]
            }
        }
    }
    return $out
}
proc median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    return [expr {$n % 2 ? [lindex $s [expr {$n/2}]] : 0.5 * ([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]])}]
}
proc arc_of {tt} {
    foreach a [scathe::cells::arcs DFFHQNx1] { if {[dict get $a timing_type] eq $tt} { return $a } }
}
set G [scathe::chartiming::grids]
set IDX $scathe::chartiming::sample_idx
set S [scathe::chartiming::pick [dict get $G slews] $IDX]
set L [scathe::chartiming::pick [dict get $G loads] $IDX]

test timing-dffhqn-clkq-1 {CLK->QN cell_rise/cell_fall/rise_transition/fall_transition: median error <= 5% on the 3x3 sample} -setup reset_scathe -body {
    set pts {}
    foreach s $S { foreach l $L { lappend pts [list [expr {$s * 1e-12}] [expr {$l * 1e-15}]] } }
    set v [scathe::seqdelay::measure_clock DFFHQNx1 {} $pts]
    set tabs [scathe::chartiming::delay_tables $G $S $L $v {cell_rise cell_fall rise_transition fall_transition}]
    set out {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        set m [median [norm_errors [dict get $tabs $t] [shipped_table QN CLK rising_edge $t] 0.05 0]]
        lappend out $t [expr {$m <= 1.0 ? "ok" : "median [format %.1f [expr {$m*5}]]%"}]
    }
    set out
} -result {cell_rise ok cell_fall ok rise_transition ok fall_transition ok}

foreach tt {setup_rising hold_rising} {
    test timing-dffhqn-$tt-1 "D $tt rise/fall_constraint: median error <= 10% (<= 2 ps where |ref| < 5 ps) on the 3x3 sample" -setup reset_scathe -body {
        set tabs [scathe::constraint::tables DFFHQNx1 [arc_of $tt] $S $S $G]
        set out {}
        foreach t {rise_constraint fall_constraint} {
            set m [median [norm_errors [dict get $tabs $t] [shipped_table D CLK $tt $t] 0.10 1]]
            lappend out $t [expr {$m <= 1.0 ? "ok" : "median normalised error [format %.2f $m]"}]
        }
        set out
    } -result {rise_constraint ok fall_constraint ok}
}

cleanupTests
