# Reference: direct ngspice runs (p-device NBTI, DC) at the held-out points of fit::heldout_points (30 and 60 mV x 0.95 and 1.05 VDD_nom), never in the training grid; issue 5 bound: worst error <= 5% per cell and quantity (clock-arc cell_rise/cell_fall, setup rise/fall, Qcrit of one node held high). A setup under 5 ps in magnitude is compared in ps, bound 0.25 ps: that is 5% of the 5 ps crossover (continuous with the relative bound) and 12.5x the 0.02 ps bisection resolution, whose measured effect on the held-out setups is below 0.02 ps (test fit-seq-res-1).
# Cells: DFFHQNx1 (CLK->QN, D setup_rising, SS stored 1 clock low), DHLx2 (CLK->Q enable arc,
# D setup_falling, net088 stored 1 clock low), ICGx2 (CLK->GCLK, ENA setup_rising, MS stored 1
# clock high); one slew/load point, one slew pair (lib/scathe/commands_fit.tcl).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache fit_seq
load_cells seq
load_cells seq_qcrit

set ::FIT(cells) {DFFHQNx1 DHLx2 ICGx2}
set ::FIT(ps_bound) 0.25
proc fit_result {} {
    if {![info exists ::FIT(r)]} {
        set t0 [clock milliseconds]
        set ::FIT(r) [scathe::fitseq::run $::FIT(cells)]
        puts "fit_seq: training + held-out sweeps in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        dict for {n x} [scathe::fitseq::summary [dict get $::FIT(r) rows]] {
            lassign $x kind worst med k
            puts [format "  %-20s worst %-10s median %s" $n [scathe::fitseq::fmt_err $kind $worst] [scathe::fitseq::fmt_err $kind $med]]
        }
    }
    return $::FIT(r)
}
# Quantities of CELL whose worst held-out error is over its bound (relative 5%, or 0.25 ps).
proc over_bound {cell} {
    set bad {}
    set seen {}
    dict for {n x} [scathe::fitseq::summary [dict get [fit_result] rows]] {
        if {![string match $cell/* $n]} continue
        lappend seen [lindex [split $n /] 1]
        # Each row against its own bound (a setup may be relative at one point, ps at another).
        foreach r [dict get [fit_result] rows] {
            if {[lindex $r 0] ne $n} continue
            lassign $r _ dvt vdd yf y k e
            if {($k eq "rel" && $e > 0.05) || ($k eq "ps" && $e > $::FIT(ps_bound))} {
                lappend bad [format "%s at %g mV %.4g V: fitted %.4f direct %.4f" $n [expr {$dvt*1e3}] $vdd $yf $y]
            }
        }
    }
    return [list [lsort $seen] $bad]
}

test fit-seq-heldout-1 {held-out points are chosen by fit::heldout_points and never in the training grid} -setup reset_scathe -body {
    set vnom [scathe::corner::voltage]
    set train [scathe::fit::training_grid $vnom]
    set held [scathe::fit::heldout_points $vnom]
    set overlap 0
    foreach h $held {
        foreach t $train {
            if {abs([lindex $h 0] - [lindex $t 0]) < 1e-6 && abs([lindex $h 1] - [lindex $t 1]) < 1e-6} { incr overlap }
        }
    }
    list [llength $train] [llength $held] $overlap
} -result {12 4 0}

foreach cell $::FIT(cells) {
    test fit-seq-$cell-1 "$cell: fits of clock-arc delay, setup and Qcrit are within 5% (setup < 5 ps: 0.25 ps) of direct runs at every held-out point" -setup reset_scathe -body {
        over_bound $::cell
    } -result {{cell_fall cell_rise qcrit setup_fall setup_rise} {}}
}

# Reference: the same held-out setup searches rerun at 0.005 ps; the 0.02 ps resolution moves a
# value by less than 0.02 ps, far below the 0.25 ps / 5% bounds.
test fit-seq-res-1 {setup resolution effect at held-out points (0.02 ps vs 0.005 ps) is below 0.02 ps} -setup reset_scathe -body {
    set r [fit_result]
    set saved $scathe::fitseq::setup_res
    set worst 0
    set h [lindex [dict get $r heldout] end]
    try {
        set scathe::fitseq::setup_res 0.005e-12
        set scathe::corner::state(voltage) [lindex $h 1]
        scathe::age::set_age [lindex $h 0] dc p dVth
        set fine [scathe::fitseq::setups $::FIT(cells)]
    } finally {
        set scathe::fitseq::setup_res $saved
    }
    foreach row [dict get $r sweep_held] {
        if {[lindex $row 0] == [lindex $h 0] && [lindex $row 1] == [lindex $h 1]} { set coarse [lindex $row 2] }
    }
    dict for {cell d} $fine {
        dict for {q v} $d { set worst [expr {max($worst, abs($v - [dict get $coarse $cell/$q]))}] }
    }
    puts [format "fit_seq: setup resolution effect at %g mV %.4g V: %.4f ps" [expr {[lindex $h 0]*1e3}] [lindex $h 1] $worst]
    expr {$worst < 0.02}
} -cleanup reset_scathe -result 1

# Reference: the correct (p-device) direct runs at the held-out points, already made above.
# Planted fault (issue 5): the training sweep puts the shift on the n-devices. Measured: caught on
# Qcrit (SS held high is restored by its p-device; the n-shift leaves it ~10% high at 60 mV).
test fit-seq-fault-ndev-1 {planted fault: a fit trained with the shift on the n-devices misses the p-device direct runs by more than 5% on at least one quantity} -setup reset_scathe -body {
    set r [fit_result]
    set vnom [dict get $r vnom]
    scathe::age::set_age 0.0 dc n fault
    set st [scathe::fit::sweep [list scathe::fitseq::measure DFFHQNx1 {qcrit}] [dict get $r train]]
    scathe::age::set_age 0.0 dc p fresh
    set fits [scathe::fit::fit_sweep $st $vnom]
    set worst 0
    set which {}
    foreach row [scathe::fitseq::compare $fits [dict get $r sweep_held]] {
        lassign $row n dvt vdd yf y k e
        if {$e > $worst} { set worst $e; set which $n }
    }
    puts [format "fit_seq fault (n-device training): worst %.2f%% on %s" [expr {$worst*100}] $which]
    expr {$worst > 0.05}
} -cleanup reset_scathe -result 1

# Reference: fit::eval of the fits just trained (the .fit file must play back the same numbers);
# issue 5: between training points the answer says 'fitted' and names the grid, outside the
# box it refuses or, when asked, says 'extrapolated' with the distance. No ngspice runs.
test fit-seq-fitted-1 {fitted_value answers 30 mV / 0.66 V from the .fit file (no ngspice), refuses 90 mV, flags it with -extrapolate} -setup reset_scathe -body {
    set r [fit_result]
    set dir [file join [scathe::env::cache_dir] fit]
    scathe::fitseq::write_fits $r $dir
    set f [count_ngspice]
    set_age -dvt 30mV
    set_corner -voltage 0.66V
    set a [fitted_value DFFHQNx1 cell_rise -dir $dir]
    set want [scathe::fit::eval [dict get $r fits DFFHQNx1/cell_rise] 0.030 0.66]
    set_age -dvt 90mV
    set e [scathe_catch {fitted_value DFFHQNx1 qcrit -dir $dir}]
    set x [fitted_value DFFHQNx1 qcrit -dir $dir -extrapolate]
    set n [ngspice_runs $f]
    unset ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT)
    list [dict get $a status] [expr {abs([dict get $a value] - $want) < 1e-6 * $want}] \
        [string match "*training grid*0mV@0.63V*77mV@0.77V*" [dict get $a text]] [lindex $e 0] \
        [dict get $x status] [dict get $x distance] $n
} -cleanup reset_scathe -result {fitted 1 1 1711 extrapolated {dvt 90.0 mV above 77.0 mV} 0}

cleanupTests
