# Writes a REAL table file for INVx1 (A->Y) on a 3x3 subset of the shipped delay grid, from
# Scathe's own ngspice runs (scathe::comb::measure) plus the input capacitance from inv_cap.sp.
# Used by the Liberty writer tests until char_timing's table files exist; numbers in ps and fF.

# 3x3 subset of delay_template_7x7(_x1): slews 10, 40, 160 ps; loads 1.44, 5.76, 23.04 fF.
set ::inv_slews {10 40 160}
set ::inv_loads {1.44 5.76 23.04}

set ::inv_cap_dir [file dirname [file normalize [info script]]]
proc inv_cap_deck_text {} {
    set f [open [file join $::inv_cap_dir inv_cap.sp]]; set t [read $f]; close $f; return $t
}

# Cell area (um^2) from the kit's LEF SIZE line.
proc lef_area {cell} {
    set f [open [scathe::env::lef [scathe::corner::get flavour]]]; set t [read $f]; close $f
    set full [scathe::netlist::cell_name $cell [scathe::corner::get flavour]]
    set i [string first "MACRO $full\n" $t]
    if {$i < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $t $i [expr {$i + 2000}]] -> w h]} {
        error "no SIZE for $full in the LEF"
    }
    return [format %.6g [expr {$w * $h}]]
}

# make_inv_table ROOT -> path of ROOT/<set>/INVx1.tcl
proc make_inv_table {root} {
    load_cells comb
    set points {}
    foreach s $::inv_slews { foreach c $::inv_loads { lappend points [list [expr {$s * 1e-12}] [expr {$c * 1e-15}]] } }
    set vals [scathe::comb::measure INVx1 A Y negative_unate {} $points]
    set tables {}
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        set rows {}
        set i 0
        foreach s $::inv_slews {
            set row {}
            foreach c $::inv_loads {
                lappend row [format %.4f [expr {[dict get [lindex $vals $i] $k] * 1e12}]]
                incr i
            }
            lappend rows $row
        }
        dict set tables $k [dict create template delay_template_7x7 index_1 $::inv_slews index_2 $::inv_loads values $rows]
    }
    # Input capacitance at a 20 ps edge; capacitance = the larger of rise and fall.
    set deck [inv_cap_deck_text]
    set nl [scathe::netlist::prepare INVx1]
    set vdd [scathe::corner::voltage]
    set slew 20e-12
    set t1 [expr {20e-12 + 2.0 * $slew}]
    set t2 [expr {$t1 + 100e-12 + 3.0 * $slew}]
    set v [scathe::deck::common "input cap INVx1 A slew 20ps" [list [dict get $nl path]]]
    dict set v PWL_IN [scathe::stim::pwl 0 [list $t1 rise $t2 fall] $slew $vdd]
    dict set v DUT_PORTS [scathe::comb::dut_ports INVx1 A Y {}]
    dict set v SUBCKT [dict get $nl subckt]
    dict set v LOAD 1.44e-15
    dict set v TSTEP 0.5p
    dict set v TSTOP [format %.6g [expr {$t2 + 100e-12}]]
    dict set v R0 [format %.6g [expr {$t1 - 50e-12}]]
    dict set v R1 [format %.6g [expr {$t1 + 50e-12}]]
    dict set v F0 [format %.6g [expr {$t2 - 50e-12}]]
    dict set v F1 [format %.6g [expr {$t2 + 50e-12}]]
    set map {}
    dict for {k x} $v { lappend map "{{$k}}" $x }
    set m [lindex [scathe::run::batch [list [string map $map $deck]] "input cap INVx1 A"] 0]
    set cr [expr {abs([dict get $m q_rise]) / $vdd * 1e15}]
    set cf [expr {abs([dict get $m q_fall]) / $vdd * 1e15}]
    set cap [expr {max($cr, $cf)}]
    set age [scathe::age::tag]
    set stress [scathe::age::get stress]
    set t [dict create cell INVx1 flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] \
        age $age stress $stress \
        meta [dict create ngspice [scathe::env::ngspice_version] describe [scathe::corner::describe] \
              age [scathe::age::describe] criterion "none (combinational)" \
              source "tests/cases/inv_table.tcl: 3x3 grid test table, real ngspice runs"] \
        kind combinational area [lef_area INVx1] \
        pins [dict create \
            Y [dict create direction output function "!A"] \
            A [dict create direction input capacitance [format %.4f $cap] \
                rise_capacitance [format %.4f $cr] fall_capacitance [format %.4f $cf]]] \
        timing [list [dict create pin Y related_pin A timing_type combinational timing_sense negative_unate tables $tables]]]
    set dir [file join $root [scathe::corner::get flavour]_[scathe::corner::get corner]_${age}_$stress]
    file mkdir $dir
    set path [file join $dir INVx1.tcl]
    set f [open $path w]
    puts $f "# INVx1 test table (tests/cases/inv_table.tcl): real ngspice runs on a 3x3 grid, ps and fF."
    dict for {k x} $t { puts $f [list $k $x] }
    close $f
    return $path
}
