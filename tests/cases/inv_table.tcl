# Writes a REAL table file for INVx1 (A->Y) on a 3x3 subset of the shipped delay grid, from
# Scathe's own ngspice runs (scathe::comb::measure, scathe::pincap::measure).
# Used by the Liberty writer tests until char_timing's table files exist; numbers in ps and fF.

# 3x3 subset of delay_template_7x7(_x1): slews 10, 40, 160 ps; loads 1.44, 5.76, 23.04 fF.
set ::inv_slews {10 40 160}
set ::inv_loads {1.44 5.76 23.04}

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
    # Input capacitance by pincap (charge integration) at the three slews; Liberty value = max.
    set caps [dict get [scathe::pincap::measure INVx1 [lmap x $::inv_slews {expr {$x * 1e-12}}]] A]
    set cr [expr {[lindex [dict get $caps rise] 1] * 1e15}]
    set cf [expr {[lindex [dict get $caps fall] 1] * 1e15}]
    set cap [expr {max($cr, $cf)}]
    set age [scathe::age::tag]
    set stress [scathe::age::get stress]
    set t [dict create cell INVx1 flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] \
        age $age stress $stress \
        meta [dict create ngspice [scathe::env::ngspice_version] describe [scathe::corner::describe] card [scathe::corner::card_text] \
              age [scathe::age::describe] criterion "none (combinational)" \
              source "tests/cases/inv_table.tcl: 3x3 grid test table, real ngspice runs"] \
        kind combinational area [scathe::area::of INVx1] conditions [scathe::corner::conditions] \
        pins [dict create \
            Y [dict create direction output function "!A"] \
            A [dict create direction input capacitance [format %.4f $cap] \
                rise_capacitance [format %.4f $cr] fall_capacitance [format %.4f $cf]]] \
        timing [list [dict create pin Y related_pin A timing_type combinational timing_sense negative_unate tables $tables]]]
    set dir [file join $root [scathe::chartiming::set_tag]]
    file mkdir $dir
    set path [file join $dir INVx1.tcl]
    set f [open $path w]
    puts $f "# INVx1 test table (tests/cases/inv_table.tcl): real ngspice runs on a 3x3 grid, ps and fF."
    dict for {k x} $t { puts $f [list $k $x] }
    close $f
    return $path
}
