# Reference: the shipped INVBUF/SIMPLE NLDM tables (Liberate) at the same slew/load point; 10% is
# the issue-2 bound for one point through the whole stack (extracted view, driver waveform input).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache delay
load_cells comb

proc shipped {group cell table slew_i load_i {pin A}} {
    set lib [scathe::env::shipped_lib $group RVT TT]
    set t [scathe::liberty::ref_table $lib ${cell}_ASAP7_75t_R Y $pin combinational $table]
    return [lindex [dict get $t values] $slew_i $load_i]
}

test delay-inv-1 {INVx1 rise and fall delay and transitions within 10% of the shipped table (slew 10 ps, load 2.88 fF)} -setup reset_scathe -body {
    set v [measure_delay INVx1 -from A -to Y -slew 10ps -load 2.88fF]
    set out {}
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        set ref [shipped INVBUF INVx1 $t 1 2]
        lappend out $t [expr {[relerr [dict get $v $t] $ref] <= 0.10 ? "ok" : "[dict get $v $t] vs $ref"}]
    }
    set out
} -result {cell_rise ok cell_fall ok rise_transition ok fall_transition ok}

test delay-nand-1 {NAND2x1 A->Y within 10% of the shipped SIMPLE table (slew 40 ps, load 5.76 fF)} -setup reset_scathe -body {
    set v [measure_delay NAND2x1 -from A -to Y -slew 40ps -load 5.76fF]
    set out {}
    foreach t {cell_rise cell_fall} {
        set ref [shipped SIMPLE NAND2x1 $t 3 3]
        lappend out $t [expr {[relerr [dict get $v $t] $ref] <= 0.10 ? "ok" : "[dict get $v $t] vs $ref"}]
    }
    set out
} -result {cell_rise ok cell_fall ok}

test delay-clamp-1 {clamping 1e-5 ohm resistors to 10 mohm changes no delay by more than 0.1% (vs ideal 0 V shorts)} -setup reset_scathe -body {
    set out {}
    foreach cell {BUFx2 NAND2x1 NOR2x1} {
        set scathe::netlist::clamp_mode short
        set ref [measure_delay $cell -from A -to Y -slew 20ps -load 5.76fF]
        set scathe::netlist::clamp_mode clamp
        set nl [scathe::netlist::prepare $cell]
        set v [measure_delay $cell -from A -to Y -slew 20ps -load 5.76fF]
        set worst 0
        dict for {k x} $v { set worst [expr {max($worst, [relerr $x [dict get $ref $k]])}] }
        lappend out [expr {[dict get $nl clamped] > 0}] [expr {$worst <= 0.001}]
    }
    set out
} -cleanup { set scathe::netlist::clamp_mode clamp } -result {1 1 1 1 1 1}

test delay-age-1 {ageing the p-devices slows the INVx1 output rise and barely touches the fall} -setup reset_scathe -body {
    set f [measure_delay INVx1 -from A -to Y -slew 20ps -load 5.76fF]
    set_age -dvt 77mV
    set a [measure_delay INVx1 -from A -to Y -slew 20ps -load 5.76fF]
    list [expr {[dict get $a cell_rise] > 1.03 * [dict get $f cell_rise]}] \
         [expr {[relerr [dict get $a cell_fall] [dict get $f cell_fall]] < 0.03}]
} -result {1 1}

# Reference: Liberty's definition of slew_derate_from_library (a table transition times the derate
# is the time between the slew thresholds); with a derate of 0.5 a measured 10 ps is written 20 ps.
test delay-derate-1 {transitions are the measured time divided by the header's slew_derate_from_library (derate 0.5 and 1), delays unchanged} -setup {
    reset_scathe
    rename scathe::comb::thresholds saved_thresholds
    proc scathe::comb::thresholds {} { return [dict replace [saved_thresholds] derate $::derate] }
} -cleanup {
    rename scathe::comb::thresholds {}
    rename saved_thresholds scathe::comb::thresholds
} -body {
    set m {cell_rise 30e-12 cell_fall 40e-12 rise_transition 10e-12 fall_transition 12e-12}
    set out {}
    foreach ::derate {0.5 1.0} {
        lappend out [dict map {k v} [scathe::comb::values $m] {format %.4g [expr {$v * 1e12}]}]
    }
    set out
} -result {{cell_rise 30 cell_fall 40 rise_transition 20 fall_transition 24} {cell_rise 30 cell_fall 40 rise_transition 10 fall_transition 12}}

cleanupTests
