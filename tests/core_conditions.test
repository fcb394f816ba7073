# Reference: INVx1's own char_timing runs at 25, 150 and -60 C (3x3 sample grid) and the shipped TT header; a run at one condition must never overwrite or stand in for another's tables, Liberty must state the real temperature, calc_path must refuse mixed conditions and flag lookups outside a table's index range (no bound: names and values are exact).
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases synthetic_tables.tcl]
source [file join $::T(root) scripts liberty_tools.tcl]
fresh_cache conditions
load_cells comb
load_cells seq
testConstraint sta [expr {[auto_execok sta] ne ""}]

set ::C(root) [file join [scathe::env::cache_dir] out]
set ::C(tables) [file join $::C(root) tables]
set ::C(path) [file join $::T(root) tests cases path_inv3.v]
proc sha {path} { return [sha2::sha256 -hex -filename $path] }
proc text_of {path} { set h [open $path]; set t [read $h]; close $h; return $t }
proc write_text {path text} { file mkdir [file dirname $path]; set h [open $path w]; puts -nonewline $h $text; close $h }

# INVx1 by char_timing on the sample grid, and the synthetic DFFHQNx1 of the path, at temperature T (C).
proc tables_at {t} {
    reset_scathe
    set_corner -temp ${t}C
    set scathe::chartiming::out_root $::C(tables)
    set p [char_timing INVx1 -points sample]
    set scathe::chartiming::out_root ""
    make_synthetic_tables $::C(tables) DFFHQNx1
    return $p
}

