# Input pin capacitance by charge integration (templates/pincap.sp): the pin's source current
# integrated over one normalized_driver_waveform edge, divided by VDD; rising and falling edges
# separately, at each slew given and for every combination of the other inputs' levels
# (asynchronous active-low pins held inactive). Result per pin: {min max} over those conditions;
# the Liberty value is the max (the shipped library's rise/fall_capacitance is the top of its range).

namespace eval scathe::pincap {}

proc scathe::pincap::method_text {} {
    return "charge integration: |integral of the pin source current over the edge| / VDD, rise and fall separately; value = max over input slews and the other inputs' levels, range = {min max}"
}

# Pins held inactive-high: the -from pins of preset/clear arcs.
proc scathe::pincap::async_pins {cell} {
    set out {}
    foreach a [scathe::cells::arcs $cell] {
        if {[dict get $a timing_type] in {preset clear}} { lappend out [dict get $a from] }
    }
    return [lsort -unique $out]
}

# Every level combination of the pins in list (as dicts).
proc scathe::pincap::combos {pins} {
    set out [list {}]
    foreach p $pins {
        set n {}
        foreach d $out { lappend n [dict merge $d [list $p 0]] [dict merge $d [list $p 1]] }
        set out $n
    }
    return $out
}

proc scathe::pincap::deck {cell pin levels slew} {
    set H [scathe::seqdeck::phase [list $slew]]
    set span [scathe::seqdeck::span $slew]
    set tr $H
    set tf [expr {2 * $H}]
    set drives [dict create $pin [list pwl 0 [list $tr rise $tf fall] $slew]]
    dict for {p l} $levels { dict set drives $p [list const $l] }
    set v [scathe::seqdeck::common $cell [format "pincap %s %s slew %gps {%s}" $cell $pin [expr {$slew*1e12}] $levels]]
    dict set v OPTIONS [scathe::seqdeck::options]
    dict set v SOURCES [scathe::seqdeck::sources $cell $drives]
    dict set v PIN $pin
    dict set v LOAD [format %.6g [scathe::constraint::load]]
    dict set v TSTEP [scathe::seqdeck::tstep [list $slew]]
    dict set v TSTOP [format %.6e [expr {3 * $H}]]
    set r0 [expr {$tr - [scathe::stim::t50 $slew rise]}]
    set f0 [expr {$tf - [scathe::stim::t50 $slew fall]}]
    dict set v T0_RISE [format %.6e $r0]
    dict set v T1_RISE [format %.6e [expr {$r0 + $span}]]
    dict set v T0_FALL [format %.6e $f0]
    dict set v T1_FALL [format %.6e [expr {$f0 + $span}]]
    return [scathe::deck::fill pincap $v]
}

# measure CELL SLEWS -> dict pin -> {rise {min max} fall {min max}} in F.
proc scathe::pincap::measure {cell slews} {
    set c [scathe::cells::get $cell]
    set asyncs [async_pins $cell]
    set vdd [scathe::corner::voltage]
    set decks {}
    set keys {}
    foreach pin [dict get $c inputs] {
        set others {}
        set fixed {}
        foreach p [dict get $c inputs] {
            if {$p eq $pin} continue
            if {$p in $asyncs} { dict set fixed $p 1 } else { lappend others $p }
        }
        foreach lv [combos $others] {
            foreach s $slews {
                lappend decks [deck $cell $pin [dict merge $fixed $lv] $s]
                lappend keys $pin
            }
        }
    }
    set res [scathe::run::batch $decks "pincap $cell"]
    set out {}
    foreach pin $keys m $res {
        foreach e {rise fall} {
            set cap [expr {abs([dict get $m charge_$e]) / $vdd}]
            if {![dict exists $out $pin $e]} {
                dict set out $pin $e [list $cap $cap]
            } else {
                lassign [dict get $out $pin $e] lo hi
                dict set out $pin $e [list [expr {min($lo, $cap)}] [expr {max($hi, $cap)}]]
            }
        }
    }
    return $out
}
