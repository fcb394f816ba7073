# Independent verdicts of Scathe's timing checks (setup, hold, recovery, removal, min_pulse_width):
# for a given separation or pulse width, does the cell pass the check's criterion? The criterion is
# the one Scathe states (constraint.tcl and mpw.tcl headers), implemented again here from that text
# with hand-written decks (indep_common.tcl), its own timeline, .meas lines, cell logic and judge;
# nothing of scathe::constraint, mpw, seqdeck, stim or templates/ is used. A caller (the entry-type
# checks of issue 16) asks for verdicts just below and just above a written value: a wrong value,
# edge, sense or condition gives a wrong verdict, never an error.
#
# Criterion (as stated by Scathe): where the check's event makes the output switch, the check
# passes when the output crosses its threshold no later than 1.1 x its relaxed delay (same deck,
# constrained edge far away / widest pulse) and sits within 10% VDD of its rail at the check time;
# where the output must not switch (latch hold, removal, a gated ICG clock) the output stays within
# 10% VDD of its rail throughout; ICG hold checks also ask both latch storage nodes to stay within
# 10% VDD of their excursion in the relaxed deck. Separations between 50% (input threshold)
# crossings: setup/recovery x = clock edge - pin edge; hold/removal x = pin edge - clock edge.
#
# Timeline here (H: phase; tc: the judged clock edge E, named by the timing type AS GIVEN):
#   flop, ICG: clock E at t1, other edge at t1+H, E at tc = t1+2H; the output is judged from
#     td = tc - H/4 to tchk = tc + 0.9H.
#     setup/recovery: pin at v0, edge to v1 at tc - x.
#     hold/removal: pin at v1, to v0 at tc - 0.75H, back to v1 at tc + x. Removal also runs a
#     control deck (release at x = -0.2H) that must show the capture: a removal asked of an edge
#     that never captures (the wrong edge) fails instead of passing vacuously.
#   latch (E = the closing edge): opening at t1, closing t1+H, opening t1+2H, closing tc = t1+3.5H.
#     setup: pin v0 -> v1 at tc - x (delay from the pin's edge, td = tc - 1.4H), and back to v0 at
#       tc + H/2 (where it fits): the value set up must be HELD after the closing edge, so a
#       latch asked about its opening edge (a wrong edge) fails instead of passing by transparency.
#     hold: pin v1 -> v0 at tc - H (latch open), back to v1 at tc + x; td = tc - H/2.
#   A wrong edge thus meets a clock that does not capture at tc (flop, ICG: no output transition,
#   fail) or a latch that is open after tc (fail at the check time).
# H grows (x 1.5) until x lies inside the timeline's window, so any separation gives a verdict.
# Cells: the seven of cells/seq.tcl, their logic written out in cellinfo/logic (another cell is an
# error: a caller's mistake, not a mutated value).
# Measured 2026-12-17 (tests/cases/indep_check_compare.tcl all, TT fresh, 10 ps slews, 0.72 fF):
# on every check of the seven cells under Scathe's worst condition the verdict flips within
# 0.25 ps of Scathe's 1x1 value (0.5 ps grid), and so on DFFHQNx1, DHLx2 and ICGx2 at 80 ps; every
# wrong-edge verdict fails. min_pulse_width likewise, measured when Scathe took D rising only
# (its value then matched the D-rising condition here).

namespace eval indep {}
namespace eval indep::ck {
    variable pushout 0.10
}

# Hand-written cell facts (from the kit cells' function, not from Scathe's tables): kind, clock
# pin, the clock edge that captures (flop), closes (latch; `open` the other) or closes the ICG
# latch; output pin; asynchronous pins {pin {asserted_level forced_output}}.
proc indep::ck::cellinfo {cell} {
    switch -- $cell {
        DFFHQNx1 { return {kind flop clk CLK edge rise out QN async {}} }
        DFFLQx4 { return {kind flop clk CLK edge fall out Q async {}} }
        SDFHx1 { return {kind flop clk CLK edge rise out QN async {}} }
        DFFASRHQNx1 { return {kind flop clk CLK edge rise out QN async {RESETN {0 1} SETN {0 0}}} }
        DHLx2 { return {kind latch clk CLK edge fall out Q async {}} }
        DLLx1 { return {kind latch clk CLK edge rise out Q async {}} }
        ICGx2 { return {kind icg clk CLK edge rise out GCLK async {}} }
    }
    error "indep: no cell facts for $cell"
}