# A Liberty attribute of the library group: "nom_temperature : 150;" -> 150.
proc lib_attr {text name} {
    if {![regexp -line "^\\s*$name\\s*:\\s*(\[^;\]+);" $text -> v]} { return "(none)" }
    return [string trim $v \"]
}

# calc_path over the test tables at the current conditions.
proc path_at {args} {
    return [calc_path $::C(path) -period 500ps -tables [list $::C(tables)] {*}$args]
}

test cond-tag-1 {set names: nominal unchanged; each condition other than the corner's nominal adds its own part, in a fixed order} -setup reset_scathe -body {
    set out [list [scathe::chartiming::set_tag]]
    foreach opts {{-temp 150C} {-temp -60C} {-temp 0C} {-temp 25.5C} {-view schematic} {-voltage 0.63V} {-card_compat none}
                  {-voltage 0.63V -temp 150C -view schematic -card_compat none}} {
        reset_scathe
        set_corner {*}$opts
        lappend out [scathe::chartiming::set_tag]
    }
    reset_scathe
    set_corner -corner FF -temp 0C
    lappend out [scathe::chartiming::set_tag]
    set_corner -corner FF -temp 25C
    lappend out [scathe::chartiming::set_tag]
} -cleanup reset_scathe -result {R_TT_fresh_dc R_TT_fresh_dc_150C R_TT_fresh_dc_m60C R_TT_fresh_dc_0C R_TT_fresh_dc_25p5C R_TT_fresh_dc_schematic R_TT_fresh_dc_0p63V R_TT_fresh_dc_rawcard R_TT_fresh_dc_0p63V_150C_schematic_rawcard R_FF_fresh_dc R_FF_fresh_dc_25C}

test cond-tag-2 {a table's own conditions give the folder name char_timing wrote it to (libwriter::set_name = chartiming::set_tag), at each condition} -setup reset_scathe -body {
    set bad {}
    foreach opts {{} {-temp 150C} {-temp -60C} {-view schematic} {-voltage 0.63V} {-card_compat none} {-corner SS -temp 25C}} {
        reset_scathe
        set_corner {*}$opts
        set_age -dvt 41mV -stress ac
        set t [dict create cell INVx1 flavour R corner [scathe::corner::get corner] age [scathe::age::tag] stress ac conditions [scathe::corner::conditions]]
        if {[scathe::libwriter::set_name $t] ne [scathe::chartiming::set_tag]} { lappend bad "$opts: [scathe::libwriter::set_name $t] vs [scathe::chartiming::set_tag]" }
    }
    set bad
} -cleanup reset_scathe -result {}

test cond-e2e-1 {char_timing at 25, 150 and -60 C writes three sets; the later runs leave the 25 C table byte for byte; each table states its temperature; the tables differ} -body {
    set p25 [tables_at 25]
    set before [sha $p25]
    set p150 [tables_at 150]
    set pm60 [tables_at -60]
    set t25 [scathe::libwriter::read_table $p25]
    set t150 [scathe::libwriter::read_table $p150]
    set tm60 [scathe::libwriter::read_table $pm60]
    set f25 [lindex [dict get [lindex [dict get $t25 timing] 0] tables cell_fall values] 1 1]
    set f150 [lindex [dict get [lindex [dict get $t150 timing] 0] tables cell_fall values] 1 1]
    set fm60 [lindex [dict get [lindex [dict get $tm60 timing] 0] tables cell_fall values] 1 1]
    list [file tail [file dirname $p25]] [file tail [file dirname $p150]] [file tail [file dirname $pm60]] \
        [expr {[sha $p25] eq $before}] \
        [dict get $t25 conditions temp] [dict get $t150 conditions temp] [dict get $tm60 conditions temp] \
        [expr {[relerr $f150 $f25] > 0.01 && [relerr $fm60 $f25] > 0.01}]
} -cleanup reset_scathe -result {R_TT_fresh_dc R_TT_fresh_dc_150C R_TT_fresh_dc_m60C 1 25 150 -60 1}

test cond-lib-1 {write_liberty and merge_liberty state the real temperature in nom_temperature and the operating condition, and say extrapolated outside -40..125 C} -setup reset_scathe -body {
    set out {}
    foreach s {R_TT_fresh_dc R_TT_fresh_dc_150C R_TT_fresh_dc_m60C} {
        write_liberty -tables $::C(tables) -out [file join $::C(root) liberty] -set $s -cells INVx1
    }
    set libs [merge_liberty -in [file join $::C(root) liberty] -out [file join $::C(root) lib]]
    foreach s {R_TT_fresh_dc R_TT_fresh_dc_150C R_TT_fresh_dc_m60C} {
        set lib [file join $::C(root) lib scathe_asap7_INVBUF_$s.lib]
        set x [text_of $lib]
        regexp {operating_conditions \(([^)]*)\)\s*\{[^\}]*temperature : ([^;]+);} $x -> opname optemp
        lappend out $s [lib_attr $x nom_temperature] $opname $optemp [lib_attr $x default_operating_conditions] \
            [string match "*comment : \"*extrapolated*" $x] [expr {[lsearch $libs $lib] >= 0}]
    }
    set out
} -cleanup reset_scathe -result {R_TT_fresh_dc 25 PVT_0P7V_25C 25 PVT_0P7V_25C 0 1 R_TT_fresh_dc_150C 150 PVT_0P7V_150C 150 PVT_0P7V_150C 1 1 R_TT_fresh_dc_m60C -60 PVT_0P7V_M60C -60 PVT_0P7V_M60C 1 1}

test cond-lib-2 {OpenSTA reads the 150 C and -60 C libraries with no warning and no error} -constraints sta -body {
    set out {}
    foreach s {R_TT_fresh_dc_150C R_TT_fresh_dc_m60C} {
        set r [lt::sta_read [file join $::C(root) lib scathe_asap7_INVBUF_$s.lib]]
        lappend out [dict get $r rc] [dict get $r problems] [llength [dict get $r arcs]]
    }
    set out
} -result {0 {} 1 0 {} 1}

test cond-path-1 {calc_path reads the tables of its own temperature: 25 C and 150 C slacks differ, each report states its temperature} -setup reset_scathe -body {
    set r25 [path_at]
    set_corner -temp 150C
    set r150 [path_at]
    set rep [path_at -report]
    list [dict get $r25 set] [dict get $r150 set] \
        [expr {abs([dict get [lindex [dict get $r25 paths] 0] slack] - [dict get [lindex [dict get $r150 paths] 0] slack]) > 0.01}] \
        [string match "*temp 150 C*extrapolated*" [lindex [split $rep \n] 1]] \
        [string match *R_TT_fresh_dc_150C/INVx1.tcl [dict get $r150 tables INVx1]]
} -cleanup reset_scathe -result {R_TT_fresh_dc R_TT_fresh_dc_150C 1 1 1}

