# The one place that runs ngspice: a bounded pool of ngspice processes (default: number of cores,
# $SCATHE_JOBS or set_jobs to change, a whole number 1..max_jobs), cache first. Each finished
# deck is cached at once, so a killed batch loses only the decks that were running, and a rerun
# resumes.
# Every run is `ngspice -b -n <deck>` in a clean environment (environment below) with Scathe's
# own start-up file, so no user or system init file and no user variable can change a result.
# Each pool slot runs in its own folder <cache>/run/<host>-<pid>/w<slot> (emptied before each run,
# removed when the batch ends), and no two ngspice processes share one. Decks and logs stay in
# <cache>/decks/<key>.{sp,log}; to rerun one by hand as Scathe does:
#   env -i PATH="$PATH" SPICE_SCRIPTS=<scathe>/templates/ngspice OMP_NUM_THREADS=1 LC_ALL=C ngspice -b -n <deck>
# Several Scathe processes may share one cache: a deck is run under its key's lock
# (cache.tcl); a process that finds the lock held waits for the holder's entry, polling, while
# its pool goes on with the other decks (see batch).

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
    # Scathe's start-up file (ngspice reads <SPICE_SCRIPTS>/spinit) and the flags: -b batch,
    # -n no .spiceinit (neither in the working folder, nor in $HOME, nor in $SPICE_USERINIT_DIR).
    variable spinit_dir [file join $scathe::home templates ngspice]
    variable flags {-b -n}
    # A deck whose lock another process holds is polled every poll_ms; after lock_polls polls
    # without the holder's entry it is an error (1102). The limit is the count: 18000 polls of
    # 200 ms are an hour, where a deck takes about a second (make bench-timing, DFFHQNx1: 0.92
    # and 1.01 ngspice s per deck).
    variable poll_ms 200
    variable lock_polls 18000
    variable run_root ""
    # Largest pool: Linux's default soft limit of open files per process (RLIMIT_NOFILE, ulimit -n)
    # is 1024, and each running deck holds one pipe in this process, so a larger pool would fail
    # opening decks part-way through a batch on such a system.
    variable max_jobs 1024
}

# A pool size as given (set_jobs's argument or $SCATHE_JOBS) -> the count, or error ID naming WHAT
# and the accepted range: 0 or a negative count starts no ngspice and the batch waits forever, a
# fraction or a word has no meaning.
proc scathe::run::check_jobs {what n id fix} {
    variable max_jobs
    # Decimal digits only (Tcl would read 010 as octal 8 and 0x10 as 16); leading zeros dropped.
    if {![regexp {^\s*0*([1-9][0-9]{0,5})\s*$} $n -> v] || $v > $max_jobs} {
        set shown [expr {$n eq "" ? "empty" : "'$n'"}]
        scathe_error $id "$what is $shown: the number of ngspice processes run at once must be a whole number from 1 to $max_jobs$fix."
    }
    return $v
}

proc scathe::run::set_jobs {n} {
    variable jobs
    set jobs [check_jobs "set_jobs: the count" $n 1101 ""]
}

# The pool: set_jobs's count, else $SCATHE_JOBS (checked on every batch; a wrong value is an error,
# never ignored), else the cores this process may use.
proc scathe::run::pool_size {} {
    variable jobs
    if {$jobs ne ""} { return $jobs }
    if {[info exists ::env(SCATHE_JOBS)]} {
        return [check_jobs "the environment variable SCATHE_JOBS" $::env(SCATHE_JOBS) 1104 \
            " (unset it to use every core this process may use)"]
    }
    return [scathe::env::ncores]
}

# The ngspice command; $SCATHE_NGSPICE replaces it (tests use a wrapper that counts runs).
proc scathe::run::ngspice_cmd {} {
    if {[info exists ::env(SCATHE_NGSPICE)] && $::env(SCATHE_NGSPICE) ne ""} { return $::env(SCATHE_NGSPICE) }
    return [scathe::env::ngspice]
}

