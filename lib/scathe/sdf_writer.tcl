# SDF 3.0 of a calc_path result: the path's cell delays (IOPATH, rise and fall, each from the
# path transition that uses it, at that stage's input slew and load) and the capture flop's
# timing checks (SETUP and HOLD per data edge at the data slew of the path that reaches it and
# the capture clock slew), all from Scathe's tables. Values are written min::max with min = max.
# No INTERCONNECT entries: the nets are ideal apart from their lumped loads.

namespace eval scathe::sdf {}

proc scathe::sdf::v {x} { return [format "(%.4f::%.4f)" $x $x] }
proc scathe::sdf::edge {dir} { return [expr {$dir eq "rise" ? "posedge" : "negedge"}] }

# Rise/fall delay of one stage across the two path transitions (and the clock records).
proc scathe::sdf::collect {r} {
    set arcs {}
    set recs [concat [dict get $r launch_clock] [dict get $r capture_clock]]
    foreach p [dict get $r paths] { lappend recs {*}[dict get $p stages] }
    foreach s $recs {
        set key [list [dict get $s inst] [dict get $s from] [dict get $s to]]
        if {![dict exists $arcs $key]} { dict set arcs $key [dict create cell [dict get $s cell]] }
        dict set arcs $key [dict get $s out_dir] [dict get $s delay]
        dict set arcs $key slew [dict get $s in_slew]
        dict set arcs $key net [dict get $s net]
    }
    return $arcs
}

# write NL TR R PATH: returns the path written.
proc scathe::sdf::write {nl tr r path} {
    set fl [scathe::corner::get flavour]
    set arcs [collect $r]
    set o "(DELAYFILE\n"
    append o "  (SDFVERSION \"3.0\")\n"
    append o "  (DESIGN \"[dict get $nl module]\")\n"
    append o "  (DATE \"[clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]\")\n"
    append o "  (VENDOR \"Scathe\")\n"
    append o "  (PROGRAM \"Scathe calc_path\")\n"
    append o "  (VERSION \"$scathe::version\")\n"
    append o "  (DIVIDER /)\n"
    append o "  (VOLTAGE [format %.4g [scathe::corner::voltage]]::[format %.4g [scathe::corner::voltage]])\n"
    append o "  (TEMPERATURE [format %.4g [scathe::corner::temp]]::[format %.4g [scathe::corner::temp]])\n"
    append o "  (TIMESCALE 1ps)\n"
    # One CELL per instance, in netlist order.
    set by_inst {}
    dict for {key d} $arcs { dict lappend by_inst [lindex $key 0] [list $key $d] }
    dict for {inst d} [dict get $nl instances] {
        if {![dict exists $by_inst $inst]} continue
        set paths {}
        foreach kd [dict get $by_inst $inst] {
            lassign $kd key a
            lassign $key - from to
            foreach dir {rise fall} {
                if {[dict exists $a $dir]} continue
                # A direction the path does not use (the clock's falling edge through an ICG):
                # the same table at the same input slew and that direction's load.
                set e [scathe::pathcalc::timing_entry [dict get $a cell] $to $from *]
                set load [scathe::pathcalc::net_load $nl [dict get $a net] $dir [dict get $r wires]]
                dict set a $dir [lindex [scathe::pathcalc::arc_values [dict get $a cell] $e $dir [dict get $a slew] $load] 0]
            }
            set c [scathe::cells::get [dict get $a cell]]
            set kind [dict get $c kind]
            if {$kind in {flop latch} && $from eq [dict get $c clock]} {
                set act [scathe::pathcalc::active_edge [dict get $a cell]]
                set src "([edge $act] $from)"
            } else {
                set src $from
            }
            lappend paths "        (IOPATH $src $to [v [dict get $a rise]] [v [dict get $a fall]])"
        }
        append o "  (CELL\n    (CELLTYPE \"[scathe::netlist::cell_name [dict get $d cell] $fl]\")\n    (INSTANCE $inst)\n"
        append o "    (DELAY\n      (ABSOLUTE\n[join $paths \n]\n      )\n    )\n  )\n"
    }
    # Timing checks of the capture flop.
    set C [dict get $tr capture]
    set ccell [dict get $C cell]
    set cact [scathe::pathcalc::active_edge $ccell]
    set dpin [dict get $C data_pin]
    set cpin [dict get $C clock_pin]
    set cslew [dict get $r capture_clock_slew]
    set checks {}
    foreach p [dict get $r paths] {
        set dir [dict get $p data_dir]
        set vars [dict create constrained_pin_transition [dict get $p data_slew] related_pin_transition $cslew]
        foreach chk {setup hold} {
            set e [scathe::pathcalc::timing_entry $ccell $dpin $cpin ${chk}_[expr {$cact eq "rise" ? "rising" : "falling"}]]
            set x [scathe::pathcalc::lookup [scathe::pathcalc::table_of $e ${dir}_constraint $ccell] $vars "$ccell $chk"]
            lappend checks "        ([string toupper $chk] ([edge $dir] $dpin) ([edge $cact] $cpin) [v $x])"
        }
    }
    append o "  (CELL\n    (CELLTYPE \"[scathe::netlist::cell_name $ccell $fl]\")\n    (INSTANCE [dict get $C inst])\n"
    append o "    (TIMINGCHECK\n[join $checks \n]\n    )\n  )\n"
    append o ")\n"
    scathe::cache::write_atomic $path $o
    return $path
}
