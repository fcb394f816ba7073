# Reference: what a library engineer reading the default example's answer (report_ageing) needs:
# columns aligned under their headers, every abbreviation explained in a legend, numbers to the
# resolution they have (times 0.01 ps, changes 0.1%, Qcrit 0.01 fC, SERR 0.01), one short line for
# the setup criterion, and progress lines on stderr while a Qcrit bisection runs. Synthetic
# values through the report's own formatter and the search's own loop; no ngspice.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache report
load_cells DFFHQNx1

# Rows as report_ageing collects them: {label dVth_mV {clkq_rise clkq_fall setup_rise setup_fall}} (s).
proc synth_rows {} {
    set out {}
    foreach {label mv cr cf sr sf} {
        fresh 0 58.4012 57.8 9.5149 0.9321
        {22mV DC} 22 61.3177 59.96 9.8333 1.5512
        {77mV AC} 68.5994 68.5533 65.77 10.7911 3.4049
    } {
        lappend out [list $label $mv [dict create clkq_rise [expr {$cr * 1e-12}] clkq_fall [expr {$cf * 1e-12}] \
            setup_rise [expr {$sr * 1e-12}] setup_fall [expr {$sf * 1e-12}]]]
    }
    return $out
}
# A char_qcrit-shaped result: SS storing 1, clock high (no upset) and low, fresh and two ages.
proc synth_qcrit {} {
    set meta [dict create tr_ps 1 tf_ps 50 resolution_fC 0.01 ceiling_fC 80.0 qs_fC 1]
    set rows {}
    foreach {phase age status q ch serr} {
        high fresh no_upset "" "" ""
        high dc22mV no_upset "" "" ""
        low fresh upset 2.1 "" ""
        low dc22mV upset 2.0512 -2.326 1.0501
        low ac77mV upset 1.9243 -8.367 1.1922
    } {
        lappend rows [dict create node SS phase $phase age $age status $status qcrit_fC $q change_pct $ch serr $serr ceiling_fC 80.0]
    }
    return [dict create meta $meta rows $rows]
}
proc report {} {
    reset_scathe
    scathe::ageing_report::text DFFHQNx1 D 20e-12 1.44e-15 [synth_rows] [synth_qcrit]
}
# Lines of the report from the one starting with HEAD up to the first legend line (two spaces).
proc block {text head} {
    set lines [split $text \n]
    set i [lsearch -glob $lines "$head*"]
    set out {}
    foreach l [lrange $lines $i end] {
        if {[string match "  *" $l] || $l eq ""} break
        lappend out $l
    }
    return $out
}
# Column right edges of a line: the positions where a non-blank is followed by a blank or the end.
proc right_edges {line} {
    set out {}
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        if {[string index $line $i] ne " " && ($i == $n - 1 || [string index $line [expr {$i + 1}]] eq " ")} { lappend out $i }
    }
    return $out
}

test report-align-1 {timing table: every row has its numbers right-aligned under the unit header (ps, d ps, d%)} -body {
    set b [block [report] "age "]
    # Two-word headers count as one column.
    set head [right_edges [string map {"d ps" "d_ps" "dVth mV" "dVth_mV"} [lindex $b 0]]]
    set bad {}
    foreach l [lrange $b 1 end] {
        # The age label ("22mV DC") is two words: compare the numeric columns only.
        set e [right_edges $l]
        if {[lrange $e end-12 end] ne [lrange $head end-12 end]} { lappend bad $l }
    }
    list [llength $b] $bad
} -result {4 {}}

test report-align-2 {Qcrit table: every row right-aligned under its header} -body {
    set b [block [report] "node "]
    set head [right_edges [string map {"Qcrit fC" "Qcrit_fC"} [lindex $b 0]]]
    set bad {}
    foreach l [lrange $b 1 end] { if {[lrange [right_edges $l] end-2 end] ne [lrange $head end-2 end]} { lappend bad $l } }
    list [llength $b] $bad
} -result {6 {}}

test report-resolution-1 {times to 0.01 ps, changes to 0.1%, Qcrit to 0.01 fC, SERR to 0.01; no % of a value under 5 ps} -body {
    set r [report]
    list [regexp {22mV DC +22\.0 +61\.32 +\+2\.92 +\+5\.0% +59\.96 +\+2\.16 +\+3\.7% +9\.83 +\+0\.32 +\+3\.3% +1\.55 +\+0\.62 +-\n} $r] \
         [regexp {SS +low +22mV DC +2\.05 +-2\.3% +1\.05\n} $r] [regexp {SS +low +77mV AC +1\.92 +-8\.4% +1\.19\n} $r] \
         [regexp {SS +high +fresh +no upset +- +-\n} $r]
} -result {1 1 1 1}

test report-legend-1 {every abbreviation is explained; the setup criterion takes one line} -body {
    set r [report]
    set out {}
    foreach {what pat} {
        SS {*SS: slave latch storage node*} clock {*clock: clock level during the strike (high: slave follows master; low: it holds)*}
        d% {*d ps, d%: change from fresh*} dVth {*dVth: the shift applied*} DC/AC {*DC/AC: stress ratio 1/0.5*}
        SERR {*SERR: soft-error rate against fresh, exp((Qcrit_fresh - Qcrit_aged)/Qs)*} Qs {*Qs = 1 fC, the charge scale*}
        rise/fall {*rise/fall: QN rising/falling*} {no upset} {*no upset: no flip up to 80 fC*}
        tr/tf {*time constants tr 1 ps, tf 50 ps*}
    } { if {![string match $pat $r]} { lappend out $what } }
    set crit [lsearch -all -inline -glob [split $r \n] "*setup:*pushed out*"]
    list $out [llength $crit] [expr {[string length [lindex $crit 0]] <= 120}]
} -result {{} 1 1}

# The search's loop with a stand-in for the pool: each deck is the probe x, judged 1 above 0.37.
test report-progress-1 {a bisection with progress writes "step k of n, m of N searches still open" per step on stderr} -setup {
    rename scathe::run::batch saved_batch
    proc scathe::run::batch {decks {label ""}} { return [lmap d $decks {dict create x $d}] }
    set log [file join [scathe::env::cache_dir] progress.log]
    file delete $log
    set scathe::log::logfile $log
} -body {
    set searches [list [dict create name a lo 0.0 hi 1.0] [dict create name b lo 0.0 hi 0.5]]
    set r [scathe::search::bisect $searches {apply {{s x} {return $x}}} {apply {{s m} {expr {[dict get $m x] > 0.37}}}} 0.01 "qcrit test" 60 1]
    set h [open $log]; set lines [split [string trim [read $h]] \n]; close $h
    set steps [lmap l $lines { regsub {^\S+ \S+ } $l "" }]
    list [format %.2f [dict get [lindex $r 0] x]] [lindex $steps 0] [lindex $steps end] [llength $steps]
} -cleanup {
    set scathe::log::logfile ""
    rename scathe::run::batch {}
    rename saved_batch scathe::run::batch
} -result {0.38 {qcrit test: step 1 of 7, 2 of 2 searches still open} {qcrit test: step 7 of 7, 1 of 2 searches still open} 7}

cleanupTests
