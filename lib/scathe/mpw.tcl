# min_pulse_width of a clock pin by bisection on the pulse width (scathe::search::bisect), with
# the check criterion of constraint.tcl: after the pulse the cell must have captured (flop) or
# passed (latch) new data with the output transition within 10% of its relaxed delay.
# rise_constraint = narrowest high pulse, fall_constraint = narrowest low pulse, per clock slew.
#   active pulse (starts with the capturing/opening edge): clock edges act at t0, other at t0+H,
#     act at tc, other at tc+w; data switches v0 -> v1 at t0 + 1.5H.
#   inactive pulse (flops only): act at t0; data switches at t0 + 0.5H; other at tc-w, act at tc.
# Conditions: the table is the largest width over every level of the other inputs under which the
# pulse changes the output (conditions): for a clock pin the levels of the data and select inputs
# during the pulse (D; SE, SI and D of a scan flop), each reached by toggling one of them before
# the pulse so that the cell starts from the opposite state; for a preset/clear pin the clock's
# level during the pulse. A Liberty min_pulse_width without `when` must hold whatever those levels
# are. Why: DFFHQNx1's low pulse at 10 ps clock slew needs 20.25 ps with D rising to 1 and
# 25.87 ps with D falling to 0 (2026-12-17; tests/checks_entries.test checks it with decks of its
# own), and its high pulse 35.62 ps with D 1 and 27.03 ps with D 0: no one level is the worst.
# The clock is built with scathe::seqdeck::pulse_pwl, so a pulse narrower than its edges is the
# two driver-waveform edges cut where they meet (it no longer reaches the rail). The search floor
# is the pulse's own slew (a pulse narrower than one 10-90% edge is not characterised; the
# shipped tables show the same floor): when the cell passes there, the floor is reported (logged).

namespace eval scathe::mpw {}

# Conditions of a pulse on ARC's pin -> list of dicts {levels LV toggle PIN}: LV gives every input
# other than the pulsed pin and the arc's -side pins its level during the pulse; PIN is the input
# switched before the pulse (from the opposite level) so the cell starts from the other state.
# Clock pins: every level combination under which some input's switch changes the captured
# output (the first such input of the cell's input order is toggled). Preset/clear pins: the
# clock's two levels (the data level is the one clocked in to start opposite to the forced level).
proc scathe::mpw::conditions {cell arc} {
    set ck [scathe::seqdeck::clocking $cell]
    set clk [dict get $ck clock]
    set P [dict get $arc to]
    set side [dict get $arc side]
    if {[scathe::constraint::is_async $cell $P]} {
        return [list [dict create levels [dict create $clk 0] toggle ""] [dict create levels [dict create $clk 1] toggle ""]]
    }
    set free {}
    foreach p [dict get [scathe::cells::get $cell] inputs] {
        if {$p ne $clk && ![dict exists $side $p]} { lappend free $p }
    }
    if {![llength $free]} { scathe_error 2466 "$cell: no input besides $clk and the -side pins {$side} to capture with." }
    set out {}
    foreach lv [scathe::pincap::combos $free] {
        set o1 [scathe::seqdeck::captured_output $cell [dict merge $side $lv]]
        foreach p $free {
            set o0 [scathe::seqdeck::captured_output $cell [dict merge $side $lv [list $p [expr {![dict get $lv $p]}]]]]
            if {$o0 != $o1} { lappend out [dict create levels $lv toggle $p]; break }
        }
    }
    if {![llength $out]} { scathe_error 2461 "$cell: no input level of {$free} changes the output under {$side}." }
    return $out
}

# Short text of a condition for names and logs: "D=0", "SE=1 SI=0 D=1".
proc scathe::mpw::cond_text {cond} {
    return [join [lmap {p l} [dict get $cond levels] {string cat $p = $l}] " "]
}

