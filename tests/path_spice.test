# Reference: OpenSTA report_checks on our own Liberty/SDF (1%: same tables, differences are float rounding) and a whole-path ngspice run of the same extracted cells (10%: the issue's bound; measured NLDM driver-waveform error on this path is 4-7%, reports/paths.md).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache path_spice
load_cells comb
load_cells seq

# 3x3 subgrid of the header's 7x7 grid around the path's slews and loads (indices 0 2 3, 0 1 2); the
# constraint tables of DFFHQNx1 on data slews 5, 20, 40 ps at the one clock slew of the tests (20 ps).
set ::ROOT [file join [scathe::env::cache_dir] tables]
set ::V [file join $::T(root) tests cases path_inv3.v]
set ::W {n0 1fF n1 1fF n2 1fF n3 1fF}
set ::OPTS [list -period 500ps -clock_slew 20ps -wire $::W -tables $::ROOT]
reset_scathe
scathe::pathtables::make INVx1 $::ROOT {5 20 40} {0.72 1.44 2.88}
scathe::pathtables::make DFFHQNx1 $::ROOT {5 20 40} {0.72 1.44 2.88} {rising_edge setup_rising/D hold_rising/D} {20}

# Failures of calc vs OpenSTA (relative 1% on arrival and slack, per data-pin transition).
proc sta_failures {r x} {
    set out {}
    if {[dict get $x rc] != 0} { lappend out "sta exit [dict get $x rc]" }
    foreach p [dict get $x problems] { lappend out "sta: $p" }
    foreach p [dict get $r paths] {
        set d [dict get $p data_dir]
        if {![dict exists $x reports $d arrival]} { lappend out "no $d report"; continue }
        foreach k {arrival slack} {
            set a [dict get $p $k]
            set b [dict get $x reports $d $k]
            if {[relerr $a $b] > 0.01} { lappend out "$d $k calc $a sta $b" }
        }
    }
    return $out
}

proc calc {args} {
    set nl [scathe::pathnl::load_spec $::V]
    set tr [scathe::pathnl::trace $nl]
    set scathe::pathcalc::roots $::ROOT
    set r [calc_path $::V {*}$::OPTS {*}$args]
    return [list $nl $tr $r]
}

test path-sta-1 {calc_path arrival and slack equal OpenSTA's within 1% on our Liberty, without and with our SDF; no warning} -setup reset_scathe -body {
    lassign [calc -sdf [file join [scathe::env::cache_dir] inv3.sdf]] nl tr r
    set a [sta_failures $r [scathe::pathsta::run $nl $tr $r]]
    set b [sta_failures $r [scathe::pathsta::run $nl $tr $r [dict get $r sdf]]]
    list $a $b
} -result {{} {}}

test path-sta-2 {hold check (-check hold, report_checks -path_delay min, low end of the pin capacitance ranges) equals OpenSTA's within 1%} -setup reset_scathe -body {
    lassign [calc -check hold] nl tr r
    sta_failures $r [scathe::pathsta::run $nl $tr $r]
} -result {}

