# Search: bisection in one procedure, shared by setup, hold, recovery, removal and Qcrit.
# Many independent searches advance in lockstep so each step is one parallel batch.
#
# bisect SEARCHES PREDICATE -resolution R ?-max_iter N?
#   SEARCHES: list of dicts with keys lo, hi (the bracket: predicate(lo) = 0, predicate(hi) = 1)
#   PREDICATE: command prefix called as {*}$PREDICATE SEARCH X -> a deck; its measures are given
#   back through {*}$JUDGE SEARCH MEASURES -> 0/1.
# The bracket is checked first; if it does not hold the search fails loudly, naming the search.
# Returns the list of searches with key "x" (smallest x judged 1, within R) and "iterations".

namespace eval scathe::search {}

proc scathe::search::bisect {searches make_deck judge resolution {label search} {max_iter 60}} {
    # Check the bracket ends in one batch.
    set decks {}
    foreach s $searches {
        lappend decks [{*}$make_deck $s [dict get $s lo]] [{*}$make_deck $s [dict get $s hi]]
    }
    set res [scathe::run::batch $decks "$label (bracket)"]
    set out {}
    set j 0
    foreach s $searches {
        set a [{*}$judge $s [lindex $res $j]]
        set b [{*}$judge $s [lindex $res [expr {$j + 1}]]]
        incr j 2
        if {$a || !$b} {
            scathe_error 1201 "$label: bracket does not hold for [dict get $s name]: f([dict get $s lo])=$a, f([dict get $s hi])=$b (need 0 then 1)."
        }
        lappend out $s
    }
    set searches $out
    for {set it 0} {$it < $max_iter} {incr it} {
        set open {}
        set decks {}
        set k 0
        foreach s $searches {
            if {[dict get $s hi] - [dict get $s lo] > $resolution} {
                set mid [expr {0.5 * ([dict get $s lo] + [dict get $s hi])}]
                lappend open $k $mid
                lappend decks [{*}$make_deck $s $mid]
            }
            incr k
        }
        if {![llength $open]} break
        set res [scathe::run::batch $decks "$label (step [expr {$it + 1}])"]
        set r 0
        foreach {k mid} $open {
            set s [lindex $searches $k]
            if {[{*}$judge $s [lindex $res $r]]} { dict set s hi $mid } else { dict set s lo $mid }
            lset searches $k $s
            incr r
        }
    }
    set out {}
    foreach s $searches {
        dict set s x [dict get $s hi]
        dict set s iterations $it
        lappend out $s
    }
    return $out
}
