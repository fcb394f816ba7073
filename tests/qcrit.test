# Reference: direct ngspice runs of the same strike decks (issue 3, "What must be shown"); sanity
# range 0.1..10 fC and ageing direction from issue 3, "Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit" (Fig. 5)
# and "Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation".
# CI sample: DFFHQNx1 slave node SS, DHLx2 and ICGx2 latch node MH; both states, both clock
# phases; fresh and 41 mV DC.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache qcrit
load_cells seq_qcrit

set ::Q(args) {-cells {DFFHQNx1 DHLx2 ICGx2} -nodes {DFFHQNx1/SS DHLx2/MH ICGx2/MH} -ages {41mV} -stress dc}
proc sample {} {
    if {![info exists ::Q(r)]} {
        set t0 [clock milliseconds]
        set ::Q(r) [char_qcrit {*}$::Q(args)]
        set ::Q(s) [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts "qcrit sample: [llength [dict get $::Q(r) rows]] rows in $::Q(s) s, [dict get $::Q(r) meta decks_run] decks"
    }
    return $::Q(r)
}
proc q_of {r args} {
    set rows [scathe::qcrit::rows_where $r {*}$args]
    if {[llength $rows] != 1} { error "expected one row for $args, got [llength $rows]" }
    return [lindex $rows 0]
}

# Reference: direct ngspice runs at Qcrit + 2 x resolution (must flip) and - 2 x resolution (must not).
test qcrit-check-1 {every reported Qcrit of the CI sample is confirmed by direct runs at Qcrit +- 2 res} -setup reset_scathe -body {
    set r [sample]
    set c [check_qcrit $r]
    list [dict get $c ok] [expr {[dict get $c n] >= 6}] [dict get $c failures]
} -result {1 1 {}}

# Reference: issue 3 sanity range (0.1..10 fC) for the DFFHQNx1 slave node held high, fresh.
test qcrit-sanity-1 {DFFHQNx1 SS held high (clock low, slave stores), fresh: 0.1 fC < Qcrit < 10 fC} -setup reset_scathe -body {
    set q [dict get [q_of [sample] cell DFFHQNx1 node SS state 1 phase low age fresh] qcrit_fC]
    expr {$q > 0.1 && $q < 10}
} -result 1

# Reference: "Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit" (Fig. 5) and "Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation"
# (Section IV): NBTI on the p-devices lowers Qcrit of the
# node held high by its p-device; issue 3.
test qcrit-ageing-1 {41 mV DC on the p-devices lowers Qcrit of DFFHQNx1 SS held high; SERR > 1} -setup reset_scathe -body {
    set r [sample]
    set f [dict get [q_of $r cell DFFHQNx1 node SS state 1 phase low age fresh] qcrit_fC]
    set a [q_of $r cell DFFHQNx1 node SS state 1 phase low age dc41mV]
    list [expr {[dict get $a qcrit_fC] < $f}] [expr {[dict get $a serr] > 1.0}]
} -result {1 1}

# Reference: issue 3: where no charge up to the ceiling flips the output, the report says so and
# gives no number. DFFHQNx1's slave is driven through the transmission gate while CLK is high.
test qcrit-noupset-1 {a driven node reports no upset up to the ceiling, never a made-up number} -setup reset_scathe -body {
    set r [sample]
    set row [q_of $r cell DFFHQNx1 node SS state 1 phase high age fresh]
    list [dict get $row status] [dict get $row qcrit_fC] [scathe::qcrit::result_text $row]
} -result {no_upset {} {no upset up to 80.0 fC}}

# Reference: issue 3 benchmark target (at most 14 decks per bisection at 0.01 fC).
test qcrit-decks-1 {a bisection at 0.01 fC costs at most 14 new decks} -setup reset_scathe -body {
    dict get [sample] meta decks_per_bisection_max
} -result 14

# Reference: planted fault (issue 3): NBTI shift on the n-devices instead of the p-devices; the
# aged Qcrit of the node held high moves the wrong way (measured: up, not down).
test qcrit-fault-ndev-1 {planted fault -devices n: the p-ageing direction check fails by value} -setup reset_scathe -body {
    sample
    set r [char_qcrit -cells DFFHQNx1 -nodes SS -states 1 -phases low -ages {41mV} -stress dc -devices n]
    set f [dict get [q_of $r cell DFFHQNx1 node SS state 1 phase low age fresh] qcrit_fC]
    set a [dict get [q_of $r cell DFFHQNx1 node SS state 1 phase low age dc41mV_ndev] qcrit_fC]
    list [expr {$a < $f}] [expr {$f > 0.1 && $f < 10}]
} -result {0 1}

# Reference: planted fault (issue 3): strike polarity reversed on a node held high (charge added to
# a high node): no flip up to the ceiling or a Qcrit outside the sanity range.
test qcrit-fault-polarity-1 {planted fault: reversed polarity on SS held high fails the sanity range} -setup reset_scathe -body {
    set scathe::qcrit::reverse_polarity 1
    set code [catch {char_qcrit -cells DFFHQNx1 -nodes SS -states 1 -phases low -ages {}} r]
    set scathe::qcrit::reverse_polarity 0
    if {$code} { error $r }
    set row [q_of $r cell DFFHQNx1 node SS state 1 phase low age fresh]
    set q [dict get $row qcrit_fC]
    list [expr {[dict get $row status] eq "upset" && $q > 0.1 && $q < 10}]
} -result 0

# Reference: direct ngspice runs (issue 3 planted fault): a table written in pC as if fC is 1000x
# off the direct run, so the independent check fails for every value.
test qcrit-fault-pc-1 {planted fault: Qcrit in pC reported as fC fails the direct-run check} -setup reset_scathe -body {
    set r [sample]
    set c [check_qcrit $r -scale 1e-3]
    list [dict get $c ok] [expr {[llength [dict get $c failures]] == [dict get $c n]}]
} -result {0 1}

# Reference: the written files themselves: units in headers, pulse, Qs, async note (issue 3 outputs).
test qcrit-write-1 {write_qcrit: CSV and Markdown with fC headers, tr/tf, Qs and the DFFASRHQNx1 note} -setup reset_scathe -body {
    set dir [file join [scathe::env::cache_dir] reports]
    lassign [write_qcrit [sample] -dir $dir] csv md
    set c [scathe::cache::read_file $csv]
    set m [scathe::cache::read_file $md]
    set head [lsearch -inline [split $c \n] cell,*]
    list [string match *qcrit_fC* $head] [string match *ceiling_fC* $head] \
         [string match "*tr = 1 ps, tf = 50 ps*" $c] [string match "*Qs = 1 fC*" $m] \
         [string match "*DFFASRHQNx1*" $m] [string match "*no upset up to 80.0 fC*" $c] \
         [regexp {## DFFHQNx1} $m] [file tail $csv]
} -result {1 1 1 1 1 1 1 qcrit_R_TT.csv}

# Reference: issue 3: SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs); -qs recomputes it.
test qcrit-serr-1 {SERR follows the stated formula and the Qs given} -setup reset_scathe -body {
    set r [scathe::qcrit::with_qs [sample] 2e-15 test]
    set f [dict get [q_of $r cell DFFHQNx1 node SS state 1 phase low age fresh] qcrit_fC]
    set a [q_of $r cell DFFHQNx1 node SS state 1 phase low age dc41mV]
    expr {abs([dict get $a serr] - exp(($f - [dict get $a qcrit_fC]) / 2.0)) < 1e-4}
} -result 1

# Reference: the deck-hash cache (issue 3): a rerun of the same table with a warm cache runs no ngspice.
test qcrit-cache-1 {warm-cache rerun of the sample runs no ngspice process and gives the same rows} -setup reset_scathe -body {
    set r0 [sample]
    set f [count_ngspice]
    set r1 [char_qcrit {*}$::Q(args)]
    set n [ngspice_runs $f]
    unset ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT)
    list $n [expr {[lmap x [dict get $r1 rows] {dict get $x qcrit_fC}] eq [lmap x [dict get $r0 rows] {dict get $x qcrit_fC}]}]
} -result {0 1}

cleanupTests
