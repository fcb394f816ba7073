# The morning answer for each sequential cell (`make morning`): clock-to-output, setup, hold and
# min_pulse_width fresh and at each age, and Qcrit of one storage node per cell (the slave latch
# node of a flop, the latch node of a latch, the ICG's latch node), each held high.
# Arguments: flavour corner {cells} {ages} {stresses}.
lassign $argv flavour corner cells ages stresses
set_corner -corner $corner -flavour $flavour
load_cells {*}$cells
# One storage node per cell, named as the kit schematic names it (report_storage_nodes lists all).
set node {DFFHQNx1 SS DFFLQx4 SS DHLx2 MH DLLx1 MH ICGx2 MH SDFHx1 SS DFFASRHQNx1 SS}
foreach c $cells {
    set q [expr {[dict exists $node $c] ? [list -qcrit_nodes [list [dict get $node $c]]] : {}}]
    puts [report_ageing $c -ages $ages -stress $stresses {*}$q]
}
