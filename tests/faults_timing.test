# Reference: the shipped INVBUF table (Liberate) at one point with faults_core.test's 10% bound, and the fresh DFFHQNx1 run itself for the ageing direction; issue 7's planted faults that had no test: a wrong timing sense, and the NBTI shift on n-devices instead of p-devices moving aged timing the wrong way. Each is caught by a value, ngspice exiting 0 (a value came back: the runner raises on a non-zero exit and measure.tcl on a failed .measure), and the unmutated control passes.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache faults_timing
load_cells comb
load_cells seq

# INVx1 A->Y at 20 ps / 5.76 fF measured with the given timing sense, checked against the shipped
# table (index 2, 3) within 10%; returns the tables that fail and the ngspice runs of the check.
proc sense_check {sense} {
    set cnt [count_ngspice]
    set lib [scathe::env::shipped_lib INVBUF RVT TT]
    set v [lindex [scathe::comb::measure INVx1 A Y $sense {} {{20e-12 5.76e-15}}] 0]
    set bad {}
    foreach t {cell_rise cell_fall} {
        set ref [expr {[lindex [dict get [scathe::liberty::ref_table $lib INVx1_ASAP7_75t_R Y A combinational $t] values] 2 3] * 1e-12}]
        if {[dict get $v $t] eq "failed" || [relerr [dict get $v $t] $ref] > 0.10} { lappend bad $t }
    }
    set runs [ngspice_runs $cnt]
    unset ::env(SCATHE_NGSPICE)
    return [list $bad $runs]
}

test fault-sense-0 {INVx1 with its registry sense (negative_unate) passes the value check} -setup reset_scathe -body {
    sense_check [dict get [lindex [scathe::cells::arcs INVx1] 0] timing_sense]
} -result {{} 1}

# Planted: the arc's timing sense flipped to positive_unate. The deck then times the output rise
# from the input rise (it follows the input fall, one gap later), so cell_rise and cell_fall come
# out hundreds of ps long: a value, not a .measure failure.
test fault-sense-1 {planted fault: a wrong timing sense (positive_unate on INVx1) is caught on cell_rise and cell_fall, ngspice exit 0} -setup reset_scathe -body {
    sense_check positive_unate
} -result {{cell_rise cell_fall} 1}

# ---- NBTI shift on the n-devices instead of the p-devices ----------------------------------------
# Measured (this machine, 41 mV DC, DFFHQNx1 setup_rising fall_constraint at constrained/related
# slews 40/40 and 320/320 ps): fresh -1.09 / -14.77 ps, p-devices +1.56 / +7.73 ps (larger, as NBTI
# must make it), n-devices -3.59 / -40.25 ps (smaller: the wrong way). At 5/5 ps the n-device move
# (-0.18 ps) is within the 0.25 ps search resolution, so that point is not used. Rise constraints
# grow under both faults and would not catch it.
proc setup_fall {dev} {
    foreach x [scathe::cells::arcs DFFHQNx1] { if {[dict get $x timing_type] eq "setup_rising"} { set arc $x } }
    set plans {}
    foreach s {40 320} { lappend plans [scathe::constraint::plan DFFHQNx1 $arc fall [expr {$s*1e-12}] [expr {$s*1e-12}]] }
    if {$dev eq "fresh"} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age 0.041 dc $dev dVth }
    set cnt [count_ngspice]
    set r [lmap s [scathe::constraint::solve $plans "setup fall $dev"] {dict get $s x}]
    set runs [ngspice_runs $cnt]
    unset ::env(SCATHE_NGSPICE)
    reset_scathe
    return [list $r $runs]
}
# 1 for each point where the aged value exceeds the fresh one by more than the search resolution.
proc grew {aged fresh} {
    lmap a $aged f $fresh { expr {$a - $f > $scathe::constraint::resolution} }
}

test fault-ndev-0 {41 mV DC on the p-devices: DFFHQNx1 setup fall_constraint larger than fresh at 40/40 and 320/320 ps (the check can pass)} -setup reset_scathe -body {
    lassign [setup_fall fresh] f nf
    lassign [setup_fall p] a na
    list [grew $a $f] [expr {$nf > 0 && $na > 0}]
} -result {{1 1} 1}

test fault-ndev-1 {planted fault: the 41 mV shift on the n-devices makes aged setup fall_constraint move the wrong way (smaller than fresh) at both points, ngspice exit 0} -setup reset_scathe -body {
    lassign [setup_fall fresh] f nf
    lassign [setup_fall n] a na
    list [grew $a $f] [lmap x $a y $f { expr {$x < $y} }] [expr {$na > 0}]
} -result {{0 0} {1 1} 1}

cleanupTests
