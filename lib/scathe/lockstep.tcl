# Lockstep: several measurements (Tcl scripts that call scathe::run::batch) advance together, so
# every batch the pool runs holds the decks of all of them. Each script runs in a coroutine; its
# run::batch call hands the decks here (yield) instead of running them; when every live script
# waits for decks (or has finished), their decks go to the pool as one run::batch, in script
# order, and each script gets back its own slice of the results. The pool (runner.tcl) is
# unchanged; this only merges batches, so each script sees the values it would see alone.
# An error in one script (including a failed deck: the runner raises after the whole merged
# batch) ends the lockstep and is raised to the caller with its own message and code.
#
# run SCRIPTS ?PROGRESS? -> list of the scripts' results (each script evaluated at global level);
# with PROGRESS (a label) a line on stderr before each merged batch, so a long lockstep shows it
# is alive between its first and last batch.

namespace eval scathe::lockstep {
    variable seq 0
    variable members
    array set members {}
}

# 1 when the caller runs inside a lockstep script (run::batch then defers to the lockstep).
proc scathe::lockstep::inside {} {
    variable members
    set c [info coroutine]
    return [expr {$c ne "" && [info exists members($c)]}]
}

# Called by run::batch inside a lockstep script: wait for the merged batch, return this slice.
proc scathe::lockstep::batch {decks label} {
    return [yield [list batch $decks $label]]
}

proc scathe::lockstep::body {script} {
    return [list done [uplevel #0 $script]]
}

proc scathe::lockstep::run {scripts {progress ""}} {
    variable seq
    variable members
    set names {}
    set req [dict create]
    set out [lrepeat [llength $scripts] {}]
    set k 0
    set nb 0
    try {
        # Start every script up to its first batch request (or its end).
        foreach s $scripts {
            set c ::scathe::lockstep::c[incr seq]
            set members($c) 1
            lappend names $c
            dict set req $k [coroutine $c scathe::lockstep::body $s]
            incr k
        }
        while 1 {
            set decks {}
            set parts {}
            set labels {}
            dict for {k r} $req {
                if {[lindex $r 0] eq "done"} {
                    lset out $k [lindex $r 1]
                    dict unset req $k
                    continue
                }
                lassign $r - d label
                lappend parts $k [llength $d]
                lappend decks {*}$d
                if {$label ni $labels} { lappend labels $label }
            }
            if {![dict size $req]} break
            if {$progress ne ""} {
                scathe::log::msg [format "%s: batch %d, %d decks (%s)" $progress [incr nb] [llength $decks] [merged_label $labels]]
            }
            set res [scathe::run::batch $decks [merged_label $labels]]
            set i 0
            foreach {k n} $parts {
                dict set req $k [[lindex $names $k] [lrange $res $i [expr {$i + $n - 1}]]]
                incr i $n
            }
        }
    } finally {
        foreach c $names {
            unset -nocomplain members($c)
            if {[llength [info commands $c]]} { rename $c {} }
        }
    }
    return $out
}

# Label of a merged batch: its parts' labels (the first three, then how many more).
proc scathe::lockstep::merged_label {labels} {
    if {[llength $labels] <= 3} { return [join $labels " + "] }
    return "[join [lrange $labels 0 2] { + }] + [expr {[llength $labels] - 3}] more"
}
