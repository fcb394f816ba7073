# Liberty writer: table files (docs/ARCHITECTURE.md "Table files") -> one Liberty file per cell,
# and the merge of those files into one library per (group, flavour, corner, age, stress).
# Never runs ngspice. Every number in a cell group comes from the table file; the shipped
# library gives only the header (units, thresholds, derate, PVT, templates, driver waveforms),
# copied back unchanged apart from its name, date, comment and revision.

namespace eval scathe::libwriter {
    # Attributes whose values Liberty writes as quoted strings; all others are written bare.
    variable quoted {function state_function internal_node related_pin when sdf_cond clocked_on
        next_state clear preset enable data_in table driver_waveform_rise driver_waveform_fall
        voltage_name three_state x_function related_bus_pins}
    # Table order inside a timing group.
    variable table_order {cell_rise rise_transition cell_fall fall_transition rise_constraint fall_constraint}
    variable stress_law "dVth_AC = dVth_DC * alpha^(1/6), alpha = 1 (DC), 0.5 (AC); reaction-diffusion, Bhardwaj et al. CICC 2006"
    variable groups_tried {SEQ INVBUF SIMPLE AO OA}
    variable membership
    array set membership {}
}

# ---- table files --------------------------------------------------------------------------

# Read a table file: a Tcl dict, with optional '#' comment lines and ';#' trailing comments.
proc scathe::libwriter::read_table {path} {
    if {![file readable $path]} { scathe_error 2001 "table file not found: $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^\s*#} $l]} continue
        regsub {;#.*$} $l "" l
        lappend lines $l
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} { scathe_error 2002 "table file $path is not a Tcl dict." }
    foreach k {cell flavour corner age stress kind pins timing} {
        if {![dict exists $text $k]} { scathe_error 2003 "table file $path has no '$k'." }
    }
    return $text
}

# Conditions a table was made at (corner::conditions: view, vdd, temp, card_compat): its own
# `conditions`; a table written before they were stored states them only in its meta's
# operating-point line (corner::parse_describe), which is read instead. A table that states
# neither is refused: its conditions are unknown.
proc scathe::libwriter::conditions {t} {
    if {[dict exists $t conditions]} { return [dict get $t conditions] }
    set d [scathe::corner::parse_describe [expr {[dict exists $t meta describe] ? [dict get $t meta describe] : ""}]]
    if {$d eq ""} {
        scathe_error 2024 "the table of [dict get $t cell] ([expr {[dict exists $t source] ? [dict get $t source] : "set [dict get $t flavour]_[dict get $t corner]"}]) does not state the conditions it was made at (no 'conditions', no operating point in its meta); run char_timing [dict get $t cell] again."
    }
    return [dict get $d conditions]
}

# Set name of a table: <flavour>_<corner>_<age>_<stress>, as chartiming::set_tag writes it:
# _ndevices (devices n), then one part per condition other than the corner's nominal
# (corner::condition_tag of the table's own conditions), then _fitted (key fitted: tables from
# fit_tables' fit, no ngspice).
proc scathe::libwriter::set_name {t} {
    set n [join [list [dict get $t flavour] [dict get $t corner] [dict get $t age] [dict get $t stress]] _]
    if {[dict exists $t devices] && [dict get $t devices] ne "p"} { append n _ndevices }
    append n [scathe::corner::condition_tag [conditions $t] [dict get $t flavour] [dict get $t corner]]
    if {[dict exists $t fitted]} { append n _fitted }
    return $n
}

# A table file read from its set folder <root>/<set>/<CELL>.tcl: it must hold CELL and its own
# set name (from its flavour, corner, age and conditions) must be the folder's, so a table made
# under other conditions (an older run at 150 C in the 25 C folder) is never read as this set.
proc scathe::libwriter::read_set_table {path} {
    set t [read_table $path]
    set cell [file rootname [file tail $path]]
    set dir [file tail [file dirname [file normalize $path]]]
    if {[dict get $t cell] ne $cell} {
        scathe_error 2030 "$path holds cell [dict get $t cell], not $cell."
    }
    if {[set_name $t] ne $dir} {
        scathe_error 2031 "$path belongs to set [set_name $t], not $dir (made at [scathe::corner::condition_text [conditions $t]]); run char_timing $cell again under the conditions of $dir."
    }
    return $t
}

# ---- header -------------------------------------------------------------------------------

# Shipped library group (SEQ, INVBUF, SIMPLE ...) that holds the cell, for flavour and corner.
proc scathe::libwriter::group_of {cell flavour corner} {
    variable groups_tried
    variable membership
    set key $cell,$flavour,$corner
    if {[info exists membership($key)]} { return $membership($key) }
    set full [scathe::netlist::cell_name $cell $flavour]
    foreach g $groups_tried {
        if {[catch {scathe::env::shipped_lib $g [scathe::corner::vt $flavour] $corner} path]} continue
        set text [scathe::liberty::read_text $path]
        if {[string first "cell ($full)" $text] >= 0} {
            set membership($key) $g
            return $g
        }
    }
    scathe_error 2004 "cell $full is in none of the shipped $flavour $corner libraries ($groups_tried); its header cannot be chosen."
}

proc scathe::libwriter::shipped_path {group flavour corner} {
    return [scathe::env::shipped_lib $group [scathe::corner::vt $flavour] $corner]
}

proc scathe::libwriter::library_name {group setname} {
    return scathe_asap7_${group}_$setname
}

# Body of the shipped header (the attributes and groups inside library(...) before the first
# cell), comments removed, with our name, date, comment and revision. Ends without the '}'.
# COND: the conditions of the tables (corner::conditions); where the supply or the temperature
# is not the header's nominal, the operating-point attributes state the real one (op_lines),
# and the library comment says so, and says "extrapolated" for a temperature outside the kit's
# range.
proc scathe::libwriter::header_body {group flavour corner libname date cond {fitted 0} {extra {}}} {
    set text [scathe::liberty::header_text [shipped_path $group $flavour $corner]]
    regsub -all {/\*.*?\*/} $text "" text
    if {![regexp -indices {library\s*\([^)]*\)\s*\{} $text m]} {
        scathe_error 2005 "shipped $group library has no library group."
    }
    set body [string range $text [expr {[lindex $m 1] + 1}] end]
    # header_text closes the group with a closing brace: drop it.
    set body [string trimright $body]
    if {[string index $body end] eq "\}"} { set body [string range $body 0 end-1] }
    set out {}
    foreach l [split $body \n] {
        if {[string trim $l] eq ""} continue
        if {[regexp {^\s*(comment|date|revision)\s*:} $l]} continue
        lappend out $l
    }
    set h [scathe::corner::header $group $flavour $corner]
    set out [op_lines $out $cond $h]
    set out [with_templates $out $extra]
    set what [expr {$fitted ? {fitted from a response surface over its own ngspice runs (see the file comment for the training grid)} : {from its own ngspice runs}}]
    set lead [list \
        "  comment : \"Scathe [set scathe::version] NLDM model $what at [op_text $cond $h]; header of $group copied from the shipped library\";" \
        "  date : \"$date\";" \
        "  revision : \"scathe-[set scathe::version]\";"]
    return "library ($libname) \{\n[join [concat $lead $out] \n]\n"
}

# Header LINES with the templates EXTRA (templates_text) after the last of the shipped ones, so
# each is defined before a table names it and beside the templates it stands for.
proc scathe::libwriter::with_templates {lines extra} {
    if {![dict size $extra]} { return $lines }
    set at -1
    set depth 0
    set in_tpl 0
    set i 0
    foreach l $lines {
        if {$depth == 0 && [regexp {^\s*(lu_table_template|power_lut_template)\s*\(} $l]} { set in_tpl 1 }
        incr depth [regexp -all {\{} $l]
        incr depth [expr {-[regexp -all {\}} $l]}]
        if {$in_tpl && $depth == 0} { set at $i; set in_tpl 0 }
        incr i
    }
    if {$at < 0} { set at [expr {[llength $lines] - 1}] }
    return [linsert $lines [expr {$at + 1}] {*}[templates_text $extra]]
}

# The operating point of COND in words, against the header H's nominal values: "VDD 0.7 V, 150 C
# (temperature outside the kit's -40..125 C: extrapolated)", "... (not the header's nominal
# 0.7 V)" where it differs.
proc scathe::libwriter::op_text {cond h} {
    set v [dict get $cond vdd]
    set t [dict get $cond temp]
    set s "VDD [num $v] V"
    if {abs($v - [dict get $h nom_voltage]) >= 1e-9} { append s " (not the shipped header's nominal [dict get $h nom_voltage] V)" }
    append s ", [num $t] C"
    if {abs($t - [dict get $h nom_temperature]) >= 1e-9} { append s " (not the shipped header's nominal [dict get $h nom_temperature] C)" }
    if {[scathe::corner::temp_flag $t] ne ""} { append s " (temperature outside the kit's -40..125 C: extrapolated)" }
    return $s
}

# Header lines with the operating point of COND where it is not the header H's nominal: supply
# (voltage_map VDD, nom_voltage, the operating condition's voltage, vih/vimax/voh/vomax),
# temperature (nom_temperature, the operating condition's temperature), and the operating
# condition's name in PVT_<V>V_<T>C form (PVT_0P7V_25C -> PVT_0P66V_150C, also in
# default_operating_conditions; a minus is written M: PVT_0P7V_M60C).
proc scathe::libwriter::op_lines {lines cond h} {
    set v [num [dict get $cond vdd]]
    set t [num [dict get $cond temp]]
    set vdd_off [expr {abs($v - [dict get $h nom_voltage]) >= 1e-9}]
    set temp_off [expr {abs($t - [dict get $h nom_temperature]) >= 1e-9}]
    set vname [string toupper [string map {. P} [format %g $v]]]V
    set tname [string toupper [string map {. P - M} [format %g $t]]]C
    set out {}
    foreach l $lines {
        if {$vdd_off} {
            regsub {^(\s*voltage_map\s*\(\s*VDD\s*,\s*)[^)]*\)} $l "\\1$v)" l
            regsub {^(\s*(nom_voltage|voltage|vih|vimax|voh|vomax)\s*:\s*)[0-9.eE+-]+\s*;} $l "\\1$v;" l
        }
        if {$temp_off} {
            regsub {^(\s*(nom_temperature|temperature)\s*:\s*)[0-9.eE+-]+\s*;} $l "\\1$t;" l
        }
        if {$vdd_off || $temp_off} { regsub -all {PVT_[0-9P]+V_[0-9PM]+C} $l "PVT_${vname}_$tname" l }
        lappend out $l
    }
    return $out
}

# Templates of a header by name -> dict (variables and indices).
proc scathe::libwriter::templates {group flavour corner} {
    return [dict get [scathe::liberty::header [shipped_path $group $flavour $corner]] templates]
}

# Header template to use for a table's template name. The same grid may be named differently
# in another group's header (delay_template_7x7 in SEQ, delay_template_7x7_x1 in INVBUF): then
# the template with the same variables and index lengths is taken.
proc scathe::libwriter::resolve_template {name tpls flavour corner} {
    if {[dict exists $tpls $name]} { return $name }
    set seq [templates SEQ $flavour $corner]
    if {[dict exists $seq $name]} {
        set want [dict get $seq $name]
        dict for {n d} $tpls {
            set same 1
            foreach k {kind variable_1 variable_2 variable_3 index_1 index_2 index_3} {
                set a [expr {[dict exists $want $k] ? [dict get $want $k] : ""}]
                set b [expr {[dict exists $d $k] ? [dict get $d $k] : ""}]
                if {$a ne $b} { set same 0; break }
            }
            if {$same} { return $n }
        }
    }
    scathe_error 2006 "template '$name' is not in the header (templates: [dict keys $tpls])."
}

# ---- templates of the grids written -------------------------------------------------------
# A table whose grid is not its header template's (the 3x3 sample grid, a custom -slews/-loads
# grid) names a template of its own grid: Yosys ABC's Liberty reader asserts that a table's
# index sizes equal its template's, where OpenSTA and read_liberty take the table's own indices.

# The index lists of a template or table, as written (num: %.6g), so that equal text is equal.
proc scathe::libwriter::grid_of {d twod} {
    set g [list [lmap x [dict get $d index_1] {num $x}]]
    if {$twod} { lappend g [lmap x [dict get $d index_2] {num $x}] }
    return $g
}

# Name of the template for a grid GRID ({index_1 ?index_2?}) that stands for the header template
# HNAME (definition TP): the header name without its size (delay_template_7x7_x1 ->
# delay_template), the grid's size (3x3; 3x1 for a 1-D table) and the first 8 hex digits of
# the sha256 of the definition's text (template_def_text), e.g. delay_template_3x3_1a2b3c4d.
# The same grid and variables give the same name in every file and every library.
proc scathe::libwriter::grid_template_name {hname tp grid} {
    set base [regsub {_[0-9]+x[0-9]+.*$} $hname ""]
    set size [llength [lindex $grid 0]]x[expr {[llength $grid] > 1 ? [llength [lindex $grid 1]] : 1}]
    set def [grid_template_def $tp $grid]
    return ${base}_${size}_[string range [sha2::sha256 -hex [template_def_text $def]] 0 7]
}

# Definition of the template of GRID: the header template TP's kind and variables, GRID's indices.
proc scathe::libwriter::grid_template_def {tp grid} {
    set d [dict create kind [dict get $tp kind]]
    foreach k {variable_1 variable_2 variable_3} { if {[dict exists $tp $k]} { dict set d $k [dict get $tp $k] } }
    foreach k {index_1 index_2} g $grid { if {$g ne ""} { dict set d $k $g } }
    return $d
}

# Canonical text of a template definition (kind, variables, indices as written), one line.
proc scathe::libwriter::template_def_text {d} {
    set o [dict get $d kind]
    foreach k {variable_1 variable_2 variable_3} { if {[dict exists $d $k]} { append o " $k=[dict get $d $k]" } }
    foreach k {index_1 index_2 index_3} { if {[dict exists $d $k]} { append o " $k=[join [lmap x [dict get $d $k] {num $x}] ,]" } }
    return $o
}

# Template of one table: {name def}. The header template the table names (resolve_template) when
# its grid is that template's (the full 7x7 grid: the shipped name); else another header
# template of the same kind and variables with the table's grid; else the grid's own template
# (grid_template_name), whose definition DEF the library header must carry.
proc scathe::libwriter::table_template {tb tpls flavour corner} {
    set hname [resolve_template [dict get $tb template] $tpls $flavour $corner]
    set tp [dict get $tpls $hname]
    set twod [dict exists $tp variable_2]
    set ix {}
    foreach k {index_1 index_2} {
        dict set ix $k [expr {[dict exists $tb $k] ? [dict get $tb $k] : ([dict exists $tp $k] ? [dict get $tp $k] : {})}]
    }
    set grid [grid_of $ix $twod]
    if {$grid eq [grid_of $tp $twod]} { return [list $hname $tp] }
    set want [grid_template_def $tp $grid]
    dict for {n d} $tpls {
        if {[dict exists $d index_1] && [template_def_text $d] eq [template_def_text $want]} { return [list $n $d] }
    }
    return [list [grid_template_name $hname $tp $grid] $want]
}

# Templates a cell's tables need beyond the header TPLS: dict name -> definition.
proc scathe::libwriter::cell_templates {t tpls} {
    set out {}
    foreach tg [dict get $t timing] {
        if {![dict exists $tg tables]} continue
        dict for {k tb} [dict get $tg tables] {
            if {![dict exists $tb template]} continue
            lassign [table_template $tb $tpls [dict get $t flavour] [dict get $t corner]] n d
            if {![dict exists $tpls $n]} { dict set out $n $d }
        }
    }
    return $out
}

# Liberty text of the templates EXTRA (dict name -> definition), between the markers the merge
# reads them back by.
proc scathe::libwriter::templates_text {extra} {
    if {![dict size $extra]} { return {} }
    set o [list "  /* scathe-templates-begin */"]
    dict for {n d} $extra {
        lappend o "  [dict get $d kind] ($n) \{"
        foreach k {variable_1 variable_2 variable_3} { if {[dict exists $d $k]} { lappend o "    $k : [dict get $d $k];" } }
        foreach k {index_1 index_2 index_3} { if {[dict exists $d $k]} { lappend o "    $k ([numlist [dict get $d $k]]);" } }
        lappend o "  \}"
    }
    lappend o "  /* scathe-templates-end */"
    return $o
}

# ---- cell group ---------------------------------------------------------------------------

proc scathe::libwriter::num {x} {
    if {![string is double -strict $x] || [string match -nocase *n* $x] && ![string match -nocase *e* $x]} {
        scathe_error 2007 "not a finite number in a table: '$x'"
    }
    return [format %.6g $x]
}

proc scathe::libwriter::attr {ind name value} {
    variable quoted
    if {$name in $quoted} { return "$ind$name : \"$value\";" }
    # A list of numbers (rise_capacitance_range {lo hi}) is a complex attribute.
    if {[llength $value] > 1 && [string is list $value]} {
        return "$ind$name ([join [lmap x $value {num $x}] {, }]);"
    }
    if {[string is double -strict $value]} { set value [num $value] }
    return "$ind$name : $value;"
}

proc scathe::libwriter::numlist {xs} {
    set o {}
    foreach x $xs { lappend o [num $x] }
    return "\"[join $o {, }]\""
}

# One table group (cell_rise ...) from {template .. index_1 .. index_2 .. values ..}.
proc scathe::libwriter::table_text {ind kind tb tpls flavour corner where} {
    foreach k {template values} {
        if {![dict exists $tb $k]} { scathe_error 2008 "$where $kind: no '$k'." }
    }
    lassign [table_template $tb $tpls $flavour $corner] tname tp
    set twod [dict exists $tp variable_2]
    set idx {}
    foreach k {index_1 index_2} {
        if {$k eq "index_2" && !$twod} continue
        set idx [expr {[dict exists $tb $k] ? [dict get $tb $k] : [dict get $tp $k]}]
        dict set ix $k $idx
    }
    set vals [dict get $tb values]
    set n1 [llength [dict get $ix index_1]]
    if {$twod} {
        set n2 [llength [dict get $ix index_2]]
        if {[llength $vals] != $n1} {
            scathe_error 2009 "$where $kind: [llength $vals] rows for $n1 index_1 values."
        }
        foreach r $vals {
            if {[llength $r] != $n2} { scathe_error 2009 "$where $kind: a row of [llength $r] values for $n2 index_2 values." }
        }
    } else {
        # A 1-D table may come as one row {{a b c}} or flat {a b c}.
        # ... or as one value per row {{a} {b} {c}}.
        if {[llength $vals] == 1 && [llength [lindex $vals 0]] > 1} { set vals [lindex $vals 0] }
        set vals [concat {*}$vals]
        if {[llength $vals] != $n1} { scathe_error 2009 "$where $kind: [llength $vals] values for $n1 index_1 values." }
        set vals [list $vals]
    }
    set o "$ind$kind ($tname) \{\n"
    append o "$ind  index_1 ([numlist [dict get $ix index_1]]);\n"
    if {$twod} { append o "$ind  index_2 ([numlist [dict get $ix index_2]]);\n" }
    set rows {}
    foreach r $vals { lappend rows "$ind    [numlist $r]" }
    append o "$ind  values ( \\\n[join $rows ", \\\n"] \\\n$ind  );\n"
    append o "$ind\}\n"
    return $o
}

proc scathe::libwriter::timing_text {ind tg tpls flavour corner cell} {
    variable table_order
    set where "$cell [dict get $tg pin] <- [dict get $tg related_pin] [dict get $tg timing_type]"
    set o "$ind[string trimright "timing () \{"]\n"
    append o [attr "$ind  " related_pin [dict get $tg related_pin]] \n
    foreach k {timing_sense timing_type when sdf_cond} {
        if {[dict exists $tg $k] && [dict get $tg $k] ne ""} { append o [attr "$ind  " $k [dict get $tg $k]] \n }
    }
    set tabs [dict get $tg tables]
    dict for {k v} $tabs {
        if {$k ni $table_order} { scathe_error 2010 "$where: unknown table '$k' (Liberty names: $table_order)." }
    }
    if {![dict size $tabs]} { scathe_error 2011 "$where: no tables." }
    foreach k $table_order {
        if {[dict exists $tabs $k]} { append o [table_text "$ind  " $k [dict get $tabs $k] $tpls $flavour $corner $where] }
    }
    append o "$ind\}\n"
    return $o
}

# Normalise a state group: {var1 A var2 B key val ...} or {A B key val ...} -> {vars {A B} attrs {...}}.
proc scathe::libwriter::state_group {body} {
    if {[dict exists $body var1]} {
        set vars [list [dict get $body var1] [dict get $body var2]]
        set body [dict remove $body var1 var2]
    } else {
        set vars [lrange $body 0 1]
        set body [lrange $body 2 end]
    }
    return [list $vars $body]
}

# Liberty text of one cell from a table dict, with the header's templates.
proc scathe::libwriter::cell_text {t tpls} {
    set cell [dict get $t cell]
    set flavour [dict get $t flavour]
    set corner [dict get $t corner]
    set full [scathe::netlist::cell_name $cell $flavour]
    set pins [dict get $t pins]
    set o "  cell ($full) \{\n"
    if {![dict exists $t area]} { scathe_error 2012 "$cell: no area (the LEF cell size)." }
    append o [attr "    " area [dict get $t area]] \n
    # clock_gating_integrated_cell: a bare value or {value V}.
    set icg ""
    if {[dict exists $t clock_gating_integrated_cell]} {
        set icg [dict get $t clock_gating_integrated_cell]
        if {[llength $icg] == 2 && [lindex $icg 0] eq "value"} { set icg [lindex $icg 1] }
        append o [attr "    " clock_gating_integrated_cell $icg] \n
    }
    append o "    pg_pin (VDD) \{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    \}\n"
    append o "    pg_pin (VSS) \{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    \}\n"
    # State groups.
    set extra_pin_attrs {}
    set internal {}
    foreach g {ff latch} {
        if {![dict exists $t $g]} continue
        lassign [state_group [dict get $t $g]] vars body
        append o "    $g ([join $vars ,]) \{\n"
        dict for {k v} $body { append o [attr "      " $k $v] \n }
        append o "    \}\n"
    }
    if {[dict exists $t statetable]} {
        set st [dict get $t statetable]
        foreach k {inputs outputs table} {
            if {![dict exists $st $k]} { scathe_error 2013 "$cell: statetable has no '$k'." }
        }
        set table [regsub -all {\s*,\s*} [string trim [dict get $st table]] " , "]
        append o "    statetable (\"[dict get $st inputs]\", \"[dict get $st outputs]\") \{\n"
        append o "      table : \"$table\";\n    \}\n"
        if {[dict exists $st internal_node]} { lappend internal [dict get $st internal_node] }
        foreach k {clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin clock_gate_out_pin} {
            if {[dict exists $st $k]} { dict set extra_pin_attrs [dict get $st $k] $k true }
        }
    }
    foreach n $internal {
        if {[dict exists $pins $n]} continue
        append o "    pin ($n) \{\n      direction : internal;\n      internal_node : \"$n\";\n    \}\n"
    }
    # Timing groups by the pin they belong to.
    set by_pin {}
    foreach tg [dict get $t timing] {
        foreach k {pin related_pin timing_type tables} {
            if {![dict exists $tg $k]} { scathe_error 2014 "$cell: a timing entry has no '$k'." }
        }
        set p [dict get $tg pin]
        if {![dict exists $pins $p]} { scathe_error 2015 "$cell: timing on '$p', which is not a pin ([dict keys $pins])." }
        if {![dict exists $pins [dict get $tg related_pin]]} {
            scathe_error 2015 "$cell: related_pin '[dict get $tg related_pin]' is not a pin ([dict keys $pins])."
        }
        dict lappend by_pin $p $tg
    }
    # Outputs first, as the shipped libraries do.
    set order {}
    foreach want {output input} {
        dict for {p a} $pins {
            set dir [expr {[dict exists $a direction] ? [dict get $a direction] : ""}]
            if {$dir eq ""} { scathe_error 2016 "$cell: pin $p has no direction." }
            if {($want eq "output") == ($dir ne "input")} { lappend order $p }
        }
    }
    foreach p $order {
        set a [dict get $pins $p]
        if {[dict exists $extra_pin_attrs $p]} { set a [dict merge $a [dict get $extra_pin_attrs $p]] }
        # A function of a statetable's internal node is Liberty's state_function (as in ICGx2).
        if {[dict exists $a function]} {
            foreach n $internal {
                if {[regexp "\\m$n\\M" [dict get $a function]]} {
                    set a [dict remove [dict set a state_function [dict get $a function]] function]
                    break
                }
            }
        }
        if {[dict get $a direction] eq "input"} {
            foreach k {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $a $k]} { scathe_error 2017 "$cell: input pin $p has no measured $k." }
            }
        }
        append o "    pin ($p) \{\n"
        # direction first, then the rest in the table file's order.
        append o [attr "      " direction [dict get $a direction]] \n
        dict for {k v} [dict remove $a direction] { append o [attr "      " $k $v] \n }
        if {[dict exists $by_pin $p]} {
            foreach tg [dict get $by_pin $p] {
                append o [timing_text "      " $tg $tpls $flavour $corner $cell]
            }
        }
        append o "    \}\n"
    }
    append o "  \}\n"
    return $o
}

