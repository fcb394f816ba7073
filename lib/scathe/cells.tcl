# Cell and arc registry: what define_cell and define_arc record. A cell is checked against the
# kit netlist (it must exist, and its declared pins must be exactly the subcircuit's signal ports).

namespace eval scathe::cells {
    variable cells
    array set cells {}
    variable arcs
    array set arcs {}
    variable kinds {combinational flop latch icg}
    variable timing_types {
        combinational rising_edge falling_edge preset clear
        setup_rising setup_falling hold_rising hold_falling
        recovery_rising recovery_falling removal_rising removal_falling
        min_pulse_width three_state_enable three_state_disable
    }
    variable senses {positive_unate negative_unate non_unate}
    variable supplies {VDD VSS}
}

proc scathe::cells::define {name kind inputs outputs clock function} {
    variable cells
    variable kinds
    variable supplies
    if {$kind ni $kinds} { scathe_error 1301 "define_cell $name: unknown -kind '$kind'; use one of: $kinds." }
    set flavour [scathe::corner::get flavour]
    set full [scathe::netlist::cell_name $name $flavour]
    foreach view {extracted schematic} {
        if {![scathe::netlist::has_cell $flavour $view $full]} {
            set hint ""
            if {[string match ASYNC_DFF* $name]} {
                set hint " The kit has no ASYNC_DFFHx1 netlist; its asynchronous flop is DFFASRHQNx1."
            }
            scathe_error 1302 "define_cell: unknown cell '$name': $full is not in the kit's $view netlist.$hint"
        }
    }
    set ports [scathe::netlist::ports $name]
    set signals [lsearch -all -inline -not -regexp $ports "^([join $supplies |])\$"]
    set declared [concat $inputs $outputs]
    foreach p $declared {
        if {$p ni $signals} {
            scathe_error 1303 "define_cell $name: pin '$p' is not a port of $full (ports: $signals)."
        }
    }
    foreach p $signals {
        if {$p ni $declared} {
            scathe_error 1304 "define_cell $name: port '$p' of $full is not declared as an input or output."
        }
    }
    if {$clock ne "" && $clock ni $inputs} {
        scathe_error 1305 "define_cell $name: clock '$clock' is not one of its inputs."
    }
    set cells($name) [dict create name $name kind $kind inputs $inputs outputs $outputs \
        clock $clock function $function]
    set arcs($name) {}
    return $name
}

proc scathe::cells::get {name} {
    variable cells
    if {![info exists cells($name)]} {
        scathe_error 1306 "unknown cell '$name' (not defined; load cells/*.tcl or call define_cell)."
    }
    return $cells($name)
}

# The cell definition files: dict cells/<file>.tcl -> the cells it names in define_cell or
# define_qcrit lines (read as text, without running them, so no kit file is needed).
proc scathe::cells::catalogue {} {
    set out [dict create]
    foreach f [lsort [glob -nocomplain [file join $scathe::home cells *.tcl]]] {
        set names {}
        set h [open $f r]
        set text [read $h]
        close $h
        foreach line [split $text \n] {
            if {[regexp {^\s*define_(?:cell|qcrit)\s+(\S+)} $line -> c] && $c ni $names} { lappend names $c }
        }
        dict set out $f $names
    }
    return $out
}

proc scathe::cells::names {} {
    variable cells
    return [lsort [array names cells]]
}

proc scathe::cells::add_arc {cell from to timing_type sense when {side {}}} {
    variable arcs
    variable timing_types
    variable senses
    set c [get $cell]
    set pins [concat [dict get $c inputs] [dict get $c outputs]]
    foreach p [list $from $to] {
        if {$p ni $pins} { scathe_error 1307 "define_arc $cell: '$p' is not a pin of $cell (pins: $pins)." }
    }
    if {$timing_type ni $timing_types} {
        scathe_error 1308 "define_arc $cell: unknown -timing_type '$timing_type'."
    }
    if {$sense ne "" && $sense ni $senses} {
        scathe_error 1309 "define_arc $cell: unknown -timing_sense '$sense'; use one of: $senses."
    }
    if {[catch {dict size $side}]} { scathe_error 1310 "define_arc $cell: -side wants {pin level ...}, not '$side'." }
    dict for {p lvl} $side {
        if {$p ni [dict get $c inputs]} { scathe_error 1311 "define_arc $cell: -side pin '$p' is not an input of $cell." }
        if {$lvl ni {0 1}} { scathe_error 1312 "define_arc $cell: -side level of $p must be 0 or 1." }
    }
    set a [dict create cell $cell from $from to $to timing_type $timing_type timing_sense $sense when $when side $side]
    lappend arcs($cell) $a
    return $a
}

proc scathe::cells::arcs {cell} {
    variable arcs
    get $cell
    return $arcs($cell)
}

# The arcs of CELL whose "timing_type/to-pin" matches one of the globs in TYPES (a glob with no
# "/" matches any pin; "*" keeps all). Used to measure a subset of a cell's arcs.
proc scathe::cells::arcs_matching {cell types} {
    set keep {}
    foreach a [arcs $cell] {
        set key [dict get $a timing_type]/[dict get $a to]
        foreach ty $types {
            if {[string first / $ty] < 0} { append ty /* }
            if {[string match $ty $key]} { lappend keep $a; break }
        }
    }
    return $keep
}