# Output value once the cell has taken the input LEVELS (flop: captured; latch: passed; ICG: GCLK
# with CLK high and the latch holding ENA|SE). An asserted asynchronous pin wins.
proc indep::ck::logic {cell lv} {
    set info [cellinfo $cell]
    dict for {p a} [dict get $info async] {
        if {[dict get $lv $p] == [lindex $a 0]} { return [lindex $a 1] }
    }
    switch -- $cell {
        DFFHQNx1 - DFFASRHQNx1 { return [expr {![dict get $lv D]}] }
        SDFHx1 { return [expr {!([dict get $lv SE] ? [dict get $lv SI] : [dict get $lv D])}] }
        DFFLQx4 - DHLx2 - DLLx1 { return [dict get $lv D] }
        ICGx2 { return [expr {[dict get $lv ENA] || [dict get $lv SE]}] }
    }
}

proc indep::ck::other {dir} { return [expr {$dir eq "rise" ? "fall" : "rise"}] }
proc indep::ck::after_edge {dir} { return [expr {$dir eq "rise" ? 1 : 0}] }
# Whole duration of one driver-waveform edge (s).
proc indep::ck::span {slew} { return [lindex [indep::shape $slew rise] 1 end] }
# Base phase: two whole edges of the slowest input and 250 ps for the cell to settle.
proc indep::ck::phase {slews} {
    set m 0
    foreach s $slews { set m [expr {max($m, [span $s])}] }
    return [expr {2.0 * $m + 250e-12}]
}
# Transient step (also ngspice's largest step): an eighth of the fastest edge, 1..4 ps.
proc indep::ck::tstep {slews} { return [expr {min(4e-12, max(1e-12, [tcl::mathfunc::min {*}$slews] / 8.0))}] }

# Measures of every deck here: dl (trigger crossing to the output's crossing in direction ODIR,
# both after TD; optional: no crossing = no transition), vend (output at TCHK), vhi/vlo (output
# extremes from TD to TCHK), and for each probe {name node} its extremes.
proc indep::ck::measures {out trig tdir odir td tchk probes} {
    set m [list \
        [format ".meas tran dl trig v(%s) val=%.6g %s=1 td=%.9e targ v(%s) val=%.6g %s=1 td=%.9e" \
            $trig [indep::th input_threshold_pct_$tdir] $tdir $td $out [indep::th output_threshold_pct_$odir] $odir $td] \
        [format ".meas tran vend find v(%s) at=%.9e" $out $tchk] \
        [format ".meas tran vhi max v(%s) from=%.9e to=%.9e" $out $td $tchk] \
        [format ".meas tran vlo min v(%s) from=%.9e to=%.9e" $out $td $tchk]]
    foreach p $probes {
        lassign $p n node
        lappend m [format ".meas tran %s_hi max v(%s) from=%.9e to=%.9e" $n $node $td $tchk]
        lappend m [format ".meas tran %s_lo min v(%s) from=%.9e to=%.9e" $n $node $td $tchk]
    }
    return $m
}

# One deck: SOURCES (pin -> level or PWL), the output's load, gear
# integration (ngspice's default trapezoidal rule stops with 'timestep too small' in latch loops
# at some edges), the step and a 1 ps retry step for the pool's convergence aid.
proc indep::ck::deck {title cell sources load slews tstop trig tdir odir td tchk {probes {}}} {
    set o [string tolower [dict get [cellinfo $cell] out]]
    set t [indep::head $title $cell $sources]
    append t "CLOAD $o 0 [format %.6g $load]\n.option method=gear\n* scathe-retry-tstep: 1e-12\n"
    append t [indep::tail [tstep $slews] $tstop [measures $o $trig $tdir $odir $td $tchk $probes] {dl}]
    return $t
}

