# Liberty reading: the shipped library's header (units, thresholds, derate, PVT, index grids,
# normalized_driver_waveform) and, for accuracy reports and tests only, its tables as a reference.
# Nothing read here is ever written into a Scathe table.

namespace eval scathe::liberty {
    variable parsed
    array set parsed {}
}

proc scathe::liberty::read_text {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    if {[string match *.gz $path]} { set data [zlib gunzip $data] }
    return [encoding convertfrom utf-8 $data]
}

# Parse Liberty text into a tree. A node is a dict: type, args, attrs (name -> value or list
# of values for complex attributes), groups (list of child nodes).
proc scathe::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\r?\n} $text " " text
    set stack [list [dict create type root args {} attrs {} groups {}]]
    set i 0
    set n [string length $text]
    set re_group {\A\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\(([^)]*)\)\s*\{}
    set re_simple {\A\s*([A-Za-z_][A-Za-z0-9_.]*)\s*:\s*("[^"]*"|[^;\n"]*)[ \t]*;?}
    set re_complex {\A\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\(((?:[^()"]|"[^"]*")*)\)\s*;?}
    set re_close {\A\s*\}\s*;?}
    while {$i < $n} {
        set rest [string range $text $i [expr {$i + 200000}]]
        if {[regexp $re_close $rest m]} {
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $node
            lset stack end $parent
        } elseif {[regexp $re_group $rest m name gargs]} {
            lappend stack [dict create type $name args [string trim [string map {\" ""} $gargs]] attrs {} groups {}]
        } elseif {[regexp $re_simple $rest m name value]} {
            set node [lindex $stack end]
            dict set node attrs $name [string trim $value \"]
            lset stack end $node
        } elseif {[regexp $re_complex $rest m name value]} {
            set vals {}
            foreach {all q} [regexp -all -inline {"([^"]*)"} $value] { lappend vals $q }
            if {![llength $vals]} { set vals [list [string trim $value]] }
            # A complex attribute may repeat (voltage_map): keep every occurrence, in order.
            set node [lindex $stack end]
            set prev [expr {[dict exists $node attrs $name] ? [dict get $node attrs $name] : {}}]
            dict set node attrs $name [linsert $prev end $vals]
            lset stack end $node
        } elseif {[string trim $rest] eq ""} {
            break
        } else {
            scathe_error 301 "Liberty parse error near: [string range $rest 0 80]"
        }
        incr i [string length $m]
    }
    return [lindex $stack 0]
}

# Text of the library up to its first cell group: the header.
proc scathe::liberty::header_text {path} {
    set text [read_text $path]
    set k [regexp -indices -inline {\n\s*cell\s*\(} $text]
    if {[llength $k]} { set text "[string range $text 0 [lindex $k 0 0]]\}\n" }
    return $text
}

proc scathe::liberty::numbers {s} { return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s] }

# Header dict of a shipped library.
proc scathe::liberty::header {path} {
    variable parsed
    if {[info exists parsed(h,$path)]} { return $parsed(h,$path) }
    set root [parse [header_text $path]]
    set lib [lindex [dict get $root groups] 0]
    set a [dict get $lib attrs]
    set h [dict create path $path library [dict get $lib args]]
    foreach k {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
               nom_voltage nom_temperature nom_process delay_model default_max_transition
               in_place_swap_mode default_fanout_load default_output_pin_cap
               default_cell_leakage_power revision} {
        if {[dict exists $a $k]} { dict set h $k [dict get $a $k] }
    }
    foreach k {capacitive_load_unit voltage_map} {
        if {[dict exists $a $k]} { dict set h $k [dict get $a $k] }
    }
    set templates {}
    set waves {}
    foreach g [dict get $lib groups] {
        set t [dict get $g type]
        set ga [dict get $g attrs]
        if {$t in {lu_table_template power_lut_template}} {
            set d [dict create kind $t]
            foreach k {variable_1 variable_2 variable_3} {
                if {[dict exists $ga $k]} { dict set d $k [dict get $ga $k] }
            }
            foreach k {index_1 index_2 index_3} {
                if {[dict exists $ga $k]} { dict set d $k [numbers [lindex [dict get $ga $k] 0]] }
            }
            dict set templates [dict get $g args] $d
        } elseif {$t eq "normalized_driver_waveform"} {
            # Named PreDriver...:rise / :fall waveforms, and an unnamed library default.
            if {[dict exists $ga driver_waveform_name]} {
                set name [dict get $ga driver_waveform_name]
                set dir [expr {[string match *fall $name] ? "fall" : "rise"}]
            } else {
                set name ""
                set dir default
            }
            set rows {}
            foreach r [lindex [dict get $ga values] 0] { lappend rows [numbers $r] }
            dict set waves $dir [dict create name $name \
                slews [numbers [lindex [dict get $ga index_1] 0]] \
                voltages [numbers [lindex [dict get $ga index_2] 0]] times $rows]
        } elseif {$t in {operating_conditions input_voltage output_voltage}} {
            dict set h $t [dict get $g args] $ga
        }
    }
    dict set h templates $templates
    dict set h driver_waveform $waves
    set parsed(h,$path) $h
    return $h
}

# Scale of the library's time and capacitance units, in s and F.
proc scathe::liberty::time_scale {h} {
    return [scathe::units::parse_quantity [dict get $h time_unit] s liberty]
}
proc scathe::liberty::cap_scale {h} {
    lassign [split [lindex [dict get $h capacitive_load_unit] 0] ,] num u
    set u [string trim $u]
    return [expr {$num * [scathe::units::parse_quantity 1[string map {ff fF pf pF} $u] F liberty]}]
}

# Whole-library tree (cached per process). For reference reading only.
proc scathe::liberty::tree {path} {
    variable parsed
    if {![info exists parsed(t,$path)]} { set parsed(t,$path) [parse [read_text $path]] }
    return $parsed(t,$path)
}

proc scathe::liberty::find_groups {node type {arg "*"}} {
    set out {}
    foreach g [dict get $node groups] {
        if {[dict get $g type] eq $type && [string match $arg [dict get $g args]]} { lappend out $g }
    }
    return $out
}

# Timing groups of a shipped library's CELL/PIN related to RELATED with timing type TT (no
# timing_type: combinational), in file order, as {when group} pairs (when "" for an unconditional
# group); {} when the cell or pin is not there. For reference reading only.
proc scathe::liberty::timing_groups {path cell pin related tt} {
    set lib [lindex [dict get [tree $path] groups] 0]
    set c [lindex [find_groups $lib cell $cell] 0]
    if {$c eq ""} { return {} }
    set p [lindex [find_groups $c pin $pin] 0]
    if {$p eq ""} { return {} }
    set out {}
    foreach tg [find_groups $p timing] {
        set ta [dict get $tg attrs]
        if {![dict exists $ta related_pin] || [dict get $ta related_pin] ne $related} continue
        set t [expr {[dict exists $ta timing_type] ? [dict get $ta timing_type] : "combinational"}]
        if {$t ne $tt} continue
        lappend out [list [expr {[dict exists $ta when] ? [dict get $ta when] : ""}] $tg]
    }
    return $out
}

# Reference table from a shipped library: returns dict {index_1 .. index_2 .. values {{row} ..}}
# for cell/pin, timing group selected by related_pin and timing_type, table name (cell_rise ...).
proc scathe::liberty::ref_table {path cell pin related timing_type table} {
    set lib [lindex [dict get [tree $path] groups] 0]
    set c [lindex [find_groups $lib cell $cell] 0]
    if {$c eq ""} { scathe_error 302 "cell $cell not in $path" }
    set p [lindex [find_groups $c pin $pin] 0]
    if {$p eq ""} { scathe_error 303 "pin $pin of $cell not in $path" }
    foreach tg [find_groups $p timing] {
        set ta [dict get $tg attrs]
        if {[dict get $ta related_pin] ne $related} continue
        set tt [expr {[dict exists $ta timing_type] ? [dict get $ta timing_type] : "combinational"}]
        if {$tt ne $timing_type} continue
        set tb [lindex [find_groups $tg $table] 0]
        if {$tb eq ""} continue
        set ba [dict get $tb attrs]
        set rows {}
        foreach r [lindex [dict get $ba values] 0] { lappend rows [numbers $r] }
        set d [dict create values $rows]
        foreach k {index_1 index_2} {
            if {[dict exists $ba $k]} { dict set d $k [numbers [lindex [dict get $ba $k] 0]] }
        }
        return $d
    }
    scathe_error 304 "no $timing_type $table table for $cell $pin related to $related in $path"
}

# Pin attribute from the shipped library (reference only), e.g. capacitance.
proc scathe::liberty::ref_pin_attr {path cell pin attr} {
    set lib [lindex [dict get [tree $path] groups] 0]
    set c [lindex [find_groups $lib cell $cell] 0]
    set p [lindex [find_groups $c pin $pin] 0]
    return [dict get [dict get $p attrs] $attr]
}