proc scathe::mpw::plan {cell arc pulse slew cond} {
    if {[scathe::constraint::is_async $cell [dict get $arc to]]} { return [async_plan $cell $arc $pulse $slew $cond] }
    set ck [scathe::seqdeck::clocking $cell]
    set clk [dict get $ck clock]
    set act [dict get $ck active]
    set oth [dict get $ck close]
    set side [dict get $arc side]
    set lv [dict get $cond levels]
    set dpin [dict get $cond toggle]
    set v1 [dict get $lv $dpin]
    set o1 [scathe::seqdeck::captured_output $cell [dict merge $side $lv]]
    set H [scathe::constraint::phase [list $slew]]
    set t0 $H
    set tc [expr {$t0 + 2 * $H}]
    set floor $slew
    set active [expr {$pulse eq $act}]
    set name [format "%s %s min_pulse_width %s pulse (slew %g ps, %s)" $cell $clk [expr {$pulse eq "rise" ? "high" : "low"}] [expr {$slew*1e12}] [cond_text $cond]]
    return [dict create name $name cell $cell clk $clk act $act oth $oth active $active dpin $dpin v1 $v1 \
        held [dict merge $side [dict remove $lv $dpin]] cond [cond_text $cond] \
        H $H t0 $t0 tc $tc slew $slew expected $o1 transition 1 \
        lo $floor hi $H]
}

# The deck values both pulse-width decks share (title, sources, load, step, stop time).
proc scathe::mpw::deck_values {cell s w drives slew tend} {
    set v [scathe::seqdeck::common $cell [format "mpw %s w=%.4gps" [dict get $s name] [expr {$w*1e12}]]]
    dict set v OPTIONS [scathe::seqdeck::options]
    dict set v SOURCES [scathe::seqdeck::sources $cell $drives]
    dict set v LOAD [format %.6g [scathe::constraint::load]]
    dict set v TSTEP [scathe::seqdeck::tstep [list $slew]]
    dict set v TSTOP [format %.6e $tend]
    dict set v PROBE_MEASURES ""
    return $v
}

proc scathe::mpw::deck {s w} {
    if {[dict exists $s async]} { return [async_deck $s $w] }
    set cell [dict get $s cell]
    set H [dict get $s H]
    set t0 [dict get $s t0]
    set tc [dict get $s tc]
    set act [dict get $s act]
    set oth [dict get $s oth]
    set slew [dict get $s slew]
    if {[dict get $s active]} {
        set cedges [list $t0 $act [expr {$t0 + $H}] $oth $tc $act [expr {$tc + $w}] $oth]
        set tdata [expr {$t0 + 1.5 * $H}]
        set tend [expr {$tc + $w + $H}]
    } else {
        set cedges [list $t0 $act [expr {$tc - $w}] $oth $tc $act]
        set tdata [expr {$t0 + 0.5 * $H}]
        set tend [expr {$tc + $H}]
    }
    set drives [dict create [dict get $s clk] [list pulse [scathe::seqdeck::level_after $oth] $cedges $slew]]
    set v1 [dict get $s v1]
    dict set drives [dict get $s dpin] [list pwl [expr {!$v1}] [list $tdata [expr {$v1 ? "rise" : "fall"}]] $slew]
    dict for {p l} [dict get $s held] { dict set drives $p [list const $l] }
    set odir [expr {[dict get $s expected] ? "rise" : "fall"}]
    set v [deck_values $cell $s $w $drives $slew $tend]
    dict set v TRIG [scathe::seqdeck::node $cell [dict get $s clk]]
    dict set v TRIG_DIR $act
    dict set v TD [format %.6e [expr {$tc - 0.5 * $H + ([dict get $s active] ? 0 : -$w)}]]
    dict set v VIN_TH [scathe::seqdeck::th input_threshold_pct_$act]
    dict set v VOUT_TH [scathe::seqdeck::th output_threshold_pct_$odir]
    dict set v OUT_DIR $odir
    dict set v TCHK [format %.6e [expr {$tend - 0.1 * $H}]]
    return [scathe::deck::fill seq_check $v]
}