# ICG latch storage nodes as probes {name node}: the n-device drain of each storage net of the
# extracted netlist (the kit mapping of scathe::snodes).
proc indep::ck::probes {cell} {
    set out {}
    foreach sn [scathe::snodes::find $cell] {
        lappend out [list sn_[string tolower [dict get $sn node]] "xdut.[string tolower [dict get $sn ext_n]]"]
    }
    return $out
}

# The static part of one check SPEC (all but x): levels, prior/expected output, H. Returns ""
# when the constrained pin does not change the output under the given levels (nothing the check
# could pass on: verdict 0).
proc indep::ck::check_plan {spec} {
    set cell [dict get $spec cell]
    set info [cellinfo $cell]
    set kind [dict get $info kind]
    set P [dict get $spec pin]
    set tt [dict get $spec timing_type]
    if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt -> ty edge]} { error "indep: timing type $tt" }
    set E [expr {$edge eq "rising" ? "rise" : "fall"}]
    set like [expr {$ty in {setup recovery} ? "setup" : "hold"}]
    set dir [dict get $spec dir]
    set v1 [after_edge $dir]
    set v0 [expr {!$v1}]
    set lv [dict get $spec levels]
    set o0 [logic $cell [dict merge $lv [list $P $v0]]]
    set o1 [logic $cell [dict merge $lv [list $P $v1]]]
    if {$o0 == $o1} { return "" }
    set async [dict exists [dict get $info async] $P]
    # What the check asks of the output after the clock edge, and what it showed before.
    if {$like eq "setup"} {
        set prior $o0; set expected $o1
    } else {
        set expected $o0
        set prior [expr {$async || $kind eq "latch" ? $o0 : $o1}]
    }
    if {$kind eq "icg"} { set prior 0 }
    set slews [list [dict get $spec cslew] [dict get $spec rslew]]
    set probes [expr {$kind eq "icg" && $like eq "hold" ? [probes $cell] : {}}]
    # Removal presupposes a clock edge that captures: a control deck releases the pin early
    # (x at the window's low end) and must see the capture (output off the forced level at the
    # check time). Without it a removal asked of a non-capturing edge would pass vacuously.
    set control [expr {$async && $like eq "hold"}]
    return [dict create control $control cell $cell kind $kind clk [dict get $info clk] P $P E $E like $like dir $dir v0 $v0 v1 $v1 \
        levels $lv prior $prior expected $expected transition [expr {$prior != $expected}] slews $slews \
        H0 [phase $slews] probes $probes load [dict get $spec load] cslew [dict get $spec cslew] rslew [dict get $spec rslew] \
        name "$cell $P $tt $dir"]
}

# Window of x the timeline holds at phase H, and the far (relaxed) separation.
proc indep::ck::window {p H} {
    if {[dict get $p kind] eq "latch"} {
        return [expr {[dict get $p like] eq "setup" ? [list [expr {-0.4 * $H}] [expr {1.25 * $H}] [expr {0.75 * $H}]] : [list [expr {-0.4 * $H}] [expr {0.5 * $H}] [expr {0.45 * $H}]]}]
    }
    return [expr {[dict get $p like] eq "setup" ? [list [expr {-0.5 * $H}] [expr {1.5 * $H}] [expr {0.75 * $H}]] : [list [expr {-0.2 * $H}] [expr {0.5 * $H}] [expr {0.45 * $H}]]}]
}

# Phase holding x: the base one, grown by 1.5 until x fits (an absurd x: "" = verdict 0).
proc indep::ck::phase_for {p x} {
    set H [dict get $p H0]
    for {set i 0} {$i < 12} {incr i} {
        lassign [window $p $H] lo hi
        if {$x >= $lo && $x <= $hi} { return $H }
        set H [expr {1.5 * $H}]
    }
    return ""
}

