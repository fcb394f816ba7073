# Plumbing of the independent checks (docs/CHECKS.md): decks written here by hand, not filled
# from templates/ and not built by Scathe's stimulus, deck or judging code. What both routes
# share is the kit side only: the prepared netlist of the view (netlist::prepare), the model
# card, OSDI library, temperature, supply and ageing parameters (deck::common), the header's
# thresholds and normalized_driver_waveform (corner::header), and the pool that runs ngspice
# (run::batch; a deck's cache key is its text, so these decks never share an entry with
# Scathe's own). Node names: every input by its lower-case pin name, every output by its
# lower-case pin name, supplies vdd and 0.

namespace eval indep {}

# Header value in volts for a *_pct_* threshold key; the supply in volts.
proc indep::vdd {} { return [scathe::corner::voltage] }
proc indep::th {key} { return [expr {[dict get [scathe::corner::header] $key] / 100.0 * [vdd]}] }

# Times (s) at which one driver-waveform edge of this slew (s) reaches each normalized voltage:
# the header row of that slew, or the two rows around it mixed linearly.
proc indep::shape {slew dir} {
    set h [scathe::corner::header]
    set ts [scathe::liberty::time_scale $h]
    set w [dict get $h driver_waveform]
    set wf [dict get $w [expr {[dict exists $w $dir] ? $dir : "default"}]]
    set s [expr {$slew / $ts}]
    set xs [dict get $wf slews]
    set rows [dict get $wf times]
    set k [lsearch -real -exact $xs $s]
    if {$k >= 0} { return [list [dict get $wf voltages] [lmap t [lindex $rows $k] {expr {$t * $ts}}]] }
    set i [expr {max(0, min([llength $xs] - 2, [llength [lmap x $xs {if {$x < $s} {set x} else continue}]] - 1))}]
    set f [expr {($s - [lindex $xs $i]) / double([lindex $xs $i+1] - [lindex $xs $i])}]
    return [list [dict get $wf voltages] [lmap a [lindex $rows $i] b [lindex $rows $i+1] {expr {($a + $f * ($b - $a)) * $ts}}]]
}

# Time from an edge's start to its crossing of the input threshold (s).
proc indep::to_threshold {slew dir} {
    lassign [shape $slew $dir] vs ts
    set x [expr {[th input_threshold_pct_$dir] / [vdd]}]
    if {$dir eq "fall"} { set x [expr {1.0 - $x}] }
    foreach v0 [lrange $vs 0 end-1] v1 [lrange $vs 1 end] t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] {
        if {$x >= $v0 && $x <= $v1} { return [expr {$t0 + ($t1 - $t0) * ($x - $v0) / ($v1 - $v0)}] }
    }
    error "indep: threshold not inside the driver waveform"
}

# PWL source value: starts at LEVEL (0/1); EDGES is a list of {time dir}, time = the edge's
# input-threshold crossing (s). Edges closer than their span are an error.
proc indep::pwl {level edges slew} {
    set v [vdd]
    set pts [list 0 [expr {$level ? $v : 0.0}]]
    foreach {tc dir} $edges {
        lassign [shape $slew $dir] vs ts
        set t0 [expr {$tc - [to_threshold $slew $dir]}]
        if {$t0 <= [lindex $pts end-1]} { error "indep: edges overlap at [expr {$tc * 1e12}] ps" }
        foreach x $vs t $ts { lappend pts [expr {$t0 + $t}] [expr {($dir eq "rise" ? $x : 1.0 - $x) * $v}] }
    }
    return "PWL([join [lmap {t y} $pts {format {%.6e %.6g} $t $y}] { }])"
}

# Deck text up to and including the DUT line. SOURCES: dict pin -> SPICE source value (a level
# 0/1 or a PWL(...) string). Every input must be given.
proc indep::head {title cell sources} {
    set nl [scathe::netlist::prepare $cell]
    set c [scathe::deck::common $title [list [dict get $nl path]]]
    set out "* indep: [dict get $c TITLE]\n.include [dict get $c MODEL_CARD]\n[dict get $c NETLISTS]\n.temp [dict get $c TEMP]\n[dict get $c AGE_PARAMS]\n"
    append out "VDD vdd 0 [dict get $c VDD]\n"
    set ports {}
    foreach p [dict get $nl ports] {
        if {$p eq "VDD"} { lappend ports vdd; continue }
        if {$p eq "VSS"} { lappend ports 0; continue }
        lappend ports [string tolower $p]
    }
    foreach p [dict get [scathe::cells::get $cell] inputs] {
        if {![dict exists $sources $p]} { error "indep: input $p of $cell has no source" }
        set s [dict get $sources $p]
        if {$s in {0 1}} { set s [expr {$s ? [dict get $c VDD] : 0}] }
        append out "V_$p [string tolower $p] 0 $s\n"
    }
    append out "XDUT [join $ports { }] [dict get $nl subckt]\n"
    return $out
}

# Deck tail: transient to TSTOP with step TSTEP (s), the given .meas lines, one OpenMP thread
# (two spin-wait on a 2-core mask), the OSDI model, end. Names in OPTIONAL may fail to measure
# without error (their value is then the word failed): a check that finds no edge says so.
proc indep::tail {tstep tstop measures {optional {}}} {
    set out ""
    if {[llength $optional]} { append out "* scathe-optional: [join $optional { }]\n" }
    append out [format ".tran %.4e %.6e\n" $tstep $tstop]
    append out "[join $measures \n]\n"
    append out ".control\nset num_threads=1\npre_osdi [scathe::env::osdi]\n.endc\n.end\n"
    return $out
}

# Run decks through the pool; a failed deck (ngspice error, a non-optional measure) raises,
# naming the deck. -> list of measure dicts in order.
proc indep::run {decks label} { return [scathe::run::batch $decks "indep $label"] }