# The environment of every ngspice run, nothing else (`env -i`): PATH (to find ngspice),
# HOME = the worker's run folder, SPICE_SCRIPTS = Scathe's start-up folder, one OpenMP thread,
# the C locale, and the SCATHE_* variables (test wrappers read theirs).
# Variables ngspice 45 reads (its source, and the names in the binary here), and why each is
# not passed on:
#   changes a result:  SPICE_SCRIPTS, SPICE_LIB_DIR (where spinit is found: a user spinit runs
#                      before every deck, as ~/.spiceinit did); HOME, USERPROFILE,
#                      SPICE_USERINIT_DIR (where .spiceinit is found; -n skips it too);
#                      NGSPICE_INPUT_DIR (a folder searched for a relative .include: tried, it
#                      supplies the file), NGSPICE_OSDI_DIR (the same for pre_osdi);
#                      NGSPICE_MEAS_PRECISION (digits of .meas output; inert in this build:
#                      tried, 2 printed the same 7 digits);
#   of the C and OpenMP libraries: OMP_* and GOMP_* (threads: the decks set one), LC_ALL,
#                      LC_NUMERIC, LANG (number formatting and reading; not tried, this
#                      machine has only the C locale), LD_PRELOAD,
#                      LD_LIBRARY_PATH (which libm is loaded);
#   no effect on a batch run's numbers: SPICE_ASCIIRAWFILE (raw files; none written),
#                      SPICE_HOST, SPICE_PATH, SPICE_NEWS, SPICE_HELP_DIR, SPICE_BUGADDR,
#                      SPICE_EDITOR, TERM, LINES, COLS, SHELL.
proc scathe::run::environment {home} {
    variable spinit_dir
    set e [list HOME=$home SPICE_SCRIPTS=$spinit_dir OMP_NUM_THREADS=1 LC_ALL=C]
    if {[info exists ::env(PATH)]} { lappend e PATH=$::env(PATH) }
    foreach n [lsort [array names ::env SCATHE_*]] { lappend e $n=$::env($n) }
    return $e
}

# How ngspice is invoked, as it enters every cache key (cache.tcl): the flags, the fixed part of
# the environment and the SHA-256 of the start-up file.
proc scathe::run::invocation {} {
    variable spinit_dir
    variable flags
    set f [file join $spinit_dir spinit]
    if {![file readable $f]} {
        scathe_error 1103 "ngspice: Scathe's ngspice start-up file $f is missing; it is part of Scathe (templates/ngspice/spinit): restore it from the repository."
    }
    return "ngspice $flags; env -i PATH HOME=<run folder> SPICE_SCRIPTS OMP_NUM_THREADS=1 LC_ALL=C SCATHE_*; spinit [scathe::cache::file_sha $f]"
}

