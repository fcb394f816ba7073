# Reference: the shipped INVBUF table (Liberate) at one point, 10% bound as in core_delay.test.
# Planted faults must be caught by that value check, with ngspice exiting 0 (issue 7).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache faults
load_cells comb

proc inv_check {} {
    set lib [scathe::env::shipped_lib INVBUF RVT TT]
    set v [measure_delay INVx1 -from A -to Y -slew 20ps -load 5.76fF]
    set bad {}
    foreach t {cell_rise cell_fall} {
        set ref [lindex [dict get [scathe::liberty::ref_table $lib INVx1_ASAP7_75t_R Y A combinational $t] values] 2 3]
        if {[relerr [dict get $v $t] $ref] > 0.10} { lappend bad $t }
    }
    return $bad
}

test fault-length-0 {unmutated INVx1 passes the value check (the fault test can pass)} -setup reset_scathe -body {
    inv_check
} -result {}

test fault-length-1 {one transistor's length doubled (the n-device M0) is caught on cell_fall, ngspice exit 0} -setup {
    reset_scathe; set scathe::netlist::mutate {length_x2 M0}; set cnt [count_ngspice]
} -body {
    # A value came back, so ngspice exited 0 and every .measure succeeded (measure.tcl raises otherwise).
    set bad [inv_check]
    set nl [scathe::cache::read_file [dict get [scathe::netlist::prepare INVx1] path]]
    list $bad [string match "*PLANTED FAULT*" $nl] [regexp {N0 \S+ \S+ \S+ \S+ nmos_rvt [^\n]*l=4e-0?8} $nl]
} -cleanup { set scathe::netlist::mutate {}; unset ::env(SCATHE_NGSPICE) } -result {cell_fall 1 1}

# A load 1000x too small (0.00576 fF) is below the plausible range of a load (units.tcl, from
# 0.01 fF) and refused before any deck; 1000x too large (5.76 pF, fF read as pF) is inside the
# range, so the value check must catch it (one deck of 10-17 s on 2 cores: its transient is 290 ns long).
test fault-unit-1 {a load written 1000x off: too small is refused by the range check (no ngspice run), too large (fF read as pF) is caught on value} -setup {
    reset_scathe; set cnt [count_ngspice]
} -body {
    set lib [scathe::env::shipped_lib INVBUF RVT TT]
    set ref [lindex [dict get [scathe::liberty::ref_table $lib INVx1_ASAP7_75t_R Y A combinational cell_fall] values] 2 3]
    set low [lindex [scathe_catch {measure_delay INVx1 -from A -to Y -slew 20ps -load 0.00576fF}] 0]
    set n_low [ngspice_runs $cnt]
    set good [dict get [measure_delay INVx1 -from A -to Y -slew 20ps -load 5.76fF] cell_fall]
    set bad [dict get [measure_delay INVx1 -from A -to Y -slew 20ps -load 5.76pF] cell_fall]
    list $low $n_low [expr {[relerr $good $ref] <= 0.10}] [expr {[relerr $bad $ref] <= 0.10}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {113 0 1 0}

cleanupTests
