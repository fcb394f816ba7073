# Reference: direct ngspice runs at held-out (shift, VDD) points never in the training set; the
# issue-5 bound is 5% worst error. INVx1 here proves the method; the sequential cells are in fit_seq.test.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache fit
load_cells comb

proc inv_point {} {
    set v [lindex [scathe::comb::measure INVx1 A Y negative_unate {} {{20e-12 5.76e-15}}] 0]
    return [dict create cell_rise [dict get $v cell_rise] cell_fall [dict get $v cell_fall]]
}

test fit-inv-1 {quadratic ln-fit over shift and VDD predicts held-out INVx1 delays within 5% (worst)} -setup reset_scathe -body {
    set vnom [scathe::corner::voltage]
    set train [scathe::fit::training_grid $vnom]
    set held [scathe::fit::heldout_points $vnom]
    # Held-out points are never training points.
    set overlap 0
    foreach h $held { if {$h in $train} { incr overlap } }
    set fits [scathe::fit::fit_sweep [scathe::fit::sweep inv_point $train] $vnom]
    set worst 0
    foreach r [scathe::fit::verify $fits inv_point $held] { set worst [expr {max($worst, [lindex $r end])}] }
    list $overlap [expr {$worst <= 0.05}] [expr {$worst > 0}]
} -result {0 1 1}

test fit-inv-fault-1 {planted fault: fit trained with the shift on n-devices misses the direct (p-device) runs by more than 5%} -setup reset_scathe -body {
    set vnom [scathe::corner::voltage]
    scathe::age::set_age 0 dc n fault
    set fits [scathe::fit::fit_sweep [scathe::fit::sweep inv_point [scathe::fit::training_grid $vnom]] $vnom]
    scathe::age::set_age 0 dc p fresh
    set worst 0
    foreach r [scathe::fit::verify $fits inv_point [scathe::fit::heldout_points $vnom]] {
        if {[lindex $r 0] eq "cell_rise"} { set worst [expr {max($worst, [lindex $r end])}] }
    }
    expr {$worst > 0.05}
} -result 1

test fit-box-1 {outside the training box is reported with its distance} -body {
    scathe::fit::outside {0 0.077 0.63 0.77} 0.09 0.7
} -result {dvt 90.0 mV above 77.0 mV}

cleanupTests
