# make tables: char_timing of a list of cells at a list of ages, into build/tables (the sets that
# make accuracy, make lib and the morning answer read). Prints one progress line per run.
# Usage: bin/scathe scripts/char_tables.tcl FLAVOUR CORNER CELLS POINTS AGES STRESSES
#   CELLS "all" or a list; POINTS full|sample; AGES e.g. "0 22mV 41mV 77mV"; STRESSES "dc ac".
lassign $argv fl co cells pts ages stresses
foreach {v d} {fl R co TT cells all pts full ages 0 stresses dc} { if {[set $v] eq ""} { set $v $d } }
set_corner -corner $co -flavour $fl
load_cells seq
load_cells comb
if {$cells eq "all"} { set cells [scathe::cells::names] }
set runs {}
foreach age $ages {
    foreach st [expr {$age in {0 0mV} ? {dc} : $stresses}] {
        foreach c $cells { lappend runs [list $c $age $st] }
    }
}
set k 0
set t0 [clock seconds]
foreach r $runs {
    lassign $r c age st
    set_age -dvt $age -stress $st
    set t1 [clock seconds]
    set p [char_timing $c -points $pts]
    puts [format "tables %2d/%d %-12s %-6s %s %s: %4d s (%d s in all) -> %s" [incr k] [llength $runs] $c $age $st $pts \
        [expr {[clock seconds] - $t1}] [expr {[clock seconds] - $t0}] $p]
    flush stdout
}
