# Search: the smallest x judged 1, within a resolution, in one place, shared by setup, hold,
# recovery, removal, min_pulse_width and Qcrit. Many independent searches advance in lockstep
# so each step is one parallel batch. Two methods on the same contract:
#
# bisect SEARCHES MAKE_DECK JUDGE RESOLUTION ?LABEL? ?MAX_ITER?
#   SEARCHES: list of dicts with keys lo, hi (the bracket: judge(lo) = 0, judge(hi) = 1)
#   MAKE_DECK: command prefix called as {*}$MAKE_DECK SEARCH X -> a deck; its measures are given
#   back through {*}$JUDGE SEARCH MEASURES -> 0/1. Each step halves the bracket (interpolate
#   without a score: every probe is the middle).
# interpolate SEARCHES MAKE_DECK JUDGE SCORE RESOLUTION ?LABEL? ?MAX_ITER?
#   the same, plus SCORE: command prefix called as {*}$SCORE SEARCH MEASURES -> a number, > 0
#   where the deck fails and <= 0 where it passes, continuous in x (or "" when the deck gives
#   none). Each step probes where the bracket's scores interpolate to 0 (regula falsi with the
#   Illinois halving, kept 10% inside the bracket); see interpolate.
# The judge alone decides pass/fail: a score whose sign disagrees with the judge is not used.
# The bracket is checked first; if it does not hold the search fails loudly, naming the search.
# Both return the searches with key "x" (smallest x judged 1: the bracket's upper end, once the
# bracket - both ends judged by ngspice decks - is no wider than R) and "iterations".

namespace eval scathe::search {}

# Judge both ends of every bracket in one batch; an end on the wrong side is error 1201.
# Returns the measures of the ends, {lo_measures hi_measures} per search.
proc scathe::search::check_brackets {searches make_deck judge label} {
    set decks {}
    foreach s $searches {
        lappend decks [{*}$make_deck $s [dict get $s lo]] [{*}$make_deck $s [dict get $s hi]]
    }
    set res [scathe::run::batch $decks "$label (bracket)"]
    set out {}
    foreach s $searches {a b} $res {
        set ja [{*}$judge $s $a]
        set jb [{*}$judge $s $b]
        if {$ja || !$jb} {
            scathe_error 1201 "$label: bracket does not hold for [dict get $s name]: f([dict get $s lo])=$ja, f([dict get $s hi])=$jb (need 0 then 1)."
        }
        lappend out [list $a $b]
    }
    return $out
}

proc scathe::search::bisect {searches make_deck judge resolution {label search} {max_iter 60} {progress 0}} {
    return [interpolate $searches $make_deck $judge "" $resolution $label $max_iter $progress]
}

proc scathe::search::finish {searches it} {
    set out {}
    foreach s $searches {
        set s [dict remove $s slo shi kept budget]
        dict set s x [dict get $s hi]
        dict set s iterations $it
        lappend out $s
    }
    return $out
}

# Interpolating search. Per search: the scores at the bracket ends (slo > 0 >= shi) place the
# next probe at lo + w slo/(slo - shi) (w = hi - lo), kept within [lo + w/10, hi - w/10] so the
# bracket shrinks by at least a tenth; when the same end has been kept twice running, its score
# is halved (Illinois), so the estimate cannot stall on one side. Without two usable scores the
# probe is the middle (SCORE "": bisection). Once w <= 2R one interpolated probe ends the search
# whatever its outcome: it is placed in [hi - R, lo + R], as near the estimate as that allows.
# After as many steps as bisection would need for the first bracket (plus 2), it bisects. Every
# end of the final bracket is a judged deck.
# PROGRESS 1: a line on stderr before each step (step k of n, searches still open), so a long
# search (Qcrit) shows it is alive; n is the steps bisection needs for the widest first bracket.
proc scathe::search::interpolate {searches make_deck judge score resolution {label search} {max_iter 60} {progress 0}} {
    set out {}
    foreach s $searches ends [check_brackets $searches $make_deck $judge $label] {
        dict set s slo [usable $score $s [lindex $ends 0] 0]
        dict set s shi [usable $score $s [lindex $ends 1] 1]
        dict set s kept 0
        dict set s budget [expr {2 + int(ceil(log(max(1.0, ([dict get $s hi] - [dict get $s lo]) / $resolution)) / log(2)))}]
        lappend out $s
    }
    set searches $out
    for {set it 0} {$it < $max_iter} {incr it} {
        set open {}
        set decks {}
        set k 0
        foreach s $searches {
            if {[dict get $s hi] - [dict get $s lo] > $resolution} {
                set x [probe $s $resolution $it]
                lappend open $k $x
                lappend decks [{*}$make_deck $s $x]
            }
            incr k
        }
        if {![llength $open]} break
        if {$progress} {
            set need [tcl::mathfunc::max {*}[lmap e $searches {expr {[dict get $e budget] - 2}}]]
            scathe::log::msg [format "%s: step %d of %s, %d of %d searches still open" $label [expr {$it + 1}] \
                [expr {$score eq "" ? $need : "about $need"}] [expr {[llength $open] / 2}] [llength $searches]]
        }
        set res [scathe::run::batch $decks "$label (step [expr {$it + 1}])"]
        set r 0
        foreach {k x} $open {
            set s [lindex $searches $k]
            set m [lindex $res $r]
            set j [{*}$judge $s $m]
            set end [expr {$j ? "hi" : "lo"}]
            set other [expr {$j ? "lo" : "hi"}]
            dict set s $end $x
            dict set s s$end [usable $score $s $m $j]
            # Illinois: the other end kept a second time running -> halve its score.
            if {[dict get $s kept] eq $other && [dict get $s s$other] ne ""} {
                dict set s s$other [expr {0.5 * [dict get $s s$other]}]
            }
            dict set s kept $other
            lset searches $k $s
            incr r
        }
    }
    return [finish $searches $it]
}

# The score of a judged deck, or "" when there is none or its sign disagrees with the judge.
proc scathe::search::usable {score s m j} {
    if {$score eq ""} { return "" }
    set v [{*}$score $s $m]
    if {$v eq "" || ($j && $v > 0) || (!$j && $v <= 0)} { return "" }
    return $v
}

# Where the next probe of a search goes (see interpolate).
proc scathe::search::probe {s resolution it} {
    set lo [dict get $s lo]
    set hi [dict get $s hi]
    set w [expr {$hi - $lo}]
    if {$it >= [dict get $s budget] || [dict get $s slo] eq "" || [dict get $s shi] eq ""} {
        return [expr {0.5 * ($lo + $hi)}]
    }
    set a [dict get $s slo]
    set x [expr {$lo + $w * $a / ($a - [dict get $s shi])}]
    if {$w <= 2 * $resolution} {
        return [expr {min(max($x, $hi - $resolution), $lo + $resolution)}]
    }
    return [expr {min(max($x, $lo + 0.1 * $w), $hi - 0.1 * $w)}]
}
