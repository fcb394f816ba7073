# Measurement behind the morning answer's "setup: not every point slower" rows: DFFHQNx1 D
# setup_rising rise_constraint at the slowest data slew (320 ps), searched to 0.02 ps, fresh
# against aged (p-devices). Not a test; run by hand:
#   bin/scathe tests/cases/aged_setup_slowslew.tcl
# Measured 2026-12-17 (card_compat 107), clock slew 5/40/160 ps: fresh 36.82/26.56/15.56,
# 22 mV DC 35.08/24.66/14.15, 77 mV DC 33.36/22.67/12.86 ps.
set_corner -corner TT -flavour R
load_cells
set_jobs 4
set arc [scathe::fitseq::find_arc DFFHQNx1 setup_rising D]
set plans {}
foreach rs {5 40 160} { lappend plans [scathe::constraint::plan DFFHQNx1 $arc rise 320e-12 [expr {$rs*1e-12}]] }
foreach {age dvt stress} {fresh 0 dc dc22 0.022 dc dc77 0.077 dc} {
    if {$dvt == 0} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age $dvt $stress p dVth }
    set r [scathe::constraint::solve $plans "setup $age" 0.02e-12]
    puts [format "%-6s %s" $age [join [lmap s $r {format "%.2f" [expr {[dict get $s x]*1e12}]}] " "]]
}