test path-sdf-1 {the SDF holds the path's IOPATHs (rise and fall) and the capture flop's SETUP/HOLD per data edge} -setup reset_scathe -body {
    lassign [calc -sdf [file join [scathe::env::cache_dir] inv3b.sdf]] nl tr r
    set f [open [dict get $r sdf]]; set t [read $f]; close $f
    list [regexp -all {\(IOPATH } $t] [regexp -all {\(IOPATH \(posedge CLK\) QN } $t] \
        [regexp -all {\(SETUP \((pos|neg)edge D\) \(posedge CLK\)} $t] [regexp -all {\(HOLD } $t] \
        [regexp {\(SDFVERSION "3.0"\)} $t]
} -result {4 1 2 2 1}

test path-fault-1 {planted fault: setup rise/fall swapped in calc_path (they differ by more than 1% of the slack) fails the OpenSTA check} -setup reset_scathe -body {
    lassign [calc] nl tr r
    set x [scathe::pathsta::run $nl $tr $r]
    set scathe::pathcalc::mutate {cell DFFHQNx1 timing_type setup_rising}
    lassign [calc] nl tr rm
    set scathe::pathcalc::mutate {}
    set diff [expr {abs([dict get [lindex [dict get $r paths] 0] constraint] - [dict get [lindex [dict get $rm paths] 0] constraint])}]
    list [llength [sta_failures $r $x]] [expr {[llength [sta_failures $rm $x]] > 0}] \
        [expr {$diff > 0.01 * abs([dict get [lindex [dict get $r paths] 0] slack])}]
} -cleanup { set scathe::pathcalc::mutate {} } -result {0 1 1}

test path-tran-1 {clk-to-D arrival of both launch transitions within 10% of the whole-path ngspice run} -setup reset_scathe -body {
    lassign [calc] nl tr r
    set s [sim_path $::V {*}$::OPTS]
    set out {}
    foreach p [dict get $r paths] {
        set d [dict get $p launch_dir]
        set sim [lindex [dict get $s $d] end 1]
        lappend out $d [expr {[relerr [dict get $p arrival] $sim] <= 0.10 ? "ok" : "calc [dict get $p arrival] sim $sim"}]
    }
    set out
} -result {rise ok fall ok}

test path-set-1 {strike 16 fC on n1 (held high): pulse widths at n1, n2, n3 within 10% of the whole-path run; latching window and decision} -setup reset_scathe -body {
    lassign [calc -strike n1 -charge 16fC -level 1 -charges {4fC 8fC 16fC 32fC} -loads {0.72fF 1.44fF 2.88fF}] nl tr r
    set st [dict get $r strike]
    set s [sim_path $::V {*}$::OPTS -strike n1 -charge 16fC -level 1]
    set out {}
    foreach c [dict get $st stages] x [dict get $s nets] {
        set w [lindex $x 1]
        lappend out [dict get $c net] [expr {$w > 0 && [relerr [dict get $c width] $w] <= 0.10 ? "ok" : "calc [dict get $c width] sim $w"}]
    }
    # Window: width at D minus setup minus hold; a strike in its middle latches, one before it not.
    lassign [dict get $st strike_times] t0 t1
    set mid [expr {0.5 * ($t0 + $t1)}]
    lassign [calc -strike n1 -charge 16fC -level 1 -charges {4fC 8fC 16fC 32fC} -loads {0.72fF 1.44fF 2.88fF} -strike_time ${mid}ps] - - rin
    lassign [calc -strike n1 -charge 16fC -level 1 -charges {4fC 8fC 16fC 32fC} -loads {0.72fF 1.44fF 2.88fF} -strike_time [expr {$t0 - 20}]ps] - - rout
    # The clocked whole-path run agrees: the capture flop takes the pulse in mid-window, not before.
    set sin [sim_path $::V {*}$::OPTS -strike n1 -charge 16fC -level 1 -strike_time ${mid}ps]
    set sout [sim_path $::V {*}$::OPTS -strike n1 -charge 16fC -level 1 -strike_time [expr {$t0 - 20}]ps]
    lappend out [dict get $st masked] [dict get $st marginal] [dict get $s crossed] \
        [expr {abs([dict get $st latch_window] - ([dict get $st width_at_d] - [dict get $st setup] - [dict get $st hold])) < 1e-9}] \
        [expr {abs(($t1 - $t0) - [dict get $st latch_window]) < 1e-9}] \
        [dict get $rin strike latched] [dict get $rout strike latched] [dict get $sin latched] [dict get $sout latched]
} -result {n1 ok n2 ok n3 ok 0 0 1 1 1 1 0 1 0}

test path-set-2 {strike 6.5 fC on n1 (held high): calc_path says masked, and the whole-path pulse never crosses 50% at the D pin} -setup reset_scathe -body {
    lassign [calc -strike n1 -charge 6.5fC -level 1 -charges {4fC 8fC 16fC 32fC} -loads {0.72fF 1.44fF 2.88fF}] nl tr r
    set st [dict get $r strike]
    set s [sim_path $::V {*}$::OPTS -strike n1 -charge 6.5fC -level 1]
    list [dict get $st masked] [dict get $st masked_at] [dict get $s crossed] [lindex [dict get $s nets] end 1]
} -result {1 u2 0 0.0}

cleanupTests