# Asynchronous pin pulse (preset/clear pins): a clock edge stores the level opposite to the
# forced one; the clock then stays at the condition's level (returning to its idle level after H,
# or staying at the level its capturing edge left); the pin is asserted at tc for w and released.
# The forced output transition must arrive within the criterion and the output must keep the
# forced level after the release.
proc scathe::mpw::async_plan {cell arc pulse slew cond} {
    set ck [scathe::seqdeck::clocking $cell]
    set clk [dict get $ck clock]
    set P [dict get $arc to]
    set side [dict get $arc side]
    set rel [scathe::constraint::directions $cell $arc]
    set assert [scathe::seqdeck::other $rel]
    if {$pulse ne $assert} { scathe_error 2464 "$cell: $P pulses only to its asserted level ($assert)." }
    set dpin [scathe::seqdelay::data_pin $cell $clk [dict merge $side [list $P 1]]]
    set idle [scathe::seqdeck::level_after $rel]
    set forced [scathe::seqdeck::captured_output $cell [dict merge $side [list $dpin 0 $P [expr {!$idle}]]]]
    set dl ""
    foreach l {0 1} {
        if {[scathe::seqdeck::captured_output $cell [dict merge $side [list $dpin $l $P $idle]]] != $forced} { set dl $l }
    }
    if {$dl eq ""} { scathe_error 2465 "$cell: no data level leaves the output opposite to what $P forces." }
    set H [scathe::constraint::phase [list $slew]]
    set name [format "%s %s min_pulse_width %s pulse (slew %g ps, %s)" $cell $P [expr {$pulse eq "rise" ? "high" : "low"}] [expr {$slew*1e12}] [cond_text $cond]]
    return [dict create async 1 name $name cell $cell clk $clk act [dict get $ck active] pin $P assert $assert idle $idle \
        clk_level [dict get $cond levels $clk] cond [cond_text $cond] \
        dpin $dpin dl $dl side $side H $H t0 $H tc [expr {3 * $H}] slew $slew expected $forced transition 1 lo $slew hi $H]
}

proc scathe::mpw::async_deck {s w} {
    set cell [dict get $s cell]
    set H [dict get $s H]
    set t0 [dict get $s t0]
    set tc [dict get $s tc]
    set act [dict get $s act]
    set slew [dict get $s slew]
    set cedges [list $t0 $act]
    if {[dict get $s clk_level] != [scathe::seqdeck::level_after $act]} { lappend cedges [expr {$t0 + $H}] [scathe::seqdeck::other $act] }
    set drives [dict create [dict get $s clk] [list pwl [scathe::seqdeck::level_after [scathe::seqdeck::other $act]] $cedges $slew]]
    dict set drives [dict get $s dpin] [list const [dict get $s dl]]
    dict set drives [dict get $s pin] [list pulse [dict get $s idle] [list $tc [dict get $s assert] [expr {$tc + $w}] [scathe::seqdeck::other [dict get $s assert]]] $slew]
    dict for {p l} [dict get $s side] { dict set drives $p [list const $l] }
    set odir [expr {[dict get $s expected] ? "rise" : "fall"}]
    set tend [expr {$tc + $w + $H}]
    set v [deck_values $cell $s $w $drives $slew $tend]
    dict set v TRIG [scathe::seqdeck::node $cell [dict get $s pin]]
    dict set v TRIG_DIR [dict get $s assert]
    dict set v TD [format %.6e [expr {$tc - 0.5 * $H}]]
    dict set v VIN_TH [scathe::seqdeck::th input_threshold_pct_[dict get $s assert]]
    dict set v VOUT_TH [scathe::seqdeck::th output_threshold_pct_$odir]
    dict set v OUT_DIR $odir
    dict set v TCHK [format %.6e [expr {$tend - 0.1 * $H}]]
    return [scathe::deck::fill seq_check $v]
}

# Which pulses a pin has: both for a flop clock, the opening (active) pulse for a latch clock,
# the asserting pulse for an asynchronous pin.
proc scathe::mpw::pulses {cell {arc ""}} {
    if {$arc ne "" && [scathe::constraint::is_async $cell [dict get $arc to]]} {
        return [scathe::seqdeck::other [scathe::constraint::directions $cell $arc]]
    }
    set ck [scathe::seqdeck::clocking $cell]
    if {[dict get $ck kind] eq "flop"} { return {rise fall} }
    if {[dict get $ck kind] eq "latch"} { return [list [dict get $ck active]] }
    scathe_error 2462 "min_pulse_width of $cell ([dict get $ck kind]) is not measured."
}

