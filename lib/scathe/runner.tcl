# The one place that runs ngspice: a bounded pool of `ngspice -b` processes (default: number
# of cores, $SCATHE_JOBS or set_jobs to change), cache first. Each finished deck is cached at
# once, so a killed batch loses only the decks that were running, and a rerun resumes.
# Decks and logs are kept under <cache>/decks/<key>.{sp,log} to rerun by hand.

namespace eval scathe::run {
    variable jobs ""
    variable stats
    array set stats {ran 0 hits 0 proc_seconds 0.0}
    # With record_times 1 (benchmarks): the run time of every deck run, in the order they
    # finished, as {seconds deck_path} in deck_seconds.
    variable record_times 0
    variable deck_seconds {}
    variable running
    array set running {}
    variable progress_every_ms 5000
}

proc scathe::run::set_jobs {n} {
    variable jobs
    if {![string is integer -strict $n] || $n < 1} { scathe_error 1101 "set_jobs: need a positive integer, not '$n'." }
    set jobs $n
}

proc scathe::run::pool_size {} {
    variable jobs
    if {$jobs ne ""} { return $jobs }
    return [scathe::env::ncores]
}

# The ngspice command; $SCATHE_NGSPICE replaces it (tests use a wrapper that counts runs).
proc scathe::run::ngspice_cmd {} {
    if {[info exists ::env(SCATHE_NGSPICE)] && $::env(SCATHE_NGSPICE) ne ""} { return $::env(SCATHE_NGSPICE) }
    return [scathe::env::ngspice]
}

# batch DECKS ?LABEL? -> list of measure dicts, in order. Raises on the first failure after
# every other deck of the batch has finished (and been cached). Inside a lockstep script
# (lockstep.tcl) the decks join the lockstep's merged batch instead.
proc scathe::run::batch {decks {label "ngspice"}} {
    variable stats
    variable running
    variable progress_every_ms
    if {[scathe::lockstep::inside]} { return [scathe::lockstep::batch $decks $label] }
    scathe::cache::forget
    set n [llength $decks]
    set results [lrepeat $n ""]
    set todo {}
    set keys {}
    for {set i 0} {$i < $n} {incr i} {
        set deck [lindex $decks $i]
        set k [scathe::cache::key $deck]
        lappend keys $k
        set hit [scathe::cache::lookup $k]
        if {$hit ne ""} {
            lset results $i $hit
            incr stats(hits)
        } else {
            lappend todo $i
        }
    }
    scathe::cache::forget
    if {![llength $todo]} { return $results }
    set dir [file join [scathe::env::cache_dir] decks]
    file mkdir $dir
    set t0 [clock milliseconds]
    set last $t0
    set done 0
    set total [llength $todo]
    set errors {}
    set pool [pool_size]
    array unset running
    set queue [longest_first $todo $decks]
    set ::scathe::run::event ""
    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $pool} {
            set i [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set k [lindex $keys $i]
            set dpath [file join $dir $k[expr {[info exists retried($i)] ? ".retry" : ""}].sp]
            scathe::cache::write_atomic $dpath [lindex $decks $i]
            start $i $dpath
        }
        vwait ::scathe::run::event
        foreach i [array names running] {
            set r $running($i)
            if {![dict get $r finished]} continue
            unset running($i)
            incr done
            set dpath [dict get $r deck]
            set log [dict get $r out]
            scathe::cache::write_atomic [file rootname $dpath].log $log
            if {[catch {scathe::measure::parse $dpath [lindex $decks $i] $log [dict get $r rc]} m opts]} {
                set again [retry_deck [lindex $decks $i] $log]
                if {$again ne "" && ![info exists retried($i)]} {
                    set retried($i) 1
                    lset decks $i $again
                    lappend queue $i
                    incr done -1
                    scathe::log::msg "ngspice: convergence failure in $dpath; rerun once as the deck states (convergence aid: smaller step or no .option noopiter)"
                    continue
                }
                lappend errors $m
            } else {
                scathe::cache::store [lindex $keys $i] $m
                lset results $i $m
            }
        }
        set now [clock milliseconds]
        if {$now - $last >= $progress_every_ms && $done < $total} {
            scathe::log::progress $label $done $total $t0
            set last $now
        }
    }
    if {$total >= 16} { scathe::log::progress $label $done $total $t0 }
    if {[llength $errors]} {
        set more [expr {[llength $errors] > 1 ? " ([llength $errors] decks failed in this batch)" : ""}]
        return -code error -errorcode [list SCATHE 1001] "[lindex $errors 0]$more"
    }
    return $results
}

# Deck indices in the order to start them: the longest (estimated cost) first, equal costs in
# their given order (lsort is a stable merge sort), so a batch ends on short decks and fewer
# processes wait for its last one.
proc scathe::run::longest_first {idx decks} {
    set c {}
    foreach i $idx { lappend c [list $i [cost [lindex $decks $i]]] }
    return [lmap e [lsort -real -decreasing -index 1 $c] { lindex $e 0 }]
}

