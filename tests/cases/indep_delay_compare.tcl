# By-hand comparison of indep_delay.tcl with Scathe's own measurement procedures (seqdelay,
# comb, pincap) at two points (10 ps / 0.72 fF, 40 ps / 5.76 fF): each value side by side with
# the relative difference, what the independent decks return for the arc with its edge or sense
# swapped, and where rise and fall differ by more than 5% (a rise/fall swap is visible there).
# Run: cd WORKTREE && SCATHE_CACHE=/tmp/<you>-cache taskset -c 2,3 env SCATHE_JOBS=2 \
#        tclsh tests/cases/indep_delay_compare.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here .. testlib.tcl]
source [file join $here indep_common.tcl]
source [file join $here indep_delay.tcl]
load_cells seq
load_cells comb
reset_scathe

set all4 {cell_rise cell_fall rise_transition fall_transition}
# name cell from to timing_type sense levels tables scathe-script(points) swapped-type swapped-sense
set arcs {
    {DFFHQNx1 CLK QN rising_edge non_unate {} all {scathe::seqdelay::measure_clock DFFHQNx1 {}} falling_edge non_unate}
    {DLLx1 CLK Q falling_edge non_unate {} all {scathe::seqdelay::measure_clock DLLx1 {}} rising_edge non_unate}
    {DLLx1 D Q combinational positive_unate {CLK 0} all {scathe::comb::measure DLLx1 D Q positive_unate {CLK 0}} combinational negative_unate}
    {DFFLQx4 CLK Q falling_edge non_unate {} all {scathe::seqdelay::measure_clock DFFLQx4 {}} rising_edge non_unate}
    {INVx1 A Y combinational negative_unate {} all {scathe::comb::measure INVx1 A Y negative_unate {}} combinational positive_unate}
    {DFFASRHQNx1 CLK QN rising_edge non_unate {RESETN 1 SETN 1} all {scathe::seqdelay::measure_clock DFFASRHQNx1 {RESETN 1 SETN 1}} falling_edge non_unate}
    {DFFASRHQNx1 RESETN QN preset negative_unate {SETN 1} {cell_rise rise_transition} {scathe::seqdelay::measure_async DFFASRHQNx1 RESETN SETN {}} preset positive_unate}
    {DFFASRHQNx1 SETN QN clear positive_unate {RESETN 1} {cell_fall fall_transition} {scathe::seqdelay::measure_async DFFASRHQNx1 RESETN SETN {}} clear negative_unate}
    {ICGx2 CLK GCLK combinational positive_unate {ENA 1 SE 0} all {scathe::comb::measure ICGx2 CLK GCLK positive_unate {ENA 1 SE 0}} combinational negative_unate}
}
set points {{10e-12 0.72e-15} {40e-12 5.76e-15}}

set specs {}
foreach a $arcs {
    lassign $a cell from to tt sense levels tabs - stt ssense
    if {$tabs eq "all"} { set tabs $all4 }
    foreach p $points {
        lassign $p s l
        lappend specs [dict create cell $cell from $from to $to timing_type $tt timing_sense $sense levels $levels slew $s load $l tables $tabs]
        lappend specs [dict create cell $cell from $from to $to timing_type $stt timing_sense $ssense levels $levels slew $s load $l tables $tabs]
    }
}
set t0 [clock milliseconds]
set mine [indep::delays $specs]
set t_indep [expr {([clock milliseconds] - $t0) / 1000.0}]
set t0 [clock milliseconds]
set theirs {}
foreach a $arcs { lappend theirs [{*}[lindex $a 7] $points] }
set t_scathe [expr {([clock milliseconds] - $t0) / 1000.0}]