test cond-path-2 {with no 25 C table of INVx1, calc_path at 25 C stops (error 2201 naming the set); it never takes the 150 C one} -setup {
    reset_scathe
    set saved [file join $::C(root) INVx1.25C.tcl]
    file copy -force [file join $::C(tables) R_TT_fresh_dc INVx1.tcl] $saved
    file delete [file join $::C(tables) R_TT_fresh_dc INVx1.tcl]
} -body {
    lassign [scathe_catch {path_at}] id msg
    list $id [string match "*INVx1 in set R_TT_fresh_dc *" $msg]
} -cleanup {
    file rename -force $saved [file join $::C(tables) R_TT_fresh_dc INVx1.tcl]
    reset_scathe
} -result {2201 1}

# A copy of the 25 C set in which INVx1's table is replaced by EDIT applied to it (a dict script
# on $t): the planted table, with every other table of the path as made.
proc planted_set {edit} {
    set root [file join $::C(root) planted]
    file delete -force $root
    file mkdir $root
    file copy [file join $::C(tables) R_TT_fresh_dc] [file join $root R_TT_fresh_dc]
    set t [scathe::libwriter::read_table [file join $::C(tables) R_TT_fresh_dc INVx1.tcl]]
    eval $edit
    set text ""
    dict for {k v} $t { append text [list $k $v] \n }
    write_text [file join $root R_TT_fresh_dc INVx1.tcl] $text
    return $root
}

test cond-path-3 {a 150 C table in the 25 C folder (as an older run left it) is refused by calc_path (2211, naming the temperature), by write_liberty (2031) and by the accuracy reader; also when it states its temperature only in its meta line, and a table stating none is refused (2024)} -setup reset_scathe -body {
    set hot [scathe::libwriter::read_table [file join $::C(tables) R_TT_fresh_dc_150C INVx1.tcl]]
    set out {}
    foreach edit [list \
            {set t $::hot} \
            {set t [dict remove $::hot conditions]} \
            {set t [dict remove [dict remove $::hot conditions] meta]}] {
        set ::hot $hot
        set root [planted_set $edit]
        lassign [scathe_catch {calc_path $::C(path) -period 500ps -tables [list $root]}] id msg
        lappend out $id [string match "*temp 150 C (expected 25 C)*" $msg]
        lappend out [lindex [scathe_catch {write_liberty -tables $root -out [file join $::C(root) planted_lib] -set R_TT_fresh_dc}] 0]
        lappend out [lindex [scathe_catch {scathe::accuracy::load_set [file join $root R_TT_fresh_dc]}] 0]
    }
    set out
} -cleanup reset_scathe -result {2211 1 2031 2031 2211 1 2031 2031 2024 0 2024 2024}

test cond-path-4 {calc_path's condition check, one term at a time: INVx1's table differs in that one condition, DFFHQNx1's passes; each is refused naming the term} -setup reset_scathe -body {
    set out {}
    foreach {k v} {flavour L corner SS age dvt41mV stress ac devices n} {
        set root [planted_set "dict set t $k $v"]
        lassign [scathe_catch {calc_path $::C(path) -period 500ps -tables [list $root]}] id msg
        lappend out $k $id [string match "*: $k $v (expected *" $msg]
    }
    foreach {k v} {view schematic vdd 0.63 temp 26 card_compat none} {
        set root [planted_set "dict set t conditions $k $v"]
        lassign [scathe_catch {calc_path $::C(path) -period 500ps -tables [list $root]}] id msg
        lappend out $k $id [string match "*: $k $v* (expected *" $msg]
    }
    set root [planted_set {}]
    lappend out none [string is double -strict [dict get [lindex [dict get [calc_path $::C(path) -period 500ps -tables [list $root]] paths] 0] slack]]
} -cleanup reset_scathe -result {flavour 2211 1 corner 2211 1 age 2211 1 stress 2211 1 devices 2211 1 view 2211 1 vdd 2211 1 temp 2211 1 card_compat 2211 1 none 1}