# Deck of check plan P at separation X and phase H.
proc indep::ck::check_deck {p x H} {
    set cell [dict get $p cell]
    set kind [dict get $p kind]
    set E [dict get $p E]
    set Eb [other $E]
    set P [dict get $p P]
    set dir [dict get $p dir]
    set cs [dict get $p cslew]
    set rs [dict get $p rslew]
    set t1 [expr {[span $rs] + 20e-12}]
    set src [dict create]
    dict for {k v} [dict get $p levels] { dict set src $k $v }
    set trig [string tolower [dict get $p clk]]
    set tdir $E
    if {$kind eq "latch"} {
        set tc [expr {$t1 + 3.5 * $H}]
        dict set src [dict get $p clk] [indep::pwl [after_edge $E] [list $t1 $Eb [expr {$t1 + $H}] $E [expr {$t1 + 2 * $H}] $Eb $tc $E] $rs]
        if {[dict get $p like] eq "setup"} {
            set te [expr {$tc - $x}]
            set edges [list $te $dir]
            set tb [expr {$tc + 0.5 * $H}]
            if {$tb - [indep::to_threshold $cs [other $dir]] > $te + [span $cs] + 10e-12} { lappend edges $tb [other $dir] }
            dict set src $P [indep::pwl [dict get $p v0] $edges $cs]
            set trig [string tolower $P]
            set tdir $dir
            set td [expr {$tc - 1.4 * $H}]
        } else {
            dict set src $P [indep::pwl [dict get $p v1] [list [expr {$tc - $H}] [other $dir] [expr {$tc + $x}] $dir] $cs]
            set td [expr {$tc - 0.5 * $H}]
        }
    } else {
        set tc [expr {$t1 + 2 * $H}]
        dict set src [dict get $p clk] [indep::pwl [after_edge $Eb] [list $t1 $E [expr {$t1 + $H}] $Eb $tc $E] $rs]
        if {[dict get $p like] eq "setup"} {
            dict set src $P [indep::pwl [dict get $p v0] [list [expr {$tc - $x}] $dir] $cs]
        } else {
            dict set src $P [indep::pwl [dict get $p v1] [list [expr {$tc - 0.75 * $H}] [other $dir] [expr {$tc + $x}] $dir] $cs]
        }
        set td [expr {$tc - 0.25 * $H}]
    }
    set tchk [expr {$tc + 0.9 * $H}]
    set odir [expr {[dict get $p expected] ? "rise" : "fall"}]
    set title [format "check %s x=%.4gps H=%.4gps slews %g/%g ps load %g fF {%s}" [dict get $p name] [expr {$x * 1e12}] [expr {$H * 1e12}] \
        [expr {$cs * 1e12}] [expr {$rs * 1e12}] [expr {[dict get $p load] * 1e15}] [dict get $p levels]]
    return [deck $title $cell $src [dict get $p load] [dict get $p slews] [expr {$tchk + 10e-12}] $trig $tdir $odir $td $tchk [dict get $p probes]]
}

# Verdict of the measures M of a check (transition: delay within 1.1 x RELAXED; none: the output
# stays at its rail), RM the relaxed deck's measures for the state probes.
proc indep::ck::judge {p m relaxed rm} {
    variable pushout
    set v [indep::vdd]
    set band [expr {$pushout * $v}]
    set exp [dict get $p expected]
    set vend [dict get $m vend]
    set ok [expr {$exp ? $vend >= $v - $band : $vend <= $band}]
    if {[dict get $p transition]} {
        set d [dict get $m dl]
        if {$relaxed eq "failed" || $d eq "failed" || $d <= 0} { return 0 }
        set ok [expr {$ok && $d <= (1.0 + $pushout) * $relaxed}]
    } else {
        set ok [expr {$ok && ($exp ? [dict get $m vlo] >= $v - $band : [dict get $m vhi] <= $band)}]
    }
    foreach pr [dict get $p probes] {
        set n [lindex $pr 0]
        if {[dict get $m ${n}_hi] > [dict get $rm ${n}_hi] + $band || [dict get $m ${n}_lo] < [dict get $rm ${n}_lo] - $band} { set ok 0 }
    }
    return $ok
}

# Deck list with shared entries: adds TEXT once, returns its index.
proc indep::ck::add {listVar text} {
    upvar 1 $listVar L
    set i [lsearch -exact $L $text]
    if {$i < 0} { lappend L $text; set i [expr {[llength $L] - 1}] }
    return $i
}