# batch DECKS ?LABEL? -> list of measure dicts, in order. Raises on the first failure after
# every other deck of the batch has finished (and been cached). Inside a lockstep script
# (lockstep.tcl) the decks join the lockstep's merged batch instead.
# Decks with the same key run once. A deck runs only under its key's lock (cache.tcl); one whose
# lock another process holds waits aside, polled every poll_ms, while the pool runs the others:
# the holder's entry is taken when it appears; a lock released without an entry (the holder's run
# failed) or left by a process that is gone is taken, and the deck run here; after lock_polls
# polls it is an error naming the deck, the lock file and its holder.
proc scathe::run::batch {decks {label "ngspice"}} {
    variable stats
    variable running
    variable progress_every_ms
    variable poll_ms
    variable lock_polls
    if {[scathe::lockstep::inside]} { return [scathe::lockstep::batch $decks $label] }
    # Checked first, so a wrong $SCATHE_JOBS is an error on every batch, cached or not.
    set pool [pool_size]
    scathe::cache::forget
    set n [llength $decks]
    set results [lrepeat $n ""]
    set keys {}
    set todo {}
    set same [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set k [scathe::cache::key [lindex $decks $i]]
        lappend keys $k
        if {[dict exists $same $k]} {
            dict lappend same $k $i
            continue
        }
        set hit [scathe::cache::lookup $k]
        if {$hit ne ""} {
            lset results $i $hit
            incr stats(hits)
            continue
        }
        dict set same $k [list $i]
        lappend todo $i
    }
    scathe::cache::forget
    if {![llength $todo]} { return $results }
    set dir [file join [scathe::env::cache_dir] decks]
    set t0 [clock milliseconds]
    set last $t0
    set done 0
    set total [llength $todo]
    set errors {}
    set free {}
    for {set s 0} {$s < $pool} {incr s} { lappend free $s }
    array unset running
    set queue [longest_first $todo $decks]
    set waiting [dict create]
    set held {}
    set ::scathe::run::event ""
    set ::scathe::run::timer ""
    try {
        while {[llength $queue] || [array size running] || [dict size $waiting]} {
            while {[llength $queue] && [llength $free]} {
                set i [lindex $queue 0]
                set queue [lrange $queue 1 end]
                set k [lindex $keys $i]
                if {$k ni $held} {
                    if {![scathe::cache::lock_acquire $k]} {
                        dict set waiting $i 0
                        continue
                    }
                    lappend held $k
                    # The entry may have been stored between the lookup and the lock.
                    set hit [scathe::cache::lookup $k]
                    if {$hit ne ""} {
                        scathe::cache::lock_release $k
                        set held [lsearch -all -inline -exact -not $held $k]
                        lset results $i $hit
                        incr stats(hits)
                        incr done
                        continue
                    }
                }
                set dpath [file join $dir $k[expr {[info exists retried($i)] ? ".retry" : ""}].sp]
                scathe::cache::write_atomic $dpath [lindex $decks $i]
                start $i $dpath [lindex $free 0]
                set free [lrange $free 1 end]
            }
            # One poll timer at a time, kept across deck completions, so waiting decks are polled
            # every poll_ms however often decks finish.
            if {[dict size $waiting] && $::scathe::run::timer eq ""} {
                set ::scathe::run::timer [after $poll_ms {set ::scathe::run::timer ""; set ::scathe::run::event poll}]
            }
            if {[array size running] || [dict size $waiting]} { vwait ::scathe::run::event }
            if {$::scathe::run::event eq "poll"} {
                set ::scathe::run::event ""
                dict for {i polls} $waiting {
                    set k [lindex $keys $i]
                    set hit [scathe::cache::lookup $k]
                    if {$hit eq "" && ![take_lock $k]} {
                        if {[incr polls] <= $lock_polls} {
                            dict set waiting $i $polls
                            continue
                        }
                        set m [scathe_error_text 1102 "ngspice: deck [file join $dir $k.sp] was not run: its lock [scathe::cache::lock_path $k] is held by [holder_text [scathe::cache::lock_holder $k]] and no result came after $lock_polls polls, one every $poll_ms ms. If that process is gone (stopped, or on another host), delete the lock file and run again; else wait for it to finish."]
                        lappend errors [list 1102 $m]
                        dict unset waiting $i
                        incr done
                        continue
                    }
                    dict unset waiting $i
                    if {$hit eq ""} {
                        # Lock taken: the entry may have been stored just before.
                        lappend held $k
                        set hit [scathe::cache::lookup $k]
                        if {$hit eq ""} {
                            set queue [linsert $queue 0 $i]
                            continue
                        }
                        scathe::cache::lock_release $k
                        set held [lsearch -all -inline -exact -not $held $k]
                    }
                    lset results $i $hit
                    incr stats(hits)
                    incr done
                }
            }
            foreach i [array names running] {
                set r $running($i)
                if {![dict get $r finished]} continue
                unset running($i)
                lappend free [dict get $r slot]
                incr done
                set k [lindex $keys $i]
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
                    set id [scathe_error_id $opts]
                    lappend errors [list [expr {$id ne "" ? $id : 1001}] $m]
                } else {
                    scathe::cache::store $k $m
                    lset results $i $m
                }
                scathe::cache::lock_release $k
                set held [lsearch -all -inline -exact -not $held $k]
            }
            set now [clock milliseconds]
            if {$now - $last >= $progress_every_ms && $done < $total} {
                scathe::log::progress $label $done $total $t0
                set last $now
            }
        }
    } finally {
        after cancel $::scathe::run::timer
        foreach k $held { catch {scathe::cache::lock_release $k} }
        remove_run_folder
    }
    if {$total >= 16} { scathe::log::progress $label $done $total $t0 }
    if {[llength $errors]} {
        set more [expr {[llength $errors] > 1 ? " ([llength $errors] decks failed in this batch)" : ""}]
        lassign [lindex $errors 0] id m
        return -code error -errorcode [list SCATHE $id] "$m$more"
    }
    dict for {k idx} $same { foreach i [lrange $idx 1 end] { lset results $i [lindex $results [lindex $idx 0]] } }
    return $results
}

