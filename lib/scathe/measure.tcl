# Measurement parsing: the .measure results that ngspice -b prints, and every sign of failure.
# A failure (non-zero exit, a measure that failed, NaN, timestep too small, missing result)
# raises an error naming the deck and quoting ngspice. Measures named in the deck's
# "* scathe-optional: name ..." comment may fail without error: their value is then the word
# "failed" (used by searches whose outcome is "the output never crossed"), never a number.

namespace eval scathe::measure {}

# Names of the .measure statements of a deck (and of meas commands in its .control section),
# lower case as ngspice prints them.
proc scathe::measure::names {deck} {
    set out {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)} $line -> n]} { lappend out [string tolower $n] }
    }
    return $out
}

proc scathe::measure::optional {deck} {
    set out {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\*\s*scathe-optional:\s*(.*)$} $line -> n]} {
            lappend out {*}[string tolower $n]
        }
    }
    return $out
}

# parse DECK_PATH DECK_TEXT LOG_TEXT EXIT_CODE -> dict name value
proc scathe::measure::parse {deckpath deck log rc} {
    set expected [names $deck]
    set optional [optional $deck]
    set values [dict create]
    set failed {}
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> n v]} {
            set n [string tolower $n]
            if {$n in $expected} { dict set values $n $v }
        }
        if {[regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!} $line -> n]} {
            lappend failed [string tolower $n]
        }
        if {[regexp -nocase {timestep too small|singular matrix|simulation\(s\) aborted|^\s*error[: ]|no convergence|cannot recover} $line]
            && ![regexp -nocase {^\s*error:\s+measure} $line]} {
            lappend errors [string trim $line]
        }
    }
    set problems {}
    if {$rc != 0} { lappend problems "ngspice exited with code $rc" }
    lappend problems {*}$errors
    foreach n $expected {
        if {$n in $failed || ![dict exists $values $n]} {
            if {$n in $optional} { dict set values $n failed; continue }
            set why [lsearch -inline -all -regexp [split $log \n] "(?i)measure\\s+$n\\M"]
            lappend problems "measure $n failed[expr {[llength $why] ? ": [string trim [join $why { | }]]" : ""}]"
            continue
        }
        set v [dict get $values $n]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            lappend problems "measure $n = $v is not a number"
        }
    }
    if {[llength $problems]} {
        scathe_error 1001 "ngspice run failed for deck $deckpath: [join $problems {; }]"
    }
    return $values
}