# check_verdicts SPECS -> list of 1 (passes) / 0 (fails), one per SPEC (keys: cell pin related
# timing_type dir levels cslew rslew x load; times in s, load in F). One batch: the check decks and
# the relaxed decks they need (shared between SPECS with the same plan and phase); a deck's text
# never depends on the relaxed result, so nothing waits for it. Decks: 1 per SPEC, plus 1 relaxed
# deck per distinct plan that has an output transition or state probes, plus 1 control deck per
# distinct removal plan.
proc indep::check_verdicts {specs} {
    set decks {}
    set jobs {}
    foreach s $specs {
        set p [ck::check_plan $s]
        set x [dict get $s x]
        if {$p eq "" || [set H [ck::phase_for $p $x]] eq ""} { lappend jobs {}; continue }
        set far [lindex [ck::window $p $H] 2]
        set ri [expr {[dict get $p transition] || [llength [dict get $p probes]] ? [ck::add decks [ck::check_deck $p $far $H]] : -1}]
        set ki [expr {[dict get $p control] ? [ck::add decks [ck::check_deck $p [lindex [ck::window $p $H] 0] $H]] : -1}]
        lappend jobs [list $p [ck::add decks [ck::check_deck $p $x $H]] $ri $ki]
    }
    set res [expr {[llength $decks] ? [indep::run $decks "check verdicts"] : {}}]
    set out {}
    foreach j $jobs {
        if {$j eq ""} { lappend out 0; continue }
        lassign $j p ci ri ki
        set rm [expr {$ri >= 0 ? [lindex $res $ri] : {}}]
        set rel [expr {$ri >= 0 ? [dict get $rm dl] : ""}]
        set ok [ck::judge $p [lindex $res $ci] $rel $rm]
        if {$ki >= 0} {
            set band [expr {$ck::pushout * [indep::vdd]}]
            set ve [dict get [lindex $res $ki] vend]
            if {[dict get $p expected] ? $ve > $band : $ve < [indep::vdd] - $band} { set ok 0 }
        }
        lappend out $ok
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# min_pulse_width (mpw.tcl's criterion): the narrowest pulse after which a flop has captured / a
# latch has passed new data with the output transition within 1.1 x its relaxed delay (widest
# pulse) and settled; an asynchronous pin's narrowest asserting pulse after which the output has
# been forced within that criterion and keeps the forced level after the release.
# Timeline (A: the capturing edge of a flop / opening edge of a latch; H as above):
#   active pulse (its first edge is A): clock A at t1 (stores the state before), other at t1+H,
#     data to the pulse's levels at t1+1.5H, A at tc = t1+2H, other at tc+w; delay from A at tc.
#   inactive pulse (first edge the other one; a flop's master is written during it): clock A at
#     t1, data at t1+0.3H, other at tc-w, A at tc; delay from A at tc.
#   A latch's inactive pulse (not measured by Scathe) gets the same timeline: the latch passes the
#   data before the pulse, so no transition follows it and the verdict is fail.
#   async pin: clock A at t1 stores the opposite of the forced level (data flipped for that edge
#     when the given levels would store the forced one, restored at t1+1.5H), other at t1+H; the
#     pin leaves its idle level at tc = t1+2H for w; delay from that edge.
# Output judged at tchk = (last pulse edge) + 0.9H. A pulse narrower than its edges is the two
# driver-waveform edges cut where they meet (min for a high pulse, max for a low one, crossing
# points included), so it no longer reaches the rail.

# PWL of edges (50% times) that may overlap, composed in order: a rising edge lifts the value so
# far to max(value, edge), a falling one lowers it to min(value, edge).
proc indep::ck::pulse_pwl {level edges slew} {
    set v [indep::vdd]
    set shapes {}
    set times {}
    foreach {tc dir} $edges {
        lassign [indep::shape $slew $dir] vs ts
        set t0 [expr {$tc - [indep::to_threshold $slew $dir]}]
        set pts {}
        foreach x $vs t $ts {
            lappend pts [expr {$t0 + $t}] [expr {($dir eq "rise" ? $x : 1.0 - $x) * $v}]
            lappend times [expr {$t0 + $t}]
        }
        lappend shapes [list $dir $pts]
    }
    lappend times 0.0
    set times [lsort -real -unique $times]
    # Kinks where two consecutive edges cross between listed times.
    set extra {}
    foreach a [lrange $shapes 0 end-1] b [lrange $shapes 1 end] {
        foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] {
            set da [expr {[edge_at [lindex $a 1] $ta] - [edge_at [lindex $b 1] $ta]}]
            set db [expr {[edge_at [lindex $a 1] $tb] - [edge_at [lindex $b 1] $tb]}]
            if {$da * $db < 0} { lappend extra [expr {$ta + ($tb - $ta) * $da / ($da - $db)}] }
        }
    }
    set times [lsort -real -unique [concat $times $extra]]
    set pts {}
    set last -1.0
    foreach t $times {
        if {$t - $last < 1e-16} continue
        set y [expr {$level ? $v : 0.0}]
        foreach sh $shapes {
            lassign $sh dir ep
            set e [edge_at $ep $t]
            set y [expr {$dir eq "rise" ? max($y, $e) : min($y, $e)}]
        }
        lappend pts [format "%.9e %.6g" $t $y]
        set last $t
    }
    return "PWL([join $pts { }])"
}

# Value of one edge's points at time t (flat before and after).
proc indep::ck::edge_at {pts t} {
    if {$t <= [lindex $pts 0]} { return [lindex $pts 1] }
    foreach {t0 y0} [lrange $pts 0 end-2] {t1 y1} [lrange $pts 2 end] {
        if {$t <= $t1} { return [expr {$t1 > $t0 ? $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0) : $y1}] }
    }
    return [lindex $pts end]
}

