# Table files for calc_path's example paths (make path-tables; run by bin/scathe): every cell of
# tests/cases/path_*.v is measured into build/path/tables/<set>/ (unless already there) with
# char_timing's measurement code, fresh and aged (41 mV, DC). char_timing's own build/tables is
# never written; calc_path reads it first when it holds a cell (see the report for which was used).
#   combinational cells: the header's full 7x7 grid;
#   sequential cells: a 3x3 subgrid of the header grid around what the example paths use (slews
#   5, 20, 40 ps; loads 0.72, 1.44, 2.88 fF) and only the arcs a path needs (launch clock-to-
#   output, capture setup and hold of D, the ICG's CLK->GCLK), to keep the run short.
# Usage: bin/scathe scripts/path_tables.tcl [age ...]   (ages: fresh, 41mV; default both)
load_cells comb
load_cells seq
set ages [expr {[llength $argv] ? $argv : {fresh 41mV}}]
set root [scathe::pathtables::default_root]
set seq_slews {5 20 40}
set seq_loads {0.72 1.44 2.88}
set plan {
    INVx1 {} BUFx2 {} NAND2x1 {} NOR2x1 {}
    ICGx2 {combinational}
    SDFHx1 {setup_rising/D hold_rising/D}
    DFFHQNx1 {rising_edge setup_rising/D hold_rising/D}
}
foreach age $ages {
    if {$age eq "fresh"} { set_age } else { set_age -dvt $age -stress dc }
    foreach {cell types} $plan {
        if {![catch {scathe::pathcalc::table $cell [list $root]}]} { puts "$cell [scathe::pathcalc::set_name]: table present"; continue }
        set t0 [clock seconds]
        if {$types eq ""} {
            set p [scathe::pathtables::make $cell $root]
        } else {
            set p [scathe::pathtables::make $cell $root $seq_slews $seq_loads $types]
        }
        puts "$cell [scathe::pathcalc::set_name]: $p ([expr {[clock seconds] - $t0}] s)"
    }
}
set_age