# ---- files --------------------------------------------------------------------------------

proc scathe::libwriter::now {} { return [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"] }

# What a file's header comment states, from a table's meta and set.
proc scathe::libwriter::provenance {t} {
    variable stress_law
    set m [expr {[dict exists $t meta] ? [dict get $t meta] : {}}]
    set d [dict create cell [dict get $t cell] \
        ngspice [expr {[dict exists $m ngspice] ? [dict get $m ngspice] : "unknown"}] \
        corner "[dict get $t flavour] [dict get $t corner]" \
        describe [expr {[dict exists $m describe] ? [dict get $m describe] : ""}] \
        card [expr {[dict exists $m card] ? [dict get $m card] : ""}] \
        age [dict get $t age] stress [dict get $t stress] \
        age_describe [expr {[dict exists $m age] ? [dict get $m age] : ""}] \
        stress_law [expr {[dict exists $m stress_law] ? [dict get $m stress_law] : $stress_law}] \
        criterion [expr {[dict exists $m criterion] ? [dict get $m criterion] : "none (no constraint arcs)"}]]
    dict set d conditions [conditions $t]
    if {[dict exists $m synthetic]} { dict set d synthetic [dict get $m synthetic] }
    if {[dict exists $m fitted]} { dict set d fitted [dict get $m fitted] }
    return $d
}

proc scathe::libwriter::comment_block {provs date libname} {
    set uniq {}
    foreach p $provs {
        foreach k {ngspice corner describe card age stress age_describe stress_law criterion synthetic fitted} {
            if {[dict exists $p $k] && [dict get $p $k] ne ""} {
                set v [dict get $p $k]
                if {![dict exists $uniq $k] || $v ni [dict get $uniq $k]} { dict lappend uniq $k $v }
            }
        }
    }
    set cells {}
    foreach p $provs { lappend cells [dict get $p cell] }
    set o "/*\n  $libname: written by Scathe [set scathe::version] on $date\n"
    if {[dict exists $uniq fitted]} {
        append o "  FITTED: every table value is evaluated from fit_tables' response-surface fit of\n"
        append o "  Scathe's own ngspice runs at the training grid below; no ngspice ran for this file.\n"
        append o "  The header (units, thresholds,\n"
    } else {
        append o "  Every table value is from Scathe's own ngspice runs; the header (units, thresholds,\n"
    }
    append o "  derate, PVT, templates, driver waveforms) is the shipped library's, unchanged.\n"
    foreach {k label} {ngspice "ngspice version" corner "corner" describe "operating point" card "model card" age "age"
                       stress "stress" age_describe "ageing" stress_law "stress law"
                       criterion "constraint criterion" synthetic "SYNTHETIC" fitted "fitted"} {
        if {[dict exists $uniq $k]} {
            foreach v [dict get $uniq $k] { append o [format "  %-20s %s\n" "$label:" [string map [list "*/" "* /"] $v]] }
        }
    }
    append o "  cells: [join $cells { }]\n*/\n"
    # Machine-readable provenance for the merge step.
    foreach p $provs { append o "/* scathe-provenance [string map [list "*/" "* /"] $p] */\n" }
    return $o
}

proc scathe::libwriter::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
    return $path
}

# write_cell TABLE_DICT OUTROOT -> path of build/liberty/<set>/<CELL>.lib (a complete library).
proc scathe::libwriter::write_cell {t outroot} {
    set flavour [dict get $t flavour]
    set corner [dict get $t corner]
    set group [group_of [dict get $t cell] $flavour $corner]
    set setname [set_name $t]
    set date [now]
    set libname [library_name $group $setname]
    set tpls [templates $group $flavour $corner]
    set body [cell_text $t $tpls]
    set p [provenance $t]
    dict set p group $group
    set text "[comment_block [list $p] $date $libname][header_body $group $flavour $corner $libname $date [dict get $p conditions] [dict exists $p fitted] [cell_templates $t $tpls]]"
    append text "  /* scathe-cell-begin [dict get $t cell] */\n$body  /* scathe-cell-end */\n\}\n"
    return [write_atomic [file join $outroot $setname [dict get $t cell].lib] $text]
}

# merge DIR OUTDIR -> list of merged libraries, one per group, named
# scathe_asap7_<GROUP>_<flavour>_<corner>_<age>_<stress>.lib.
proc scathe::libwriter::merge {dir outdir} {
    set files [lsort [glob -nocomplain -directory $dir *.lib]]
    if {![llength $files]} { scathe_error 2020 "merge: no per-cell Liberty files in $dir." }
    set setname [file tail [file normalize $dir]]
    set by_group {}
    foreach f $files {
        set text [scathe::liberty::read_text $f]
        if {![regexp {/\* scathe-provenance (.*?) \*/} $text -> p]} {
            scathe_error 2021 "merge: $f was not written by write_liberty (no provenance line)."
        }
        if {![regexp {/\* scathe-cell-begin \S+ \*/\n(.*)  /\* scathe-cell-end \*/} $text -> body]} {
            scathe_error 2022 "merge: $f has no cell block."
        }
        dict lappend by_group [dict get $p group] [list $p $body [file_templates $f $text]]
    }
    set out {}
    set date [now]
    dict for {group items} $by_group {
        set provs {}
        set bodies ""
        set extra {}
        set from {}
        foreach it $items {
            lassign $it p body tp
            lappend provs $p
            append bodies $body
            # One definition per template name: the same grid from several cells is written once.
            dict for {n d} $tp {
                if {[dict exists $extra $n] && [template_def_text [dict get $extra $n]] ne [template_def_text $d]} {
                    scathe_error 2025 "merge: template $n is defined differently in the files of [dict get $from $n] ([template_def_text [dict get $extra $n]]) and [dict get $p cell] ([template_def_text $d]) in $dir; write_liberty them again."
                }
                dict set extra $n $d
                if {![dict exists $from $n]} { dict set from $n [dict get $p cell] }
            }
        }
        set p0 [lindex $provs 0]
        lassign [dict get $p0 corner] flavour corner
        check_tables $bodies [templates $group $flavour $corner] $extra $dir
        foreach p $provs {
            foreach k {conditions corner} {
                if {![dict exists $p $k]} { scathe_error 2021 "merge: the per-cell file of [dict get $p cell] in $dir does not state its $k; write_liberty it again." }
            }
            set diff [scathe::corner::condition_diff [dict get $p conditions] [dict get $p0 conditions]]
            if {$diff ne "" || [dict get $p corner] ne [dict get $p0 corner]} {
                scathe_error 2023 "merge: $dir mixes conditions: [dict get $p cell] at [dict get $p corner]: $diff (as [dict get $p0 cell]: [dict get $p0 corner]); one library holds one operating point."
            }
        }
        set libname [library_name $group $setname]
        set text "[comment_block $provs $date $libname][header_body $group $flavour $corner $libname $date [dict get $p0 conditions] [dict exists $p0 fitted] $extra]$bodies\}\n"
        lappend out [write_atomic [file join $outdir $libname.lib] $text]
    }
    return $out
}

# Templates a per-cell file PATH (text TEXT) defines beyond its header's (templates_text's block):
# dict name -> definition.
proc scathe::libwriter::file_templates {path text} {
    if {![regexp {/\* scathe-templates-begin \*/(.*?)/\* scathe-templates-end \*/} $text -> block]} { return {} }
    set out {}
    foreach g [dict get [scathe::liberty::parse $block] groups] {
        set a [dict get $g attrs]
        set d [dict create kind [dict get $g type]]
        foreach k {variable_1 variable_2 variable_3} { if {[dict exists $a $k]} { dict set d $k [dict get $a $k] } }
        foreach k {index_1 index_2 index_3} { if {[dict exists $a $k]} { dict set d $k [scathe::liberty::numbers [lindex [dict get $a $k] 0]] } }
        if {[dict exists $out [dict get $g args]]} { scathe_error 2025 "merge: $path defines template [dict get $g args] twice." }
        dict set out [dict get $g args] $d
    }
    return $out
}

# Every table in the cell groups BODIES names a template of the header TPLS or of EXTRA whose
# indices are the table's own; a per-cell file written without its grid's template (an older
# writer: a 3x3 table under delay_template_7x7) is refused, as Yosys ABC would abort on it.
proc scathe::libwriter::check_tables {bodies tpls extra dir} {
    variable table_order
    set all [dict merge $tpls $extra]
    set re {\m(TABLES)\s*\(([^)]*)\)\s*\{\s*index_1\s*\("([^"]*)"\);(?:\s*index_2\s*\("([^"]*)"\);)?}
    set re [string map [list TABLES [join $table_order |]] $re]
    set seen {}
    foreach {- kind name i1 i2} [regexp -all -inline $re $bodies] {
        set key $name|$i1|$i2
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        set name [string trim $name]
        set grid [list [lmap x [scathe::liberty::numbers $i1] {num $x}]]
        if {$i2 ne ""} { lappend grid [lmap x [scathe::liberty::numbers $i2] {num $x}] }
        if {![dict exists $all $name]} {
            scathe_error 2026 "merge: a $kind table in $dir names template $name, which neither the header nor any per-cell file defines; write_liberty again."
        }
        set d [dict get $all $name]
        if {$grid ne [grid_of $d [dict exists $d index_2]]} {
            scathe_error 2026 "merge: a $kind table in $dir has index_1 ($i1)[expr {$i2 ne "" ? " index_2 ($i2)" : ""}] but names template $name ([template_def_text $d]); write_liberty again (a table names the template of its own grid)."
        }
    }
}
