# User commands of the Liberty writer: write_liberty (table files -> one .lib per cell) and
# merge_liberty (per-cell files -> one library per group and set). Neither runs ngspice.

define_cmd_args write_liberty {[-tables dir] [-out dir] [-set flavour_corner_age_stress] [-cells {CELL ...}]} \
    "Write build/liberty/<flavour>_<corner>_<age>_<stress>/<CELL>.lib from the table files under -tables (default build/tables), one complete library per cell; the header is the shipped library's. Returns the files written."
proc write_liberty {args} {
    parse_key_args write_liberty args keys {-tables -out -set -cells} flags {}
    check_argc write_liberty $args 0 0
    set tables [expr {[info exists keys(-tables)] ? $keys(-tables) : [file join $scathe::home build tables]}]
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home build liberty]}]
    set sets [expr {[info exists keys(-set)] ? [list $keys(-set)] : "*"}]
    set files {}
    foreach s $sets {
        foreach d [lsort [glob -nocomplain -types d -directory $tables $s]] {
            foreach f [lsort [glob -nocomplain -directory $d *.tcl]] {
                set cell [file rootname [file tail $f]]
                if {[info exists keys(-cells)] && $cell ni $keys(-cells)} continue
                set t [scathe::libwriter::read_table $f]
                if {[dict get $t cell] ne $cell} {
                    scathe_error 2030 "write_liberty: $f holds cell [dict get $t cell], not $cell."
                }
                if {[scathe::libwriter::set_name $t] ne [file tail $d]} {
                    scathe_error 2031 "write_liberty: $f is for [scathe::libwriter::set_name $t], not [file tail $d]."
                }
                lappend files [scathe::libwriter::write_cell $t $out]
            }
            # A per-cell file whose table is gone would be merged stale: remove it.
            if {![info exists keys(-cells)]} {
                foreach old [glob -nocomplain -directory [file join $out [file tail $d]] *.lib] {
                    if {[file normalize $old] ni [lmap x $files {file normalize $x}]} { file delete $old }
                }
            }
        }
    }
    if {![llength $files]} { scathe_error 2032 "write_liberty: no table files under $tables (set '$sets'); run char_timing first." }
    scathe::log::msg "write_liberty: [llength $files] files under $out"
    return $files
}

define_cmd_args merge_liberty {[-in dir] [-out dir]} \
    "Merge the per-cell files of each set under -in (default build/liberty) into build/lib/scathe_asap7_<GROUP>_<flavour>_<corner>_<age>_<stress>.lib. Returns the libraries written."
proc merge_liberty {args} {
    parse_key_args merge_liberty args keys {-in -out} flags {}
    check_argc merge_liberty $args 0 0
    set in [expr {[info exists keys(-in)] ? $keys(-in) : [file join $scathe::home build liberty]}]
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home build lib]}]
    set libs {}
    foreach d [lsort [glob -nocomplain -types d -directory $in *]] {
        lappend libs {*}[scathe::libwriter::merge $d $out]
    }
    if {![llength $libs]} { scathe_error 2033 "merge_liberty: no per-cell Liberty sets under $in; run write_liberty first." }
    return $libs
}

define_cmd_args report_accuracy {[-tables dir] [-flavour R|L|SL] [-corner TT|FF|SS] [-out dir]} \
    "Write reports/accuracy_<flavour>_<corner>.md and .png: per arc type the median and worst error of the fresh tables against the shipped NLDM over every table point (constraints under 5 ps in ps), text histograms, and the aged morning answer when aged tables exist. Returns the summary."
proc report_accuracy {args} {
    parse_key_args report_accuracy args keys {-tables -flavour -corner -out} flags {}
    check_argc report_accuracy $args 0 0
    set tables [expr {[info exists keys(-tables)] ? $keys(-tables) : [file join $scathe::home build tables]}]
    set fl [expr {[info exists keys(-flavour)] ? $keys(-flavour) : [scathe::corner::get flavour]}]
    set co [expr {[info exists keys(-corner)] ? $keys(-corner) : [scathe::corner::get corner]}]
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home reports]}]
    scathe::corner::vt $fl
    set r [scathe::accuracy::write_report $tables $fl $co $out]
    scathe::log::msg "report_accuracy: [dict get $r md]"
    return $r
}