proc scathe::mpw::tables {cell arc slews g} {
    set ts [dict get $g ts]
    set pulses [pulses $cell $arc]
    set x [solve $cell $arc $pulses [lmap s $slews {expr {$s * $ts}}] $scathe::constraint::resolution]
    set out {}
    set k 0
    foreach p $pulses {
        set flat [lrange $x $k [expr {$k + [llength $slews] - 1}]]
        incr k [llength $slews]
        dict set out ${p}_constraint [scathe::chartiming::table [dict get $g mpw_template] $slews {} $flat $ts]
    }
    return $out
}

# solve CELL ARC PULSES SLEWS RESOLUTION -> the narrowest passing pulse (s) for each pulse
# (rise: high, fall: low) and each clock slew (s), pulses outer, to RESOLUTION: the largest over
# the arc's conditions (the worst one is logged with the spread).
proc scathe::mpw::solve {cell arc pulses slews resolution} {
    lassign [solve_each $cell $arc $pulses $slews $resolution] searches x
    return [worst $searches $x [llength [conditions $cell $arc]]]
}

# solve_each CELL ARC PULSES SLEWS RESOLUTION -> {searches values}: every condition's narrowest
# passing pulse (s), pulses outer, then slews, then conditions (mpw::conditions order), with the
# search dicts (their `cond` names the condition).
proc scathe::mpw::solve_each {cell arc pulses slews resolution} {
    set conds [conditions $cell $arc]
    set searches {}
    foreach p $pulses { foreach s $slews { foreach c $conds { lappend searches [plan $cell $arc $p $s $c] } } }
    set label "min_pulse_width $cell [dict get $arc to]"
    # Relaxed delay (widest pulse) and the floor check in one batch.
    set decks {}
    foreach s $searches { lappend decks [deck $s [dict get $s hi]] [deck $s [dict get $s lo]] }
    set res [scathe::run::batch $decks "$label (relaxed, floor)"]
    set open {}
    set k 0
    set x {}
    foreach s $searches {
        set m [lindex $res $k]
        set d [dict get $m delay]
        if {$d eq "failed"} { scathe_error 2463 "[dict get $s name]: the output does not switch even with the widest pulse." }
        dict set s relaxed $d
        if {[scathe::constraint::judge $s [lindex $res [expr {$k + 1}]]]} {
            scathe::log::msg [format "%s: passes at the floor (its slew) %.1f ps; floor reported" [dict get $s name] [expr {[dict get $s lo]*1e12}]]
            lappend x [dict get $s lo]
        } else {
            lappend open [llength $x] $s
            lappend x ""
        }
        incr k 2
    }
    if {[llength $open]} {
        set found [scathe::search::bisect [dict values $open] scathe::mpw::deck scathe::constraint::judge $resolution $label]
        foreach {i -} $open r $found { lset x $i [dict get $r x] }
    }
    return [list $searches $x]
}

# The largest width of each run of N condition values (searches in plan order), logged with
# the condition that gave it and the smallest.
proc scathe::mpw::worst {searches x n} {
    set out {}
    for {set i 0} {$i < [llength $x]} {incr i $n} {
        set vals [lrange $x $i [expr {$i + $n - 1}]]
        set hi [lindex [lsort -real -decreasing -indices $vals] 0]
        set lo [lindex [lsort -real -increasing -indices $vals] 0]
        if {$n > 1} {
            set s [lindex $searches [expr {$i + $hi}]]
            scathe::log::msg [format "%s: worst condition %s %.2f ps (least %s %.2f ps)" [regsub {, [^,]*\)$} [dict get $s name] ")"] \
                [dict get $s cond] [expr {[lindex $vals $hi]*1e12}] [dict get [lindex $searches [expr {$i + $lo}]] cond] [expr {[lindex $vals $lo]*1e12}]]
        }
        lappend out [lindex $vals $hi]
    }
    return $out
}
