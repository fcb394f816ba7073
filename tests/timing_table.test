# Reference: docs/ARCHITECTURE.md "Table files" (the contract with the Liberty writer) and the kit's LEF/netlists; exact checks, no tolerance except capacitances vs the shipped Liberty (30%: a sanity bound that catches unit errors of 1000x, not an accuracy claim).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache timing_table
load_cells
# Table files of the tests go below the test cache, never over build/tables.
set scathe::chartiming::out_root [file join [scathe::env::cache_dir] tables]

test timing-cells-1 {the seven sequential cells are defined with a clock and a state group; the kit has no ASYNC_DFFHx1} -body {
    set out {}
    foreach c {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1 DFFASRHQNx1} {
        set d [scathe::cells::get $c]
        lappend out $c [dict get $d clock] [lsort [dict keys [scathe::seqinfo::get $c]]]
    }
    lappend out [lindex [scathe_catch {define_cell ASYNC_DFFHx1 -kind flop -inputs {CLK D} -outputs {Q}}] 0]
} -result {DFFHQNx1 CLK ff DFFLQx4 CLK ff DHLx2 CLK latch DLLx1 CLK latch ICGx2 CLK {clock_gating_integrated_cell statetable} SDFHx1 CLK ff DFFASRHQNx1 CLK ff 1302}

test timing-clocking-1 {capturing/opening edges and captured values follow the Liberty functions} -body {
    set out {}
    foreach c {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2} { lappend out [dict get [scathe::seqdeck::clocking $c] active] }
    lappend out [scathe::seqdeck::captured_output DFFHQNx1 {D 1}]
    lappend out [scathe::seqdeck::captured_output SDFHx1 {D 1 SE 1 SI 0}] [scathe::seqdeck::captured_output SDFHx1 {D 1 SE 0 SI 0}]
    lappend out [scathe::seqdeck::captured_output DFFASRHQNx1 {D 1 RESETN 0 SETN 1}] [scathe::seqdeck::captured_output DFFASRHQNx1 {D 0 RESETN 1 SETN 0}]
} -result {rise fall rise fall rise 0 1 0 1 0}

test timing-area-1 {area comes from the LEF SIZE (DFFHQNx1 1.08 x 0.27 um)} -body {
    scathe::area::of DFFHQNx1
} -result 0.2916

test timing-file-1 {char_timing writes the table file of ARCHITECTURE.md (INVx1, 3x3 sample): keys, one arc with four 3x3 tables, measured pin caps near the shipped ones} -setup reset_scathe -body {
    set path [char_timing INVx1 -points sample]
    set f [open $path]; set d [dict create {*}[read $f]]; close $f
    set out [list [file tail [file dirname $path]] [file tail $path]]
    foreach k {cell flavour corner age stress meta kind area pins timing} { lappend out [dict exists $d $k] }
    set e [lindex [dict get $d timing] 0]
    lappend out [dict get $e pin] [dict get $e related_pin] [dict get $e timing_type] [dict get $e timing_sense]
    lappend out [lsort [dict keys [dict get $e tables]]]
    set t [dict get $e tables cell_rise]
    lappend out [dict get $t template] [llength [dict get $t values]] [llength [lindex [dict get $t values] 0]]
    set lib [scathe::env::shipped_lib INVBUF RVT TT]
    foreach k {rise_capacitance fall_capacitance} {
        set ref [scathe::liberty::ref_pin_attr $lib INVx1_ASAP7_75t_R A $k]
        lappend out [expr {[relerr [dict get $d pins A $k] $ref] <= 0.30}]
    }
    set out
} -result {R_TT_fresh_dc INVx1.tcl 1 1 1 1 1 1 1 1 1 1 Y A combinational negative_unate {cell_fall cell_rise fall_transition rise_transition} delay_template_7x7 3 3 1 1}

test timing-error-1 {a check whose relaxed deck never switches the output is an error naming the deck, not a default value} -setup reset_scathe -body {
    foreach x [scathe::cells::arcs DFFHQNx1] { if {[dict get $x timing_type] eq "setup_rising"} { set a $x } }
    set s [scathe::constraint::plan DFFHQNx1 $a rise 40e-12 40e-12]
    # Planted: expect the opposite output level, so the relaxed deck's measure cannot succeed.
    dict set s expected [expr {![dict get $s expected]}]
    set r [scathe_catch {scathe::constraint::solve [list $s] planted}]
    list [lindex $r 0] [regexp {relaxed deck \S+\.sp} [lindex $r 1]]
} -result {2455 1}

# Reference: the shipped SEQ RVT TT table (ICGx2 ENA hold_rising rise_constraint at 5/5 ps:
# -9.92 ps) and direct ngspice runs at the solved value +- the resolution. Planted fault: the
# state probes removed (GCLK judged alone), caught by value: measured -28.58 ps, 18.7 ps from the
# shipped value, where the state criterion gives -13.18 ps (3.3 ps off; -13.36 ps with the card as
# shipped, so the card translation is not what is left). Bounds: state < 5 ps off, GCLK-only
# > 10 ps off.
test timing-icg-state-1 {ICGx2 ENA hold rise 5/5 ps: state probes on both latch nodes; the value is confirmed by direct runs and near the shipped one; without the probes it is far off (planted fault)} -setup reset_scathe -body {
    foreach x [scathe::cells::arcs ICGx2] {
        if {[dict get $x timing_type] eq "hold_rising" && [dict get $x to] eq "ENA"} { set a $x }
    }
    set s [scathe::constraint::plan ICGx2 $a rise 5e-12 5e-12]
    set bare [dict replace $s probes {} name "[dict get $s name] (GCLK only)"]
    lassign [scathe::constraint::solve [list $s $bare] icg-state] r b
    set x [dict get $r x]
    set res $scathe::constraint::resolution
    set m [scathe::run::batch [list [scathe::constraint::deck $r $x] [scathe::constraint::deck $r [expr {$x - $res}]]] icg-state-direct]
    set ref [scathe::liberty::ref_table [scathe::env::shipped_lib SEQ RVT TT] ICGx2_ASAP7_75t_R ENA CLK hold_rising rise_constraint]
    set shipped [lindex [dict get $ref values] 0 0]
    list [lsort [lmap p [dict get $s probes] {lindex $p 0}]] \
        [scathe::constraint::judge $r [lindex $m 0]] [scathe::constraint::judge $r [lindex $m 1]] \
        [expr {abs($x * 1e12 - $shipped) < 5.0}] [expr {abs([dict get $b x] * 1e12 - $shipped) > 10.0}]
} -result {{mh ms} 1 0 1 1}

cleanupTests
