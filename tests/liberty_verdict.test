# Reference: the specification's bounds as scathe::accuracy::verdict judges them (median |error| per arc type; constraints whose |reference| is under 5 ps in ps, at most 2 ps): synthetic errors on the shipped tables' own grid, where the verdict's answer is known exactly; the schematic view's 25% (scathe::accuracy::schematic_bound) is the bound judged.
# The measured schematic sample is tests/timing_schematic.test (make test-gaps: the view misses
# the bound, README "Known gaps"); this file proves the gate it uses, with no ngspice run.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases synthetic_tables.tcl]
fresh_cache liberty_verdict
load_cells DFFHQNx1

set ::S(types) {cell_fall cell_rise fall_transition hold min_pulse_width rise_transition setup}
proc judge {paths} {
    set pts {}
    foreach p $paths { lappend pts {*}[scathe::accuracy::compare_table [scathe::libwriter::read_table $p]] }
    return [scathe::accuracy::verdict $pts $::S(types) $scathe::accuracy::schematic_bound]
}

# ---- the gate, on synthetic errors ------------------------------------------------------------
# Points of one arc type with errors ERRS (fractions): ours = ref x (1 + e), ref 100 ps.
proc synth {type errs {ref 100.0}} {
    set tt [expr {$type in {setup hold} ? "${type}_rising" : "combinational"}]
    return [lmap e $errs { scathe::accuracy::point X1 A B $tt t $type [expr {$ref * (1.0 + $e)}] $ref }]
}
# Every judged type passing comfortably (median 10%), except those given in OVERRIDE.
proc synth_all {{override {}}} {
    set pts {}
    foreach t $::S(types) {
        lappend pts {*}[expr {[dict exists $override $t] ? [dict get $override $t] : [synth $t {0.05 0.10 0.20}]}]
    }
    return $pts
}
proc verdict {pts} { scathe::accuracy::verdict $pts $::S(types) $scathe::accuracy::schematic_bound }

test verdict-gate-1 {median just inside 25% passes, just past fails, errors above and below the reference} -body {
    list [verdict [synth_all [list cell_rise [synth cell_rise {0.10 0.249 0.40}]]]] \
         [llength [verdict [synth_all [list cell_rise [synth cell_rise {0.10 0.251 0.40}]]]]] \
         [verdict [synth_all [list setup [synth setup {-0.10 -0.249 -0.40}]]]] \
         [llength [verdict [synth_all [list setup [synth setup {-0.10 -0.251 -0.40}]]]]]
} -result {{} 1 {} 1}

test verdict-gate-2 {a constraint with |reference| under 5 ps is judged in ps: 1.99 ps passes, 2.01 ps fails} -body {
    set in [synth_all [list hold [synth hold {0.5 0.995 2.0} 2.0]]]
    set out [synth_all [list hold [synth hold {0.5 1.005 2.0} 2.0]]]
    list [verdict $in] [string match "hold (abs, n 3): median |error| 2.01 ps > 2 ps" [lindex [verdict $out] 0]]
} -result {{} 1}

test verdict-gate-3 {one arc type just past among six passing: the verdict fails and names only that type} -body {
    set v [verdict [synth_all [list min_pulse_width [synth min_pulse_width {0.30 0.2501 0.20 0.10 0.40}]]]]
    list [llength $v] [string match "min_pulse_width (rel, n 5): median |error| 25.01% > 25%" [lindex $v 0]]
} -result {1 1}

test verdict-gate-4 {missing input fails: no points at all, and an arc type with no points} -body {
    set none [verdict {}]
    set no_hold [verdict [lmap p [synth_all] { if {[dict get $p type] eq "hold"} continue; set p }]]
    list [llength $none] [lsort [lmap f $none {lindex $f 0}]] $no_hold
} -result [list 7 [list {cell_fall:} {cell_rise:} {fall_transition:} {hold:} {min_pulse_width:} {rise_transition:} {setup:}] {{hold: no points to judge}}]

test verdict-gate-5 {garbled input fails: a point with no finite error, a table value that is not a number, a missing table file} -body {
    reset_scathe
    set syn [lindex [make_synthetic_tables [file join [scathe::env::cache_dir] synthetic] DFFHQNx1] 0]
    set bad_point [verdict [concat [synth_all] [list [dict create type cell_rise mode rel err nan]]]]
    set t [scathe::libwriter::read_table $syn]
    set tg [lindex [dict get $t timing] 0]
    dict set tg tables cell_rise values [lreplace [dict get $tg tables cell_rise values] 0 0 {1.2x 3 4}]
    dict set t timing [list $tg]
    set garbled [file join [scathe::env::cache_dir] garbled DFFHQNx1.tcl]
    file mkdir [file dirname $garbled]
    set h [open $garbled w]; dict for {k v} $t { puts $h [list $k $v] }; close $h
    list [string match "garbled point*" [lindex $bad_point 0]] \
         [lindex [scathe_catch { judge [list $garbled] }] 0] \
         [lindex [scathe_catch { judge [list [file join [scathe::env::cache_dir] nowhere DFFHQNx1.tcl]] }] 0]
} -result {1 2037 2001}

cleanupTests