# The synthetic DFFHQNx1 clock arc has input slews 10..160 ps and loads 1.44..23.04 fF; INVx1's
# sample tables 5..320 ps and 0.72..46.08 fF.
proc flagged {r inst var} {
    set out {}
    foreach e [dict get $r extrapolated] {
        if {[string match "$inst *" [lindex $e 0]] && [lindex $e 1] eq $var} { lappend out [lrange $e 2 4] }
    }
    return [lsort -unique $out]
}

test cond-extrap-1 {calc_path flags a lookup outside the table's index range: a clock slew below the lowest index (8.28 ps < 10 ps) and above the highest (200 ps > 160 ps), a load above the highest (100 fF wire on n1) and below the lowest (the pin loads under 0.72 fF), no clock slew inside (20 ps); the report lists them} -setup reset_scathe -body {
    set lo [path_at -clock_slew 8.28ps]
    set hi [path_at -clock_slew 200ps]
    set in [path_at -clock_slew 20ps]
    set wide [path_at -clock_slew 20ps -wire {n1 100fF}]
    set rep [path_at -clock_slew 8.28ps -report]
    list [flagged $lo DFFHQNx1 input_net_transition] [flagged $hi DFFHQNx1 input_net_transition] \
        [flagged $in DFFHQNx1 input_net_transition] [lsearch -all -inline -regexp [flagged $wide INVx1 total_output_net_capacitance] {^100\.}] \
        [lsort -unique [lmap e [flagged $in INVx1 total_output_net_capacitance] {expr {[lindex $e 0] < 0.72 && [lrange $e 1 2] eq {0.72 46.08}}}]] \
        [string match "*extrapolated*DFFHQNx1 CLK->QN: input_net_transition 8.28 ps outside 10..160 ps*" $rep]
} -cleanup reset_scathe -result {{{8.28 10 160}} {{200 10 160}} {} {{100.616 0.72 46.08} {100.617 0.72 46.08}} 1 1}

test cond-extrap-2 {the flag's edges: a clock slew on the lowest (10 ps) or highest (160 ps) index is not flagged, one 0.01 ps outside either is} -setup reset_scathe -body {
    lmap cs {10ps 9.99ps 160ps 160.01ps} { flagged [path_at -clock_slew $cs] DFFHQNx1 input_net_transition }
} -cleanup reset_scathe -result {{} {{9.99 10 160}} {} {{160.01 10 160}}}

test cond-fit-1 {a stored fit answers only at the flavour, corner, view, temperature and card it was trained at (1715); a file that does not state them is refused (1716); fits of another temperature have their own folder} -setup reset_scathe -body {
    set f [file join $::C(root) fit X.tables.fit]
    write_text $f "# Scathe table fits: X, corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107; ngspice x\nmeta {}\n"
    set a [llength [scathe::fit::file_lines $f 1803 none]]
    set_corner -voltage 0.66V
    set b [llength [scathe::fit::file_lines $f 1803 none]]
    set out [list $a $b]
    foreach opts {{-temp 150C} {-view schematic} {-card_compat none} {-corner SS} {-flavour L}} {
        reset_scathe
        set_corner {*}$opts
        lappend out [lindex [scathe_catch {scathe::fit::file_lines $f 1803 none}] 0] [file tail [scathe::fittab::default_fit_dir]]
    }
    reset_scathe
    write_text $f "# fits\nmeta {}\n"
    lappend out [lindex [scathe_catch {scathe::fit::file_lines $f 1803 none}] 0]
} -cleanup reset_scathe -result {3 3 1715 R_TT_150C_fit 1715 R_TT_schematic_fit 1715 R_TT_rawcard_fit 1715 R_SS_fit 1715 L_TT_fit 1716}

test cond-qcrit-1 {a Qcrit result names its conditions, so write_qcrit at 150 C never overwrites the 25 C report} -setup reset_scathe -body {
    set a [dict get [scathe::qcrit::table {} {0} 0.01e-15 80e-15 1e-15 test [clock milliseconds] 0 0] meta set]
    set_corner -temp 150C
    set b [dict get [scathe::qcrit::table {} {0} 0.01e-15 80e-15 1e-15 test [clock milliseconds] 0 0] meta set]
    list $a $b
} -cleanup reset_scathe -result {R_TT R_TT_150C}

cleanupTests
