# Clock-to-output delay of flops, latches (enable-to-Q edge arc), and the preset/clear arcs of
# asynchronous flops: cell_rise, cell_fall, rise_transition, fall_transition (s) at one input
# slew and output load per deck (templates/seq_delay.sp).
#
# Flop / latch deck: three active (capturing / opening) clock edges at t_k = H + 2H k; the data
# pin takes 1, 0, 1 before them, changing mid-way through the inactive phase, far from any edge.
# Edge 0 sets the state; edges 1 and 2 launch the output's two transitions (which one rises
# follows from the cell's function). The data pin uses the same slew as the clock.
# Step: 1 ps whatever the input slew. The output edge at the smallest load is ~18 ps (10-90%);
# with the 5 ps step that constraint decks use at 40 ps slews it measured 20.2 ps instead of
# 18.5 ps (DFFHQNx1 rise_transition), so the delay and transition tables keep 1 ps.

namespace eval scathe::seqdelay {}

# Inputs held constant during an arc: the arc's -side levels (every other input must be named).
proc scathe::seqdelay::data_pin {cell clk side} {
    set c [scathe::cells::get $cell]
    set d {}
    foreach p [dict get $c inputs] {
        if {$p ne $clk && ![dict exists $side $p]} { lappend d $p }
    }
    if {[llength $d] != 1} { scathe_error 2421 "$cell: expected one data input besides $clk and the -side pins {$side}, found {$d}." }
    return [lindex $d 0]
}

proc scathe::seqdelay::fill_measures {v out_rise_trig rise_dir td_rise out_fall_trig fall_dir td_fall} {
    dict set v TRIG_RISE $out_rise_trig
    dict set v TRIG_DIR_RISE $rise_dir
    dict set v TD_RISE [format %.6e $td_rise]
    dict set v TRIG_FALL $out_fall_trig
    dict set v TRIG_DIR_FALL $fall_dir
    dict set v TD_FALL [format %.6e $td_fall]
    dict set v VIN_TH_RISE [scathe::seqdeck::th input_threshold_pct_$rise_dir]
    dict set v VIN_TH_FALL [scathe::seqdeck::th input_threshold_pct_$fall_dir]
    dict set v VOUT_TH_RISE [scathe::seqdeck::th output_threshold_pct_rise]
    dict set v VOUT_TH_FALL [scathe::seqdeck::th output_threshold_pct_fall]
    foreach e {rise fall} {
        dict set v SLEW_LO_[string toupper $e] [scathe::seqdeck::th slew_lower_threshold_pct_$e]
        dict set v SLEW_HI_[string toupper $e] [scathe::seqdeck::th slew_upper_threshold_pct_$e]
    }
    return $v
}

# Deck of a clock -> output arc (flop edge arc, latch enable arc) at one slew/load point.
proc scathe::seqdelay::clock_deck {cell side slew load} {
    set ck [scathe::seqdeck::clocking $cell]
    set clk [dict get $ck clock]
    set act [dict get $ck active]
    set cls [dict get $ck close]
    set dpin [data_pin $cell $clk $side]
    set H [scathe::seqdeck::phase [list $slew] $load]
    set cedges {}
    foreach k {0 1 2} {
        set t [expr {$H + 2 * $H * $k}]
        lappend cedges $t $act [expr {$t + $H}] $cls
        set tk($k) $t
    }
    set drives [dict create $clk [list pwl [expr {$act eq "rise" ? 0 : 1}] $cedges $slew]]
    dict set drives $dpin [list pwl 1 [list [expr {$tk(0) + 1.5 * $H}] fall [expr {$tk(1) + 1.5 * $H}] rise] $slew]
    dict for {p l} $side { dict set drives $p [list const $l] }
    # Output after edge 1 (data 0) and edge 2 (data 1).
    set lv [dict merge $side [dict create $dpin 0]]
    set o1 [scathe::seqdeck::captured_output $cell $lv]
    dict set lv $dpin 1
    set o2 [scathe::seqdeck::captured_output $cell $lv]
    if {$o1 == $o2} { scathe_error 2422 "$cell: output does not depend on $dpin with {$side}; no clock arc to measure." }
    set trise [expr {$o1 ? $tk(1) : $tk(2)}]
    set tfall [expr {$o1 ? $tk(2) : $tk(1)}]
    set node [scathe::seqdeck::node $cell $clk]
    set v [scathe::seqdeck::common $cell [format "seq_delay %s %s->out slew %gps load %gfF" $cell $clk [expr {$slew*1e12}] [expr {$load*1e15}]]]
    dict set v OPTIONS [scathe::seqdeck::options]
    dict set v SOURCES [scathe::seqdeck::sources $cell $drives]
    dict set v LOAD [format %.6g $load]
    dict set v TSTEP 1p
    dict set v TSTOP [format %.6e [expr {$tk(2) + $H}]]
    set v [fill_measures $v $node $act [expr {$trise - 0.5 * $H}] $node $act [expr {$tfall - 0.5 * $H}]]
    return [scathe::deck::fill seq_delay $v]
}