# Take KEY's lock when it is free (released without an entry: the holder's run failed) or its
# holder is gone (a process of this host that no longer runs). 1 when taken.
proc scathe::run::take_lock {key} {
    set holder [scathe::cache::lock_holder $key]
    if {$holder eq "none"} { return [scathe::cache::lock_acquire $key] }
    if {![scathe::cache::holder_gone $holder] || ![scathe::cache::lock_takeover $key $holder]} { return 0 }
    scathe::log::msg "ngspice: the lock [scathe::cache::lock_path $key] was left by a process that is gone ($holder); this process runs its deck"
    return 1
}

# A lock holder {host pid start} in words.
proc scathe::run::holder_text {holder} {
    if {$holder eq "none"} { return "no process (it was released without a result)" }
    lassign $holder host pid
    if {![string is integer -strict $pid]} { return "an unknown process (the lock file holds '$holder')" }
    return "process $pid on host $host"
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

# Start deck I (file DPATH) in pool slot SLOT: its own empty run folder, the deck by absolute
# path, the clean environment (one OpenMP thread: parallelism comes from the pool; measured: 64
# INVx1 decks took 50 s with default threads on 8 busy cores, 2 s with one).
proc scathe::run::start {i dpath slot} {
    variable running
    variable stats
    variable flags
    set wdir [file join [run_folder] w$slot]
    file delete -force $wdir
    file mkdir $wdir
    set cmd [list | [lindex [auto_execok env] 0] -i {*}[environment $wdir] [ngspice_cmd] {*}$flags $dpath 2>@1]
    set cwd [pwd]
    cd $wdir
    try { set ch [open $cmd r] } finally { cd $cwd }
    fconfigure $ch -blocking 0 -translation auto
    set running($i) [dict create ch $ch deck $dpath slot $slot out "" finished 0 rc 0 t0 [clock microseconds]]
    fileevent $ch readable [list scathe::run::readable $i]
    incr stats(ran)
}

# This process's run folder <cache>/run/<host>-<pid> (the workers' folders are below it). The
# first call also removes the folders left by processes of this host that are gone (killed).
proc scathe::run::run_folder {} {
    variable run_root
    set root [file join [scathe::env::cache_dir] run]
    set mine [file join $root [info hostname]-[pid]]
    if {$run_root ne $mine} {
        foreach d [glob -nocomplain -directory $root -types d [info hostname]-*] {
            set p [lindex [split [file tail $d] -] end]
            if {[string is integer -strict $p] && [scathe::cache::proc_start $p] eq ""} { catch {file delete -force $d} }
        }
        set run_root $mine
    }
    return $mine
}

proc scathe::run::remove_run_folder {} {
    variable run_root
    if {$run_root ne ""} { catch {file delete -force $run_root} }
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
