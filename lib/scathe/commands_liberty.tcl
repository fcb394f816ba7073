# User commands of the Liberty writer: write_liberty (table files -> one .lib per cell) and
# merge_liberty (per-cell files -> one library per group and set). Neither runs ngspice.

define_cmd_args write_liberty {[-tables dir] [-out dir] [-set flavour_corner_age_stress] [-cells {CELL ...}] [-fitted [-fit_dir dir] [-lib dir] [-extrapolate]]} \
    "Write -out (default build/liberty)/<set>/<CELL>.lib, one complete library per cell (the header is the shipped library's), from the table files char_timing wrote in every set folder under -tables (default build/tables; <set> is e.g. R_TT_fresh_dc), or in the set -set only, and of the cells -cells only. A cell of -cells with no table file in those sets is an error that names the cells that have one. Without -cells, a per-cell file whose table file is gone is removed (merge_liberty would merge it stale). Runs no ngspice. Every table names a template of its own grid: the header's where the grid is the header template's (the full 7x7 grid), else one written into the header beside the shipped ones, named by kind, size and a hash of its indices (delay_template_3x3_<8 hex>), as Yosys ABC wants. Returns the files written. With -fitted: no ngspice run and no measured table; the tables of each cell (-cells, default every <CELL>.tables.fit under -fit_dir, default build/liberty/<flavour>_<corner>_fit, written by fit_tables) are evaluated at the current age (set_age, applied shift) and supply (set_corner -voltage) and written as table files under -tables (default build/fit/tables)/<set>_fitted/, per-cell Liberty under -out/<set>_fitted/ and the merged library -lib (default build/lib)/scathe_asap7_<GROUP>_<flavour>_<corner>_<age>_<stress>(_<VDD>)_fitted.lib, whose header states the supply; every output says fitted and names the training grid. Outside the training box it refuses (error 1812) unless -extrapolate, then it says extrapolated with the distance. Returns a dict {tables libs merged status text}."
proc write_liberty {args} {
    parse_key_args write_liberty args keys {-tables -out -set -cells -fit_dir -lib} flags {-fitted -extrapolate}
    check_argc write_liberty $args 0 0
    # Folders read: -tables without -fitted (with it, -tables is written), -fit_dir with it.
    set read [expr {$flags(-fitted) ? "-fit_dir" : "-tables"}]
    if {[info exists keys($read)]} { scathe::cmd::need_dir write_liberty $read $keys($read) }
    if {$flags(-fitted)} {
        if {[info exists keys(-set)]} { scathe_error 2034 "write_liberty: -set names measured table sets; -fitted writes the set of the current age and supply." }
        set fdir [expr {[info exists keys(-fit_dir)] ? $keys(-fit_dir) : [scathe::fittab::default_fit_dir]}]
        set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : {}}]
        set tables [expr {[info exists keys(-tables)] ? $keys(-tables) : [file join $scathe::home build fit tables]}]
        set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home build liberty]}]
        set lib [expr {[info exists keys(-lib)] ? $keys(-lib) : [file join $scathe::home build lib]}]
        return [scathe::fittab::write_liberty $fdir $cells $flags(-extrapolate) $tables $out $lib]
    }
    foreach k {-fit_dir -lib} { if {[info exists keys($k)]} { scathe_error 2035 "write_liberty: $k is an option of write_liberty -fitted." } }
    if {$flags(-extrapolate)} { scathe_error 2035 "write_liberty: -extrapolate is an option of write_liberty -fitted." }
    set tables [expr {[info exists keys(-tables)] ? $keys(-tables) : [file join $scathe::home build tables]}]
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home build liberty]}]
    set sets [expr {[info exists keys(-set)] ? [list $keys(-set)] : "*"}]
    set dirs [lsort [glob -nocomplain -types d -directory $tables $sets]]
    if {![llength $dirs]} {
        set have [lmap d [lsort [glob -nocomplain -types d -directory $tables *]] {file tail $d}]
        if {![llength $have]} { scathe_error 2032 "write_liberty: no table sets under $tables; run char_timing first." }
        scathe_error 2032 "write_liberty: no table set '$sets' under $tables (sets there: [join $have {, }])."
    }
    if {[info exists keys(-cells)]} { scathe::libwriter::check_cells_have_tables $keys(-cells) $dirs }
    set files {}
    foreach d $dirs {
        foreach f [lsort [glob -nocomplain -directory $d *.tcl]] {
            set cell [file rootname [file tail $f]]
            if {[info exists keys(-cells)] && $cell ni $keys(-cells)} continue
            set t [scathe::libwriter::read_set_table $f]
            lappend files [scathe::libwriter::write_cell $t $out]
        }
        # A per-cell file whose table is gone would be merged stale: remove it.
        if {![info exists keys(-cells)]} {
            foreach old [glob -nocomplain -directory [file join $out [file tail $d]] *.lib] {
                if {[file normalize $old] ni [lmap x $files {file normalize $x}]} { file delete $old }
            }
        }
    }
    if {![llength $files]} { scathe_error 2032 "write_liberty: no table files in [join [lmap d $dirs {file tail $d}] {, }] under $tables; run char_timing first." }
    scathe::log::msg "write_liberty: [llength $files] files under $out"
    return $files
}

