# Input stimulus: the shipped header's normalized_driver_waveform (Liberate's pre-driver
# shape), scaled to a slew, as a PWL. A linear ramp is never used for a characterised input.
#
# The waveform table gives, for each slew index, the time (library time unit) at which the
# input reaches each normalized voltage. Times scale linearly with slew between rows; a slew
# between two rows is interpolated linearly, outside the rows extrapolated from the nearest two.

namespace eval scathe::stim {}

# Times (s) at which the waveform reaches each normalized voltage for slew (s).
proc scathe::stim::shape {slew {dir rise}} {
    set h [scathe::corner::header]
    set ts [scathe::liberty::time_scale $h]
    set w [dict get $h driver_waveform]
    if {![dict exists $w $dir]} { set dir default }
    set wf [dict get $w $dir]
    set slews [dict get $wf slews]
    set rows [dict get $wf times]
    set s [expr {$slew / $ts}]
    set n [llength $slews]
    set i 0
    while {$i < $n - 2 && $s > [lindex $slews [expr {$i + 1}]]} { incr i }
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set f [expr {($s - $s0) / double($s1 - $s0)}]
    set times {}
    foreach a [lindex $rows $i] b [lindex $rows [expr {$i + 1}]] {
        lappend times [expr {($a + $f * ($b - $a)) * $ts}]
    }
    return [list [dict get $wf voltages] $times]
}

# One edge as PWL points starting at t0 (s): dir rise goes 0 -> vdd, fall vdd -> 0.
proc scathe::stim::edge {t0 slew dir vdd} {
    lassign [shape $slew $dir] volts times
    set pts {}
    foreach v $volts t $times {
        set vv [expr {$dir eq "rise" ? $v * $vdd : (1.0 - $v) * $vdd}]
        lappend pts [expr {$t0 + $t}] $vv
    }
    return $pts
}

# Time from the start of an edge to its 50% crossing (s), i.e. where the input threshold lies.
proc scathe::stim::t50 {slew dir {pct 50}} {
    lassign [shape $slew $dir] volts times
    set x [expr {$dir eq "rise" ? $pct / 100.0 : 1.0 - $pct / 100.0}]
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$x >= $v0 && $x <= $v1} { return [expr {$t0 + ($t1 - $t0) * ($x - $v0) / ($v1 - $v0)}] }
    }
    return [lindex $times end]
}

# PWL text for a sequence of edges: {time_of_50pct_crossing dir} pairs, with start level.
# The edge is placed so that its input-threshold crossing lands at the given time.
proc scathe::stim::pwl {start_level edges slew vdd} {
    set pts [list 0 [expr {$start_level ? $vdd : 0.0}]]
    foreach {tc dir} $edges {
        set t0 [expr {$tc - [t50 $slew $dir]}]
        set last [lindex $pts end-1]
        if {$t0 <= $last} { scathe_error 701 "stimulus edges overlap at [expr {$tc*1e12}] ps (slew [expr {$slew*1e12}] ps)." }
        lappend pts {*}[edge $t0 $slew $dir $vdd]
    }
    set out "PWL("
    foreach {t v} $pts { append out [format "%.6e %.6g " $t $v] }
    return "[string trimright $out])"
}
