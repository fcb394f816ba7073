# Reference: OpenSTA liberty/TableModel.cc (Table::findValueOrder2, findValueIndex) by hand on a known table (exact to 1e-9, it is arithmetic), and the example netlists' own structure; no ngspice.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache path_calc
load_cells comb
load_cells seq

set ::PC [file join $::T(root) tests cases]

# v(x1, x2) = x1*x2 + x1^2 on index_1 {1 2 4}, index_2 {10 20 40}: not bilinear, so a wrong
# interpolation (or a swapped axis) shows.
proc hand_table {} {
    set rows {}
    foreach a {1 2 4} {
        set r {}
        foreach b {10 20 40} { lappend r [expr {$a * $b + $a * $a}] }
        lappend rows $r
    }
    return [dict create template delay_template_7x7 index_1 {1 2 4} index_2 {10 20 40} values $rows]
}

test path-lookup-1 {bilinear lookup: grid points exact, interior and extrapolated points as OpenSTA} -body {
    set t [hand_table]
    list [format %.9g [scathe::pathcalc::lookup2 $t 2 20]] \
         [format %.9g [scathe::pathcalc::lookup2 $t 3 30]] \
         [format %.9g [scathe::pathcalc::lookup2 $t 8 50]] \
         [format %.9g [scathe::pathcalc::lookup2 $t 0.5 5]]
} -result {44 100 440 2}

test path-lookup-2 {named variables follow the template (input_net_transition is index_1)} -body {
    set t [hand_table]
    format %.9g [scathe::pathcalc::lookup $t {total_output_net_capacitance 30 input_net_transition 3} test]
} -result 100

test path-lookup-3 {one-dimensional table (flat or one row) interpolates on index_1} -body {
    set t [dict create template mpw_constraint_template_7x7 index_1 {5 10 20} values {{1 3 7}}]
    list [format %.6g [scathe::pathcalc::lookup2 $t 7.5 0]] [format %.6g [scathe::pathcalc::lookup2 $t 30 0]]
} -result {2 11}

test path-netlist-1 {Verilog reader and trace of the three example paths} -body {
    set out {}
    foreach v {path_inv3 path_mix5 path_icg} {
        set nl [scathe::pathnl::load_spec [file join $::PC $v.v]]
        set tr [scathe::pathnl::trace $nl]
        lappend out $v [dict get $tr nets] [lmap s [dict get $tr stages] {dict get $s cell}] \
            [lmap s [dict get $tr launch clock stages] {dict get $s inst}] \
            "[dict get $tr capture cell]/[dict get $tr capture data_pin]"
    }
    set out
} -result {path_inv3 {n0 n1 n2 n3} {INVx1 INVx1 INVx1} {} DFFHQNx1/D path_mix5 {n0 n1 n2 n3 n4 n5} {NAND2x1 NOR2x1 BUFx2 NAND2x1 NOR2x1} {} SDFHx1/D path_icg {n0 n1 n2} {INVx1 BUFx2} g0 DFFHQNx1/D}

test path-netlist-2 {the Tcl-list form traces like the Verilog form; levels follow the cell functions} -body {
    set l {module p inputs {clk din} outputs {q} instances {
        {l0 DFFHQNx1_ASAP7_75t_R {CLK clk D din QN a}}
        {u1 NAND2x1 {A a B 1'b1 Y b}}
        {u2 NOR2x1 {A b B 1'b0 Y c}}
        {c0 DFFHQNx1 {CLK clk D c QN q}}}}
    set nl [scathe::pathnl::load_spec $l]
    set tr [scathe::pathnl::trace $nl]
    list [dict get $tr nets] [lmap s [dict get $tr stages] {list [dict get $s inst] [dict get $s from] [dict get $s to]}] \
        [scathe::pathsim::levels $nl $tr 1] [scathe::pathsim::levels $nl $tr 0]
} -result {{a b c} {{u1 A Y} {u2 A Y}} {a 1 b 0 c 1} {a 0 b 1 c 0}}

test path-netlist-3 {errors: two capture flops without -to, an untied side input, an unknown pin} -body {
    set two {module p inputs {clk din} outputs {} instances {
        {l0 DFFHQNx1 {CLK clk D din QN a}} {u1 INVx1 {A a Y b}}
        {c0 DFFHQNx1 {CLK clk D b QN q0}} {c1 DFFHQNx1 {CLK clk D b QN q1}}}}
    set nl [scathe::pathnl::load_spec $two]
    set e1 [lindex [scathe_catch {scathe::pathnl::trace $nl}] 0]
    set t [scathe::pathnl::trace $nl "" c1]
    set side {module p inputs {clk din x} outputs {} instances {
        {l0 DFFHQNx1 {CLK clk D din QN a}} {u1 NAND2x1 {A a B x Y b}} {c0 DFFHQNx1 {CLK clk D b QN q}}}}
    set nl2 [scathe::pathnl::load_spec $side]
    set e2 [lindex [scathe_catch {scathe::pathsim::levels $nl2 [scathe::pathnl::trace $nl2] 1}] 0]
    set bad {module p inputs {clk} outputs {} instances {{l0 DFFHQNx1 {CLK clk D clk Q a}}}}
    set e3 [lindex [scathe_catch {scathe::pathnl::check [scathe::pathnl::load_spec $bad]}] 0]
    list $e1 [dict get $t capture inst] $e2 $e3
} -result {2116 c1 2118 2108}

test path-sdc-1 {the SDC given to OpenSTA: period, propagated clock, clock port transition, wire loads} -body {
    set nl [scathe::pathnl::load_spec [file join $::PC path_inv3.v]]
    set tr [scathe::pathnl::trace $nl]
    scathe::pathsta::sdc $nl $tr [dict create period 500 clock_slew 20 wires {n1 1.5}]
} -result {# calc_path SDC: ideal clock source, propagated through the clock cells (ps, fF)
create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 20 [get_ports clk]
set_load 1.5 [get_nets n1]
}

cleanupTests
