# Kit layer: prepare a cell's netlist from the kit into the cache folder (never in the kit).
#  - extracted view (default): the cell's subcircuit from asap7sc7p5t_28_<flavour>.sp plus the
#    parasitic PM_<cell>% subcircuits it instantiates; schematic view: the .cdl subcircuit.
#  - M instances renamed to N (OSDI devices must start with N), W= dropped (BSIM-CMG has none).
#  - resistors below 1 milliohm clamped to 10 milliohm (the kit's 1e-5 ohm resistors make the
#    operating point fail with NaN); mode "short" replaces them by 0 V sources instead, which
#    is the ideal reference the clamp is tested against.
#  - every p-device gets delvtrand={scathe_dvtp}, every n-device delvtrand={scathe_dvtn}, so a
#    deck sets the NBTI shift with two .param values (see ageing.tcl).
#  - port order is read from the subcircuit line (it differs between .sp and .cdl).

namespace eval scathe::netlist {
    variable index
    array set index {}
    variable clamp_below 1e-3
    variable clamp_to 0.01
    variable prep_version 1
    # clamp (default) | short (0 V sources: the ideal reference) | none (kit values, for tests)
    variable clamp_mode clamp
    # Planted-fault mutations for the landing check (empty in normal use).
    variable mutate {}
    # prepare's results by their inputs, with the size and mtime of the file written.
    variable memo
    array set memo {}
}

proc scathe::netlist::cell_name {base flavour} { return "${base}_ASAP7_75t_$flavour" }

# Join continuation lines and split the kit netlist into subcircuit blocks (cached per process).
proc scathe::netlist::load {path} {
    variable index
    if {[info exists index($path)]} { return }
    set f [open $path r]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set blocks [dict create]
    set cur ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cur $name
            set lines [list $line]
        } elseif {$cur ne "" && [regexp -nocase {^\.ends} $line]} {
            lappend lines $line
            dict set blocks $cur $lines
            set cur ""
        } elseif {$cur ne ""} {
            lappend lines $line
        }
    }
    set index($path) $blocks
}

proc scathe::netlist::has_cell {flavour view cell} {
    variable index
    set path [scathe::env::netlist $flavour $view]
    load $path
    return [dict exists $index($path) $cell]
}

# Rewrite one subcircuit block; returns {lines nclamped}.
proc scathe::netlist::rewrite {lines clamp mutate} {
    variable clamp_below
    variable clamp_to
    set out {}
    set nclamp 0
    foreach line $lines {
        # Drop Calibre's $X=.. $Y=.. $layer=.. annotations and full-line comments.
        regsub -all {\s\$\S*} $line "" line
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set c [string tolower [string index $line 0]]
        if {$c eq "m"} {
            set w [regexp -all -inline {\S+} $line]
            set name "N[string range [lindex $w 0] 1 end]"
            set model [lindex $w 5]
            set params {}
            foreach p [lrange $w 6 end] {
                if {[string match -nocase w=* $p]} continue
                lappend params $p
            }
            if {[dict exists $mutate length_x2] && [dict get $mutate length_x2] eq [lindex $w 0]} {
                # Planted fault for the landing check: one transistor's length doubled.
                set params [lmap p $params {
                    if {[regexp -nocase {^l=(.*)$} $p -> v]} { set p "l=[expr {2.0 * [scathe::netlist::spice_number $v]}]" } else { set p }
                }]
            }
            if {[string match -nocase pmos* $model]} {
                lappend params "delvtrand=\{scathe_dvtp\}"
            } elseif {[string match -nocase nmos* $model]} {
                lappend params "delvtrand=\{scathe_dvtn\}"
            } else {
                scathe_error 501 "device [lindex $w 0] has unknown model '$model'."
            }
            set line [join [concat [list $name] [lrange $w 1 5] $params] " "]
        } elseif {$c eq "r"} {
            set w [regexp -all -inline {\S+} $line]
            set v [spice_number [lindex $w 3]]
            if {$v < $clamp_below} {
                incr nclamp
                if {$clamp eq "short"} {
                    set line "V[lindex $w 0] [lindex $w 1] [lindex $w 2] 0"
                } elseif {$clamp eq "clamp"} {
                    set line "[join [lrange $w 0 2] " "] $clamp_to"
                }
            }
        }
        lappend out $line
    }
    return [list $out $nclamp]
}