# Error 2036 unless every cell of CELLS has a table file in one of the set folders DIRS: names
# the sets looked at, the cells that have tables there, and whether the name is a cell at all.
proc scathe::libwriter::check_cells_have_tables {cells dirs} {
    set have {}
    foreach d $dirs {
        foreach f [glob -nocomplain -directory $d *.tcl] { lappend have [file rootname [file tail $f]] }
    }
    set have [lsort -unique $have]
    set known [lsort -unique [concat [scathe::cells::names] {*}[dict values [scathe::cells::catalogue]]]]
    foreach c $cells {
        if {$c in $have} continue
        set where "[join [lmap d $dirs {file tail $d}] {, }] under [file dirname [lindex $dirs 0]]"
        set what [expr {$c in $known ? "char_timing $c under that corner and age writes it" \
                                      : "'$c' is not a cell of cells/*.tcl nor one defined with define_cell"}]
        set list [expr {[llength $have] ? [join $have {, }] : "none"}]
        scathe_error 2036 "write_liberty: no table file for $c in set(s) $where ($what). Cells with tables there: $list."
    }
}

define_cmd_args merge_liberty {[-in dir] [-out dir]} \
    "Merge the per-cell files of each set folder under -in (default build/liberty; folders without .lib files are skipped) into one library per cell group (SEQ, INVBUF, SIMPLE, ...: the shipped library that holds the cell): -out (default build/lib)/scathe_asap7_<GROUP>_<set>.lib, e.g. scathe_asap7_SEQ_R_TT_fresh_dc.lib. A set whose files differ in corner or conditions (supply, temperature, view, card) is an error. The templates of the files' own grids are written once each; a table whose indices are not its template's (a file from a writer without grid templates) or one template name defined differently in two files is an error. Returns the libraries written."
proc merge_liberty {args} {
    parse_key_args merge_liberty args keys {-in -out} flags {}
    check_argc merge_liberty $args 0 0
    if {[info exists keys(-in)]} { scathe::cmd::need_dir merge_liberty -in $keys(-in) }
    set in [expr {[info exists keys(-in)] ? $keys(-in) : [file join $scathe::home build liberty]}]
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home build lib]}]
    set libs {}
    foreach d [lsort [glob -nocomplain -types d -directory $in *]] {
        # A folder with no per-cell Liberty (the fits' <flavour>_<corner>_fit) is not a set.
        if {![llength [glob -nocomplain -directory $d *.lib]]} continue
        lappend libs {*}[scathe::libwriter::merge $d $out]
    }
    if {![llength $libs]} { scathe_error 2033 "merge_liberty: no per-cell Liberty sets under $in; run write_liberty first." }
    return $libs
}

define_cmd_args report_accuracy {[-tables dir] [-flavour R|L|SL] [-corner TT|FF|SS] [-out dir] [-before report.md]} \
    "Write reports/accuracy_<flavour>_<corner>.md and .png: per arc type the median and worst error of the fresh tables against the shipped NLDM over every table point (constraints under 5 ps in ps), text histograms, and the aged morning answer when aged tables exist. -before names an earlier report of the same kind whose medians are shown beside the new ones (and its first lines quoted). Returns the summary."
proc report_accuracy {args} {
    parse_key_args report_accuracy args keys {-tables -flavour -corner -out -before} flags {}
    check_argc report_accuracy $args 0 0
    if {[info exists keys(-tables)]} { scathe::cmd::need_dir report_accuracy -tables $keys(-tables) }
    set tables [expr {[info exists keys(-tables)] ? $keys(-tables) : [file join $scathe::home build tables]}]
    set fl [expr {[info exists keys(-flavour)] ? $keys(-flavour) : [scathe::corner::get flavour]}]
    set co [expr {[info exists keys(-corner)] ? $keys(-corner) : [scathe::corner::get corner]}]
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $scathe::home reports]}]
    scathe::corner::vt $fl
    set before [expr {[info exists keys(-before)] ? $keys(-before) : ""}]
    if {$before ne "" && ![file readable $before]} { scathe_error 2043 "report_accuracy: -before $before cannot be read." }
    set r [scathe::accuracy::write_report $tables $fl $co $out $before]
    scathe::log::msg "report_accuracy: [dict get $r md]"
    return $r
}