# The input whose flip before the pulse stores the opposite output: the first of D, SI, SE (then
# any other but SKIP) whose flip changes the output under LV; "" when none does.
proc indep::ck::flip_pin {cell lv {skip ""}} {
    set o [logic $cell $lv]
    set order {}
    foreach q [concat {D SI SE} [dict keys $lv]] {
        if {[dict exists $lv $q] && $q ne $skip && $q ni $order} { lappend order $q }
    }
    foreach q $order {
        if {[logic $cell [dict merge $lv [list $q [expr {![dict get $lv $q]}]]]] != $o} { return $q }
    }
    return ""
}

# The static part of one pulse-width SPEC (all but w): "" when no input can store the opposite
# state (verdict 0).
proc indep::ck::mpw_plan {spec} {
    set cell [dict get $spec cell]
    set info [cellinfo $cell]
    set pin [dict get $spec pin]
    set lv [dict get $spec levels]
    set first [expr {[dict get $spec pulse] eq "high" ? "rise" : "fall"}]
    set A [expr {[dict get $info kind] eq "latch" ? [other [dict get $info edge]] : [dict get $info edge]}]
    set slew [dict get $spec slew]
    set p [dict create cell $cell pin $pin levels $lv clk [dict get $info clk] first $first A $A slew $slew load [dict get $spec load] \
        H0 [phase [list $slew]] name "$cell $pin [dict get $spec pulse] pulse"]
    if {[dict exists [dict get $info async] $pin]} {
        # The pin rests at the level opposite to its pulse; during the pulse it sits at the pulse level.
        set idle [after_edge [other $first]]
        set forced [logic $cell [dict merge $lv [list $pin [expr {!$idle}]]]]
        set store [dict merge $lv [list $pin $idle]]
        set q ""
        if {[logic $cell $store] == $forced} {
            set q [flip_pin $cell $store $pin]
            if {$q eq ""} { return "" }
        }
        return [dict merge $p [dict create async 1 idle $idle expected $forced flip $q]]
    }
    set q [flip_pin $cell $lv]
    if {$q eq ""} { return "" }
    return [dict merge $p [dict create async 0 active [expr {$first eq $A}] expected [logic $cell $lv] flip $q]]
}