proc scathe::netlist::spice_number {s} {
    set mult {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $s]} { return [expr {double($s)}] }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])} $s -> n u]} {
        return [expr {$n * [dict get $mult [string tolower $u]]}]
    }
    scathe_error 502 "cannot read SPICE number '$s'"
}

# prepare CELL ?-view extracted|schematic? ?-clamp clamp|short|none? ?-mutate dict?
# Returns dict: path ports subckt view flavour clamped source.
proc scathe::netlist::prepare {base args} {
    variable index
    variable prep_version
    variable clamp_mode
    variable mutate
    array set o [list -view [scathe::corner::get view] -flavour [scathe::corner::get flavour] \
        -clamp $clamp_mode -mutate $mutate]
    array set o $args
    set flavour $o(-flavour)
    set view $o(-view)
    set cell [cell_name $base $flavour]
    set src [scathe::env::netlist $flavour $view]
    # Same inputs and the written file untouched (size, mtime): the same result, without
    # rewriting the netlist again (every deck asks; the rewrite took ~6 ms of a ~15 ms deck).
    variable memo
    variable clamp_below
    variable clamp_to
    set mkey [list $src $cell $view $flavour $o(-clamp) $o(-mutate) $clamp_below $clamp_to $prep_version [scathe::env::cache_dir]]
    if {[info exists memo($mkey)]} {
        lassign $memo($mkey) res stamp
        set p [dict get $res path]
        if {[file exists $p] && [list [file size $p] [file mtime $p]] eq $stamp} { return $res }
    }
    load $src
    if {![dict exists $index($src) $cell]} {
        scathe_error 503 "cell $cell not found in the kit netlist $src"
    }
    set top [dict get $index($src) $cell]
    regexp -nocase {^\.subckt\s+\S+\s+(.*)$} [lindex $top 0] -> ports
    set ports [regexp -all -inline {\S+} $ports]
    set blocks {}
    if {$view eq "extracted"} {
        foreach name [dict keys $index($src)] {
            if {[string match "PM_${cell}%*" $name]} { lappend blocks $name }
        }
    }
    lappend blocks $cell
    set tag "${flavour}_${view}_$o(-clamp)"
    if {[dict size $o(-mutate)]} {
        append tag _mut[string range [sha2::sha256 -hex $o(-mutate)] 0 7]
    }
    set dir [file join [scathe::env::cache_dir] netlists $tag]
    set path [file join $dir $cell.sp]
    set total 0
    set body {}
    foreach b $blocks {
        lassign [rewrite [dict get $index($src) $b] $o(-clamp) $o(-mutate)] lines n
        incr total $n
        lappend body {*}$lines ""
    }
    set hdr [list \
        "* Scathe prepared netlist (generated copy; the kit is never edited), format $prep_version" \
        "* cell $cell, $view view, from [scathe::env::kit_shown $src]" \
        "* ports: $ports" \
        "* M->N renamed, W= dropped, resistors below 1 mOhm: $o(-clamp) ($total of them)" \
        "* NBTI: p-devices delvtrand=\{scathe_dvtp\}, n-devices delvtrand=\{scathe_dvtn\}"]
    if {[dict size $o(-mutate)]} { lappend hdr "* PLANTED FAULT: $o(-mutate)" }
    set text "[join $hdr \n]\n[join $body \n]\n"
    # Rewrite only when the content changes, atomically (temporary file then rename).
    if {![file exists $path] || [scathe::cache::read_file $path] ne $text} {
        scathe::cache::write_atomic $path $text
    }
    set res [dict create path $path ports $ports subckt $cell view $view flavour $flavour \
        clamped $total source $src]
    set memo($mkey) [list $res [list [file size $path] [file mtime $path]]]
    return $res
}

# Port order of a cell in the current view, read from its subcircuit line.
proc scathe::netlist::ports {base} {
    return [dict get [prepare $base] ports]
}
