# State groups of sequential cells (Liberty's ff / latch / statetable / clock_gating_integrated_cell),
# recorded by define_state next to define_cell, read by char_timing and the Liberty writer.

namespace eval scathe::seqinfo {
    variable state
    array set state {}
    variable groups {ff latch statetable clock_gating_integrated_cell}
}

proc scathe::seqinfo::set_state {cell group body} {
    variable state
    variable groups
    scathe::cells::get $cell
    if {$group ni $groups} { scathe_error 2401 "define_state $cell: unknown group '$group'; use one of: $groups." }
    if {[catch {dict size $body}]} { scathe_error 2402 "define_state $cell: $group wants a dict {key value ...}." }
    dict set state($cell) $group $body
    return $state($cell)
}

# dict of groups (empty for a combinational cell)
proc scathe::seqinfo::get {cell} {
    variable state
    scathe::cells::get $cell
    if {![info exists state($cell)]} { return {} }
    return $state($cell)
}

define_cmd_args define_state {cell [-ff {var1 var2 clocked_on expr next_state expr ?clear expr? ?preset expr? ...}] [-latch {var1 var2 enable expr data_in expr}] [-statetable {inputs .. outputs .. table ..}] [-clock_gating_integrated_cell value]} \
    "Record a sequential cell's state group with Liberty's own keys (ff, latch, statetable, clock_gating_integrated_cell)."
proc define_state {args} {
    parse_key_args define_state args keys {-ff -latch -statetable -clock_gating_integrated_cell} flags {}
    check_argc define_state $args 1 1
    set cell [lindex $args 0]
    set r {}
    foreach g {ff latch statetable} {
        if {[info exists keys(-$g)]} { set r [scathe::seqinfo::set_state $cell $g $keys(-$g)] }
    }
    if {[info exists keys(-clock_gating_integrated_cell)]} {
        set r [scathe::seqinfo::set_state $cell clock_gating_integrated_cell [list value $keys(-clock_gating_integrated_cell)]]
    }
    return $r
}
