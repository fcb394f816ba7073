# User commands of the path calculator: calc_path (reads table files only; ngspice runs only for
# -strike's struck-gate table; a cell with no table file is an error naming char_timing and make
# path-tables, never measured here) and sim_path (the transistor-level reference).
# Results are dicts in Liberty units (ps, fF).

proc scathe::pathcalc::parse_opts {cmd keys_name} {
    upvar 1 $keys_name keys
    set o [dict create check setup wires {} from "" to ""]
    if {![info exists keys(-period)]} { scathe_error 2701 "$cmd: -period is required." }
    dict set o period [expr {[scathe::units::value $cmd -period $keys(-period) period] * 1e12}]
    set cs [expr {[info exists keys(-clock_slew)] ? $keys(-clock_slew) : "20ps"}]
    dict set o clock_slew [expr {[scathe::units::value $cmd -clock_slew $cs slew] * 1e12}]
    if {[info exists keys(-check)]} {
        if {$keys(-check) ni {setup hold}} { scathe_error 2702 "$cmd: -check wants setup or hold." }
        dict set o check $keys(-check)
    }
    if {[info exists keys(-wire)]} {
        if {[catch {dict size $keys(-wire)}]} { scathe_error 2703 "$cmd: -wire wants {net cap ...}." }
        dict for {n c} $keys(-wire) { dict set o wires $n [expr {[scathe::units::value $cmd "-wire $n" $c wire_load] * 1e15}] }
    }
    foreach k {from to} { if {[info exists keys(-$k)]} { dict set o $k $keys(-$k) } }
    return $o
}

# The strike options of calc_path / sim_path, read before anything is measured: dict q (C),
# strike_time (s, or ""), charges (fC) and loads (fF) of the struck-gate table ("" = defaults).
proc scathe::pathcalc::strike_opts {cmd keys_name} {
    upvar 1 $keys_name keys
    set s [dict create q "" strike_time "" charges "" loads ""]
    if {![info exists keys(-strike)]} { return $s }
    if {![info exists keys(-charge)]} { scathe_error [dict get {calc_path 2704 sim_path 2706} $cmd] "$cmd: -strike needs -charge." }
    dict set s q [scathe::units::value $cmd -charge $keys(-charge) charge]
    if {[info exists keys(-strike_time)]} { dict set s strike_time [scathe::units::value $cmd -strike_time $keys(-strike_time) strike_time] }
    foreach {k kind scale} {-charges charge 1e-15 -loads load 1e-15} {
        if {[info exists keys($k)]} {
            dict set s [string range $k 1 end] [lmap x [scathe::units::values $cmd $k $keys($k) $kind] { scathe::units::in $x $scale }]
        }
    }
    return $s
}

proc scathe::pathcalc::with_roots {keys_name body} {
    upvar 1 $keys_name keys
    set saved $scathe::pathcalc::roots
    if {[info exists keys(-tables)]} { set scathe::pathcalc::roots $keys(-tables) }
    set rc [catch {uplevel 1 $body} res opts]
    set scathe::pathcalc::roots $saved
    return -options $opts $res
}

define_cmd_args calc_path {netlist -period 500ps [-clock_slew 20ps] [-check setup|hold] [-wire {net 1fF ...}] [-from inst] [-to inst] [-tables {dir ...}] [-strike net -charge 16fC [-level 0|1] [-strike_time 400ps] [-charges {4fC 8fC ..}] [-loads {0.72fF ..}]] [-sdf file] [-report]} \
    "Delay of a flop-to-flop path (Verilog file or Tcl list of our cells) over Scathe's table files of the current corner, age and conditions: per stage cell, arc, input slew, load, delay, output slew; arrival, required time and slack at -period. -strike NET -charge Q adds a single-event transient on NET (struck-gate table, propagation, masking, latching window); -sdf writes the path's delays as SDF 3.0. -report returns text instead of the dict. Defaults: -clock_slew 20ps (the clock port's input transition), -check setup, -tables {build/tables build/path/tables} (first holding the cell wins). Tables are read, never measured: a cell with no table file of the current set in any -tables folder is an error (run char_timing CELL first; make path-tables makes the example paths' tables), and so is a table made under other conditions (temperature, supply, view, card, age) than the current ones. A lookup outside a table's index range is extrapolated as OpenSTA does and listed as such in the result (key extrapolated) and the report. Only -strike runs ngspice, for the struck gate's table over -charges x -loads (default 2..64 fC x 0.72..5.76 fF)."