proc ps {x} { return [expr {$x eq "none" ? "none" : [format %.3f [expr {$x * 1e12}]]}] }
puts "indep_delay_compare [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}] corner TT R extracted fresh"
puts "delays: [llength $specs] independent decks in one batch ($t_indep s), Scathe's procedures $t_scathe s"
puts [format "%-34s %-12s %-15s %8s %8s %8s %7s | %-28s %8s" arc point table scathe indep rel abs/ps "swapped arc" swapped]
set i 0
set big {}
foreach a $arcs sc $theirs {
    lassign $a cell from to tt sense levels tabs - stt ssense
    if {$tabs eq "all"} { set tabs $all4 }
    foreach p $points sv $sc {
        set m [lindex $mine $i]; set w [lindex $mine [expr {$i + 1}]]
        incr i 2
        set pt [format "%gps/%gfF" [expr {[lindex $p 0] * 1e12}] [expr {[lindex $p 1] * 1e15}]]
        foreach t $tabs {
            set x [dict get $sv $t]; set y [dict get $m $t]
            set rel [expr {$y eq "none" ? "-" : [format %.3f%% [expr {100.0 * ($y - $x) / $x}]]}]
            set ab [expr {$y eq "none" ? "-" : [format %.3f [expr {($y - $x) * 1e12}]]}]
            puts [format "%-34s %-12s %-15s %8s %8s %8s %7s | %-28s %8s" "$cell $from->$to $tt" $pt $t [ps $x] [ps $y] $rel $ab "$stt $ssense" [ps [dict get $w $t]]]
        }
        foreach {r f} {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $m $r] && [dict exists $m $f]} {
                set d [expr {abs([dict get $m $r] - [dict get $m $f]) / min([dict get $m $r], [dict get $m $f])}]
                lappend big [format "  %-34s %-16s %-16s rise %8s fall %8s differ %5.1f%%%s" "$cell $from->$to" $pt $r/$f [ps [dict get $m $r]] [ps [dict get $m $f]] [expr {100 * $d}] [expr {$d > 0.05 ? "  > 5%" : ""}]]
            }
        }
    }
}
puts "rise against fall (independent values):"
puts [join $big \n]

# Pin capacitance: every level combination Scathe's pincap::measure takes (asynchronous pins
# held inactive), one deck each on both sides; Scathe's per-combination value from its own deck.
set pins {{DFFHQNx1 CLK {D}} {DFFHQNx1 D {CLK}} {DFFASRHQNx1 RESETN {CLK D}} {DFFASRHQNx1 CLK {D}}}
set fixed {DFFHQNx1 {} DFFASRHQNx1 {RESETN 1 SETN 1}}
set slew 10e-12
set cspecs {}
set sdecks {}
foreach q $pins {
    lassign $q cell pin free
    foreach lv [scathe::pincap::combos $free] {
        set levels [dict remove [dict merge [dict get $fixed $cell] $lv] $pin]
        lappend cspecs [dict create cell $cell pin $pin levels $levels slew $slew]
        lappend sdecks [scathe::pincap::deck $cell $pin $levels $slew]
    }
}
set t0 [clock milliseconds]
set mc [indep::pin_caps $cspecs]
set t_indep [expr {([clock milliseconds] - $t0) / 1000.0}]
set sc [scathe::run::batch $sdecks "pincap compare"]
puts "pin caps at 10 ps: [llength $cspecs] independent decks in one batch ($t_indep s); sense resistor $indep::dly::rsense ohm"
puts [format "%-22s %-22s %4s %10s %10s %8s   %s" pin levels edge "scathe/fF" "indep/fF" rel "rise/fall differ (indep)"]
foreach s $cspecs m $mc r $sc {
    set v [indep::vdd]
    foreach e {rise fall} {
        set x [expr {abs([dict get $r charge_$e]) / $v}]
        set y [dict get $m $e]
        set d [expr {abs([dict get $m rise] - [dict get $m fall]) / min([dict get $m rise], [dict get $m fall])}]
        puts [format "%-22s %-22s %4s %10.5f %10.5f %7.3f%%   %s" "[dict get $s cell] [dict get $s pin]" [dict get $s levels] $e \
            [expr {$x * 1e15}] [expr {$y * 1e15}] [expr {100.0 * ($y - $x) / $x}] [expr {$e eq "rise" ? [format "%.1f%%%s" [expr {100 * $d}] [expr {$d > 0.05 ? " > 5%" : ""}]] : ""}]]
    }
}
foreach {cell pin} {DFFHQNx1 CLK DFFHQNx1 D DFFASRHQNx1 RESETN} {
    set r [dict get [scathe::pincap::measure $cell [list $slew]] $pin]
    puts [format "scathe::pincap::measure %s %s 10ps: rise {%s} fall {%s} fF (min max over levels)" $cell $pin \
        [lmap x [dict get $r rise] {format %.5f [expr {$x * 1e15}]}] [lmap x [dict get $r fall] {format %.5f [expr {$x * 1e15}]}]]
}
