# Reference: the kit's schematic netlist asap7sc7p5t_28_R.cdl (DFFHQNx1 loops MH/MS and SH/SS,
# issue 3) and ngspice operating points of both views; storage-node finding and mapping (issue 3).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache qcrit_nodes
load_cells seq_qcrit

# Reference: issue 3 names the DFFHQNx1 storage nodes of the .cdl: MH, MS, SH, SS.
test qcrit-nodes-1 {DFFHQNx1 storage nodes found from the schematic are MH, MS, SH, SS in two loops} -setup reset_scathe -body {
    set sn [report_storage_nodes DFFHQNx1]
    list [lsort [lmap n $sn {dict get $n node}]] \
         [lsort -unique [lmap n $sn {lsort [list [dict get $n node] [dict get $n partner]]}]]
} -result {{MH MS SH SS} {{MH MS} {SH SS}}}

# Reference: the .cdl of each cell (one loop for a latch or ICG, two for a flop).
test qcrit-nodes-2 {every cell maps each storage node to its own extracted PM net} -setup reset_scathe -body {
    set out {}
    foreach c {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1 DFFASRHQNx1} {
        set sn [report_storage_nodes $c]
        set ext [lmap n $sn {dict get $n ext}]
        set pm [llength [lsearch -all -glob $ext %*]]
        lappend out $c [llength $sn] [expr {[llength [lsort -unique $ext]] == [llength $ext] && $pm == [llength $ext]}]
    }
    set out
} -result {DFFHQNx1 4 1 DFFLQx4 4 1 DHLx2 2 1 DLLx1 2 1 ICGx2 2 1 SDFHx1 4 1 DFFASRHQNx1 4 1}

# Reference: the extracted .sp device lines: the n strike node is an n-device drain, the p one a p-device drain.
test qcrit-nodes-3 {strike terminals sit on the mapped net, on devices of the right type} -setup reset_scathe -body {
    set nl [scathe::netlist::prepare DFFHQNx1 -view extracted]
    set g [scathe::snodes::graph [dict get $nl path] [dict get $nl subckt]]
    set out {}
    foreach n [report_storage_nodes DFFHQNx1] {
        set dn [dict get $g devices [dict get $n dev_n]]
        set dp [dict get $g devices [dict get $n dev_p]]
        lappend out [expr {[dict get $dn type] eq "n" && [dict get $dp type] eq "p"
            && [dict get $n ext] in [dict get $dn sd] && [dict get $n ext] in [dict get $dp sd]}]
    }
    set out
} -result {1 1 1 1}

# Reference: ngspice operating points of the schematic and extracted views (issue 3: within 5% of VDD).
test qcrit-nodes-4 {operating-point check of the mapping passes for every held state of the CI cells} -setup reset_scathe -body {
    set r [scathe::qcrit::references {DFFHQNx1 DHLx2 ICGx2} [list {0.0 dc p}]]
    dict size $r
} -result 24

# Reference: same operating points; a planted mapping fault (MH probed at SH's node) must be caught.
test qcrit-nodes-5 {planted fault: a swapped node mapping fails the operating-point check (error 1604)} -setup reset_scathe -body {
    set sn [report_storage_nodes DFFHQNx1]
    set k [list [dict get [scathe::netlist::prepare DFFHQNx1 -view schematic] path] \
               [dict get [scathe::netlist::prepare DFFHQNx1 -view extracted] path]]
    set sh ""
    foreach n $sn { if {[dict get $n node] eq "SH"} { set sh [dict get $n ext_n] } }
    set bad {}
    foreach n $sn {
        if {[dict get $n node] eq "MH"} { dict set n ext_n $sh }
        lappend bad $n
    }
    set scathe::snodes::memo($k) $bad
    set r [scathe_catch { scathe::qcrit::references {DFFHQNx1} [list {0.0 dc p}] }]
    unset scathe::snodes::memo($k)
    list [lindex $r 0] [string match "*deck*.sp*" [lindex $r 1]]
} -result {1604 1}

# Reference: ngspice's own integral of the strike current (VSTRIKE ammeter) against Q = 3 fC.
test qcrit-strike-1 {the EXP strike with td1 = td2 delivers Q (within 0.1%) in the stated direction} -setup reset_scathe -body {
    set sn [lsearch -inline -index 1 [report_storage_nodes DFFHQNx1] SS]
    set out {}
    foreach pol {n p} node [list [dict get $sn ext_n] [dict get $sn ext_p]] {
        set d [scathe::qcrit::deck DFFHQNx1 low 0 extracted {0.0 dc p} [dict create node $node q 3e-15 polarity $pol]]
        set m [scathe::run::one $d]
        lappend out [expr {abs([dict get $m qinj] - 3e-15) < 3e-18}]
    }
    set out
} -result {1 1}

cleanupTests