# Deck of the asynchronous arcs of a flop with active-low preset and clear pins: a clock edge
# stores data 1 (or the level that leaves the output low), then PRE falls (output rises, the
# 'preset' arc of the output pin), is released, then CLR falls (output falls, the 'clear' arc).
# rise_pin / fall_pin: the async pins whose falling edge makes the output rise / fall.
# cond: the clock's level during the async edges (it returns to its idle level after H, or stays
# at the level its capturing edge left) and the data level then (the data pin moves to it 1.5H
# after the capturing edge, half a phase before the first async edge).
proc scathe::seqdelay::async_deck {cell rise_pin fall_pin side slew load cond} {
    set ck [scathe::seqdeck::clocking $cell]
    set clk [dict get $ck clock]
    set act [dict get $ck active]
    set H [scathe::seqdeck::phase [list $slew] $load]
    set busy [list $rise_pin 1 $fall_pin 1]
    set dpin [data_pin $cell $clk [dict merge $side $busy]]
    # Data level that leaves the output low after the clock edge.
    set lv [dict merge $side $busy [dict create $dpin 0]]
    set dl [expr {[scathe::seqdeck::captured_output $cell $lv] ? 1 : 0}]
    set t0 $H
    set cedges [list $t0 $act]
    if {[dict get $cond $clk] != [scathe::seqdeck::level_after $act]} { lappend cedges [expr {$t0 + $H}] [scathe::seqdeck::other $act] }
    set drives [dict create $clk [list pwl [expr {$act eq "rise" ? 0 : 1}] $cedges $slew]]
    set dc [dict get $cond $dpin]
    dict set drives $dpin [expr {$dc == $dl ? [list const $dl] : [list pwl $dl [list [expr {$t0 + 1.5 * $H}] [expr {$dc ? "rise" : "fall"}]] $slew]}]
    set tr [expr {$t0 + 2 * $H}]
    set tf [expr {$t0 + 4 * $H}]
    dict set drives $rise_pin [list pwl 1 [list $tr fall [expr {$tr + $H}] rise] $slew]
    dict set drives $fall_pin [list pwl 1 [list $tf fall [expr {$tf + $H}] rise] $slew]
    dict for {p l} $side { if {$p ni [list $rise_pin $fall_pin]} { dict set drives $p [list const $l] } }
    set v [scathe::seqdeck::common $cell [format "seq_async %s %s/%s->out slew %gps load %gfF {%s}" $cell $rise_pin $fall_pin [expr {$slew*1e12}] [expr {$load*1e15}] $cond]]
    dict set v OPTIONS [scathe::seqdeck::options]
    dict set v SOURCES [scathe::seqdeck::sources $cell $drives]
    dict set v LOAD [format %.6g $load]
    dict set v TSTEP 1p
    dict set v TSTOP [format %.6e [expr {$tf + $H}]]
    set v [fill_measures $v [scathe::seqdeck::node $cell $rise_pin] fall [expr {$tr - 0.5 * $H}] \
        [scathe::seqdeck::node $cell $fall_pin] fall [expr {$tf - 0.5 * $H}]]
    return [scathe::deck::fill seq_delay $v]
}

# Conditions of the asynchronous arcs: the clock's and the data pin's levels during the async
# edges, all four. A preset or clear arc without `when` must hold at each; measured on
# DFFASRHQNx1 at 10 ps / 0.72 fF (2026-12-17): RESETN->QN cell_rise 50.6 ps with the clock low,
# 64.4 ps with it high.
proc scathe::seqdelay::async_conditions {cell rise_pin fall_pin side} {
    set clk [dict get [scathe::seqdeck::clocking $cell] clock]
    set dpin [data_pin $cell $clk [dict merge $side [list $rise_pin 1 $fall_pin 1]]]
    return [scathe::pincap::combos [list $clk $dpin]]
}

proc scathe::seqdelay::values {m} { return [scathe::comb::values $m] }

# measure_clock CELL SIDE POINTS -> list of value dicts (s), one per {slew load} point.
proc scathe::seqdelay::measure_clock {cell side points} {
    set decks {}
    foreach p $points { lassign $p s l; lappend decks [clock_deck $cell $side $s $l] }
    set out {}
    foreach m [scathe::run::batch $decks "clk->out $cell"] { lappend out [values $m] }
    return $out
}

# measure_async CELL RISE_PIN FALL_PIN SIDE POINTS -> list of value dicts (s), one per point: each
# value the largest over async_conditions (the worst condition is logged per point).
proc scathe::seqdelay::measure_async {cell rise_pin fall_pin side points} {
    set conds [async_conditions $cell $rise_pin $fall_pin $side]
    set out {}
    foreach p $points group [async_each $cell $rise_pin $fall_pin $side $points] {
        set worst {}
        foreach k [dict keys [lindex $group 0]] {
            set vals [lmap g $group { dict get $g $k }]
            set i [lindex [lsort -real -decreasing -indices $vals] 0]
            dict set worst $k [lindex $vals $i]
            if {$k in {cell_rise cell_fall}} {
                scathe::log::msg [format "%s %s->out %s at %g ps / %g fF: worst {%s} %.2f ps, least %.2f ps" $cell \
                    [expr {$k eq "cell_rise" ? $rise_pin : $fall_pin}] $k [expr {[lindex $p 0]*1e12}] [expr {[lindex $p 1]*1e15}] \
                    [lindex $conds $i] [expr {[lindex $vals $i]*1e12}] [expr {[tcl::mathfunc::min {*}$vals]*1e12}]]
            }
        }
        lappend out $worst
    }
    return $out
}

# async_each CELL RISE_PIN FALL_PIN SIDE POINTS -> per point, the list of value dicts (s) of every
# condition (async_conditions order).
proc scathe::seqdelay::async_each {cell rise_pin fall_pin side points} {
    set conds [async_conditions $cell $rise_pin $fall_pin $side]
    set decks {}
    foreach p $points { lassign $p s l; foreach c $conds { lappend decks [async_deck $cell $rise_pin $fall_pin $side $s $l $c] } }
    set res [lmap m [scathe::run::batch $decks "async->out $cell"] { values $m }]
    set out {}
    set n [llength $conds]
    foreach p $points {
        lappend out [lrange $res 0 [expr {$n - 1}]]
        set res [lrange $res $n end]
    }
    return $out
}