# Deck of pulse plan P at width W and phase H.
proc indep::ck::mpw_deck {p w H} {
    set cell [dict get $p cell]
    set A [dict get $p A]
    set Ab [other $A]
    set slew [dict get $p slew]
    set clk [dict get $p clk]
    set t1 [expr {[span $slew] + 20e-12}]
    set tc [expr {$t1 + 2 * $H}]
    set src [dict create]
    dict for {k v} [dict get $p levels] { dict set src $k $v }
    set q [dict get $p flip]
    if {[dict get $p async]} {
        set pin [dict get $p pin]
        dict set src $clk [indep::pwl [after_edge $Ab] [list $t1 $A [expr {$t1 + $H}] $Ab] $slew]
        if {$q ne ""} {
            set l [dict get $p levels $q]
            dict set src $q [indep::pwl [expr {!$l}] [list [expr {$t1 + 1.5 * $H}] [expr {$l ? "rise" : "fall"}]] $slew]
        }
        set f [dict get $p first]
        dict set src $pin [pulse_pwl [dict get $p idle] [list $tc $f [expr {$tc + $w}] [other $f]] $slew]
        set trig [string tolower $pin]
        set tdir $f
        set td [expr {$tc - 0.5 * $H}]
        set tchk [expr {$tc + $w + 0.9 * $H}]
    } else {
        set l [dict get $p levels $q]
        set ldir [expr {$l ? "rise" : "fall"}]
        if {[dict get $p active]} {
            dict set src $clk [pulse_pwl [after_edge $Ab] [list $t1 $A [expr {$t1 + $H}] $Ab $tc $A [expr {$tc + $w}] $Ab] $slew]
            dict set src $q [indep::pwl [expr {!$l}] [list [expr {$t1 + 1.5 * $H}] $ldir] $slew]
            set td [expr {$tc - 0.5 * $H}]
            set tchk [expr {$tc + $w + 0.9 * $H}]
        } else {
            dict set src $clk [pulse_pwl [after_edge $Ab] [list $t1 $A [expr {$tc - $w}] $Ab $tc $A] $slew]
            dict set src $q [indep::pwl [expr {!$l}] [list [expr {$t1 + 0.3 * $H}] $ldir] $slew]
            set td [expr {$tc - $w - 0.4 * $H}]
            set tchk [expr {$tc + 0.9 * $H}]
        }
        set trig [string tolower $clk]
        set tdir $A
    }
    set odir [expr {[dict get $p expected] ? "rise" : "fall"}]
    set title [format "mpw %s w=%.4gps H=%.4gps slew %g ps load %g fF {%s}" [dict get $p name] [expr {$w * 1e12}] [expr {$H * 1e12}] \
        [expr {$slew * 1e12}] [expr {[dict get $p load] * 1e15}] [dict get $p levels]]
    return [deck $title $cell $src [dict get $p load] [list $slew] [expr {$tchk + 10e-12}] $trig $tdir $odir $td $tchk]
}

# Phase holding w (0 < w <= H, and a flop's inactive pulse leaves room for the data before it).
proc indep::ck::mpw_phase {p w} {
    set H [dict get $p H0]
    for {set i 0} {$i < 12} {incr i} {
        if {$w <= $H} { return $H }
        set H [expr {1.5 * $H}]
    }
    return ""
}

# mpw_verdicts SPECS -> list of 1/0, one per SPEC (keys: cell pin pulse(high|low) levels slew w
# load; levels = the other inputs during the pulse). One batch: 1 deck per SPEC plus 1 relaxed
# deck (w = H) per distinct plan. A width <= 0 is no pulse: fail without a deck.
proc indep::mpw_verdicts {specs} {
    set decks {}
    set jobs {}
    foreach s $specs {
        set p [ck::mpw_plan $s]
        set w [dict get $s w]
        if {$p eq "" || $w <= 0 || [set H [ck::mpw_phase $p $w]] eq ""} { lappend jobs {}; continue }
        set ri [ck::add decks [ck::mpw_deck $p $H $H]]
        lappend jobs [list $p [ck::add decks [ck::mpw_deck $p $w $H]] $ri]
    }
    set res [expr {[llength $decks] ? [indep::run $decks "mpw verdicts"] : {}}]
    set out {}
    foreach j $jobs {
        if {$j eq ""} { lappend out 0; continue }
        lassign $j p ci ri
        dict set p transition 1
        dict set p probes {}
        lappend out [ck::judge $p [lindex $res $ci] [dict get [lindex $res $ri] dl] {}]
    }
    return $out
}
