# A batch of 64 INVx1 decks (8 slews x 8 loads), used by the cache tests and `make bench`.
# Usage: bin/scathe tests/cases/inv_batch.tcl  (prints one line per point: slew load cell_rise cell_fall)
load_cells comb
set points {}
foreach s {5 8 10 15 20 30 40 60} {
    foreach l {0.72 1.0 1.44 2.0 2.88 4.0 5.76 8.0} {
        lappend points [list [expr {$s * 1e-12}] [expr {$l * 1e-15}]]
    }
}
set ::inv_batch_values [scathe::comb::measure INVx1 A Y negative_unate {} $points]
if {[info exists ::env(SCATHE_BATCH_PRINT)]} {
    foreach p $points v $::inv_batch_values {
        puts [format "%g %g %.4f %.4f" {*}$p [expr {[dict get $v cell_rise]*1e12}] [expr {[dict get $v cell_fall]*1e12}]]
    }
}