# Estimated cost of a deck: simulated time over the largest step of its .tran line (nearly every
# step of a Scathe deck is the largest one: DFFHQNx1 setup 5/320 ps, 4349 ps at 1 ps, 4579
# timepoints); 0 when the deck has no .tran line.
proc scathe::run::cost {deck} {
    if {![regexp -line {^\.tran\s+(\S+)\s+(\S+)} $deck -> step stop]
        || [catch {expr {[scathe::netlist::spice_number $stop] / max(1e-18, [scathe::netlist::spice_number $step])}} c]} {
        return 0
    }
    return $c
}

# Convergence aid, declared by the deck itself: a deck holding `* scathe-retry-tstep: STEP` that
# stops with "Timestep too small" is run once more with its largest step (the .tran TMAX where it
# gives one, else TSTEP) set to STEP; the value then comes from that converged run (both logs are kept, the rerun's deck
# as <key>.retry.sp). Returns the rerun deck, or "" when the deck declares none or the failure
# is another one. Measured: DFFLQx4 setup_falling at 160/160 ps stopped at a 5 ps step and ran at
# 2 ps and at 1 ps (templates/seq_check.sp). Where the deck already runs at STEP or finer, the
# rerun takes half its own step (a rerun of the same deck would fail the same way). Measured:
# DFFHQNx1 setup_rising check at 5/5 ps, 77 mV DC, 0.63 V, 1 ps step, stopped at its very end
# (time = TSTOP 3.185373 ns, step 1.25e-24 s); at a 0.5 ps step it ran, delay 81.719 ps (81.704 ps
# at 1 ps with the stop time moved to 3.186 ns, 81.725 ps at 0.25 ps). Qcrit decks: see
# templates/qcrit_cell.sp.
# Second aid of the same kind: a deck holding `* scathe-retry-drop-op: LINE` whose operating point
# could not be simulated is run once more without that exact LINE (`.option noopiter`: ngspice then
# tries its Newton iteration before gmin stepping). Measured: DFFHQNx1 pincap D {CLK 1} with the
# shift on the n-devices (planted-fault mode), 77 mV at 0.63 V, failed its operating point with
# noopiter at a 2.5 and a 0.5 ps step and ran without it (templates/pincap.sp).
proc scathe::run::retry_deck {deck log} {
    if {[string match "*operating point could not be simulated*" $log] &&
        [regexp -line {^\* scathe-retry-drop-op: (.+)$} $deck -> drop]} {
        set out {}
        set dropped 0
        foreach line [split $deck \n] {
            if {[string trim $line] eq [string trim $drop]} { set dropped 1; continue }
            lappend out $line
        }
        if {$dropped} { return [join $out \n] }
    }
    if {![string match "*Timestep too small*" $log]} { return "" }
    if {![regexp -line {^\* scathe-retry-tstep: (\S+)} $deck -> step]} { return "" }
    set out {}
    foreach line [split $deck \n] {
        if {[regexp {^\.tran\s} $line]} {
            # The largest step is TMAX (4th value) where the deck gives one, else TSTEP (1st).
            set w [regexp -all -inline {\S+} $line]
            set i [expr {[llength $w] > 4 && ![catch {scathe::netlist::spice_number [lindex $w 4]}] ? 4 : 1}]
            set now [scathe::netlist::spice_number [lindex $w $i]]
            set new [expr {[scathe::netlist::spice_number $step] >= $now ? [format %.6g [expr {0.5 * $now}]] : $step}]
            set line [join [lreplace $w $i $i $new] " "]
        }
        lappend out $line
    }
    return [join $out \n]
}

proc scathe::run::start {i dpath} {
    variable running
    variable stats
    # ngspice is built with OpenMP: one thread per process, parallelism comes from the pool
    # (measured: 64 INVx1 decks took 50 s with default threads on 8 busy cores, 2 s with one).
    set ::env(OMP_NUM_THREADS) 1
    set cmd [list | [ngspice_cmd] -b [file tail $dpath] 2>@1]
    set cwd [pwd]
    cd [file dirname $dpath]
    set ch [open $cmd r]
    cd $cwd
    fconfigure $ch -blocking 0 -translation auto
    set running($i) [dict create ch $ch deck $dpath out "" finished 0 rc 0 t0 [clock microseconds]]
    fileevent $ch readable [list scathe::run::readable $i]
    incr stats(ran)
}

proc scathe::run::readable {i} {
    variable running
    variable stats
    set ch [dict get $running($i) ch]
    dict append running($i) out [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] } else { set rc 1 }
    }
    set dt [expr {([clock microseconds] - [dict get $running($i) t0]) / 1e6}]
    set stats(proc_seconds) [expr {$stats(proc_seconds) + $dt}]
    if {$scathe::run::record_times} { lappend scathe::run::deck_seconds [list $dt [dict get $running($i) deck]] }
    dict set running($i) rc $rc
    dict set running($i) finished 1
    set ::scathe::run::event $i
}

# Run one deck: convenience over batch.
proc scathe::run::one {deck {label ngspice}} {
    return [lindex [batch [list $deck] $label] 0]
}