proc calc_path {args} {
    parse_key_args calc_path args keys {-period -clock_slew -check -wire -from -to -tables -strike -charge -level -strike_time -charges -loads -sdf} flags {-report}
    check_argc calc_path $args 1 1
    if {[info exists keys(-tables)]} { foreach d $keys(-tables) { scathe::cmd::need_dir calc_path -tables $d } }
    set o [scathe::pathcalc::parse_opts calc_path keys]
    set sopt [scathe::pathcalc::strike_opts calc_path keys]
    set nl [scathe::pathnl::load_spec [lindex $args 0]]
    set tr [scathe::pathnl::trace $nl [dict get $o from] [dict get $o to]]
    return [scathe::pathcalc::with_roots keys {
        set r [scathe::pathcalc::calc $nl $tr $o]
        if {[info exists keys(-strike)]} {
            set q [expr {[dict get $sopt q] * 1e15}]
            set level [expr {[info exists keys(-level)] ? $keys(-level) : 1}]
            if {$level ni {0 1}} { scathe_error 2705 "calc_path: -level wants 0 or 1." }
            set ts [dict get $sopt strike_time]
            set so [dict create wires [dict get $o wires] \
                charges [expr {[dict get $sopt charges] ne "" ? [dict get $sopt charges] : $scathe::setprop::charges}] \
                loads [expr {[dict get $sopt loads] ne "" ? [dict get $sopt loads] : $scathe::setprop::loads}] \
                strike_time [expr {$ts eq "" ? "" : $ts * 1e12}]]
            dict set r strike [scathe::setprop::propagate $nl $tr $r $keys(-strike) $q $level $so]
        }
        if {[info exists keys(-sdf)]} { dict set r sdf [scathe::sdf::write $nl $tr $r $keys(-sdf)] }
        if {$flags(-report)} {
            set text [scathe::pathcalc::report $r]
            if {[dict exists $r strike]} { append text [scathe::setprop::report [dict get $r strike]] }
            if {[dict exists $r sdf]} { append text "sdf: [dict get $r sdf]\n" }
            set text
        } else {
            set r
        }
    }]
}

define_cmd_args sim_path {netlist -period 500ps [-clock_slew 20ps] [-wire {net 1fF ...}] [-from inst] [-to inst] [-tables {dir ...}] [-strike net -charge 16fC [-level 0|1] [-strike_time 400ps]]} \
    "Transistor-level reference of calc_path: the whole path as one ngspice deck of the kit's prepared cells. Returns per launch transition the 50% arrival (from the clock port edge) and 10-90 slew of every clock and path net, or with -strike the 50% pulse width at every net after the struck one and whether the data pin crossed 50% of VDD; -strike_time runs the clock and reports whether the capture flop latched the pulse."
proc sim_path {args} {
    parse_key_args sim_path args keys {-period -clock_slew -wire -from -to -tables -strike -charge -level -strike_time} flags {}
    check_argc sim_path $args 1 1
    if {[info exists keys(-tables)]} { foreach d $keys(-tables) { scathe::cmd::need_dir sim_path -tables $d } }
    set o [scathe::pathcalc::parse_opts sim_path keys]
    set sopt [scathe::pathcalc::strike_opts sim_path keys]
    set nl [scathe::pathnl::load_spec [lindex $args 0]]
    set tr [scathe::pathnl::trace $nl [dict get $o from] [dict get $o to]]
    return [scathe::pathcalc::with_roots keys {
        set r [scathe::pathcalc::calc $nl $tr $o]
        if {[info exists keys(-strike)]} {
            set level [expr {[info exists keys(-level)] ? $keys(-level) : 1}]
            scathe::pathsim::run_strike $nl $tr $keys(-strike) [dict get $sopt q] $level [dict get $o wires] \
                [expr {[dict get $o clock_slew] * 1e-12}] [dict get $sopt strike_time] [expr {[dict get $o period] * 1e-12}]
        } else {
            scathe::pathsim::run_delay $nl $tr $r [expr {[dict get $o clock_slew] * 1e-12}] [dict get $o wires]
        }
    }]
}
