# Reference: Yosys 0.69 and its ABC themselves (`abc -liberty`, `dfflibmap -liberty`, `stat`): they must map tests/cases/counter_en.v onto Scathe-only libraries whose tables are on the 3x3 sample grid and on a custom grid, with every cell of the result a library cell; no bound (cell names and counts).
# The combinational cells come from their own char_timing runs (INVx1, BUFx2, NAND2x1, NOR2x1 and
# AND2x2, about 50 s on 2 cores for both grids); the flop DFFHQNx1 is SYNTHETIC (tests/cases/
# synthetic_tables.tcl, on the same grid), as dfflibmap reads only its structure. A check that
# cannot run (no yosys) fails.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases synthetic_tables.tcl]
source [file join $::T(root) scripts liberty_tools.tcl]
fresh_cache liberty_abc
load_cells comb
load_cells seq
# A third function in SIMPLE: ABC's read_lib refuses a first library of fewer than three cell
# classes, and the registry's combinational cells give INVBUF two (INV, BUF) and SIMPLE two
# (NAND2, NOR2) (README, "Mapping with Yosys ABC").
define_cell AND2x2 -kind combinational -inputs {A B} -outputs {Y} -function {Y "(A&B)"}
define_arc AND2x2 -from A -to Y -timing_type combinational -timing_sense positive_unate -side {B 1}
define_arc AND2x2 -from B -to Y -timing_type combinational -timing_sense positive_unate -side {A 1}
set ::A(cells) {INVx1 BUFx2 NAND2x1 NOR2x1 AND2x2}
set ::A(design) [file join $::T(root) tests cases counter_en.v]

# Libraries of one grid under the cache: GRID sample (char_timing -points sample) or custom
# (-slews/-loads below), the synthetic DFFHQNx1 on the same grid; write_liberty, merge_liberty.
# -> dict SEQ INVBUF SIMPLE (paths). Built once per grid.
proc abc_libs {grid} {
    if {[info exists ::A(libs,$grid)]} { return $::A(libs,$grid) }
    set root [file join [scathe::env::cache_dir] $grid]
    file delete -force $root
    reset_scathe
    if {$grid eq "sample"} {
        set g [scathe::chartiming::grids]
        set idx $scathe::chartiming::sample_idx
        set args {-points sample}
        set syn [dict create slews [scathe::chartiming::pick [dict get $g slews] $idx] loads [scathe::chartiming::pick [dict get $g loads] $idx]]
    } else {
        set args {-slews {12ps 50ps} -loads {1fF 3fF 9fF}}
        set syn {slews {12 50} loads {1 3 9}}
    }
    set scathe::chartiming::out_root [file join $root tables]
    try {
        foreach c $::A(cells) { char_timing $c {*}$args }
    } finally {
        set scathe::chartiming::out_root ""
    }
    make_synthetic_tables [file join $root tables] DFFHQNx1 $syn
    write_liberty -tables [file join $root tables] -out [file join $root liberty]
    set out {}
    foreach lib [merge_liberty -in [file join $root liberty] -out [file join $root lib]] {
        regexp {scathe_asap7_([A-Z]+)_} [file tail $lib] -> group
        dict set out $group $lib
    }
    set ::A(libs,$grid) $out
    return $out
}

# Index sizes of INVx1's cell_rise in the INVBUF library, e.g. 3x3.
proc inv_grid {lib} {
    set tb [lindex [scathe::liberty::find_groups [lindex [scathe::liberty::find_groups [lindex [scathe::liberty::find_groups [lib_group $lib] cell INVx1_ASAP7_75t_R] 0] pin Y] 0] timing] 0]
    set cr [lindex [scathe::liberty::find_groups $tb cell_rise] 0]
    set a [dict get $cr attrs]
    return [llength [scathe::liberty::numbers [lindex [dict get $a index_1] 0]]]x[llength [scathe::liberty::numbers [lindex [dict get $a index_2] 0]]]
}
proc lib_group {lib} { return [lindex [dict get [scathe::liberty::parse [scathe::liberty::read_text $lib]] groups] 0] }

# The mapping of counter_en with SIMPLE first (three functions), then INVBUF: exit status, error
# lines, the flop count, cell types left unmapped (Yosys internal $_...), whether ABC placed cells
# and every type in stat is a library cell, the grid of the written tables.
proc abc_map {grid} {
    if {[auto_execok yosys] eq ""} { error "yosys is not on PATH: the ABC mapping check cannot run" }
    set l [abc_libs $grid]
    set m [lt::yosys_abc [list [dict get $l SIMPLE] [dict get $l INVBUF]] [dict get $l SEQ] $::A(design) counter_en]
    set cells [dict get $m cells]
    set ours [lmap c [concat $::A(cells) DFFHQNx1] { string cat $c _ASAP7_75t_R }]
    set internal [lsearch -all -inline -glob [dict keys $cells] {$*}]
    set foreign [lmap c [dict keys $cells] { if {$c in $ours} continue; set c }]
    set comb 0
    dict for {c n} $cells { if {$c in $ours && ![string match DFF* $c]} { incr comb $n } }
    set abc_ok [expr {[dict size [dict get $m abc]] > 0 && $comb > 0}]
    list rc [dict get $m rc] errors [dict get $m errors] flops [expr {[dict exists $cells DFFHQNx1_ASAP7_75t_R] ? [dict get $cells DFFHQNx1_ASAP7_75t_R] : 0}] \
        internal $internal foreign $foreign mapped $abc_ok grid [inv_grid [dict get $l INVBUF]]
}

test abc-sample-1 {abc -liberty maps counter_en onto Scathe's SIMPLE and INVBUF libraries from the 3x3 sample grid and dfflibmap its 8 flops onto DFFHQNx1: ABC places cells, stat holds only library cells} -body {
    abc_map sample
} -result {rc 0 errors {} flops 8 internal {} foreign {} mapped 1 grid 3x3}

test abc-custom-1 {the same on libraries from a custom grid (char_timing -slews {12ps 50ps} -loads {1fF 3fF 9fF}: 2x3 tables)} -body {
    abc_map custom
} -result {rc 0 errors {} flops 8 internal {} foreign {} mapped 1 grid 2x3}

test abc-sta-1 {OpenSTA reads every library of both grids with no warning and no error} -body {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH: the check cannot run" }
    set out {}
    foreach grid {sample custom} {
        dict for {g lib} [abc_libs $grid] {
            set s [lt::sta_read $lib]
            if {[dict get $s rc] || [llength [dict get $s problems]]} { lappend out $grid $g [dict get $s problems] }
        }
    }
    set out
} -result {}

cleanupTests
