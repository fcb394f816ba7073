# Reference: a clean run of the same INVx1 deck (20 ps, 0.72-11.52 fF) in the same cache, and
# independent records of every ngspice process (tests/cases/count_ngspice.sh, record_ngspice.sh);
# values and keys must be identical to the last digit (no bound: the same deck must give the
# same text), counts exact. Lock waits are limited by a count of polls, made small here through
# scathe::run::lock_polls (it changes no result).
source [file join [file dirname [info script]] testlib.tcl]
load_cells comb

proc inv_deck {load_ff} {
    return [scathe::comb::deck INVx1 A Y negative_unate {} 20e-12 [expr {$load_ff * 1e-15}]]
}
proc put_file {path text} {
    file mkdir [file dirname $path]
    set h [open $path w]; puts -nonewline $h $text; close $h
}
# Environment variables a test changes, saved and put back.
proc env_save {names} {
    set s {}
    foreach n $names { lappend s $n [expr {[info exists ::env($n)] ? [list 1 $::env($n)] : {0 {}}}] }
    return $s
}
proc env_restore {saved} {
    foreach {n v} $saved {
        lassign $v had val
        if {$had} { set ::env($n) $val } else { unset -nocomplain ::env($n) }
    }
}
set ::HOSTILE_VARS {HOME NGSPICE_MEAS_PRECISION SPICE_SCRIPTS SPICE_LIB_DIR SPICE_USERINIT_DIR NGSPICE_INPUT_DIR OMP_NUM_THREADS}

test runner-isolation-1 {a hostile ~/.spiceinit, .spiceinit in the working folders, spinit and ngspice variables change neither the values nor the key, and nothing of them reaches the log} -setup {
    reset_scathe; set dir [fresh_cache isolation]; set cnt [count_ngspice]
    set saved [env_save $::HOSTILE_VARS]
    set h [file join $dir hostile]
    foreach f {home/.spiceinit cwd/.spiceinit userinit/.spiceinit scripts/spinit lib/scripts/spinit} {
        put_file [file join $h $f] "echo HOSTILE [file dirname $f]\noption reltol=0.3\n"
    }
    file mkdir [file join $h empty]
    set here [pwd]
} -body {
    foreach n $::HOSTILE_VARS { unset -nocomplain ::env($n) }
    set ::env(HOME) [file join $h empty]
    set d [inv_deck 1.44]
    set k1 [scathe::cache::key $d]
    set v1 [scathe::run::one $d]
    file delete -force [file join $dir results]
    array set ::env [list HOME [file join $h home] NGSPICE_MEAS_PRECISION 2 SPICE_SCRIPTS [file join $h scripts] \
        SPICE_LIB_DIR [file join $h lib] SPICE_USERINIT_DIR [file join $h userinit] NGSPICE_INPUT_DIR $h OMP_NUM_THREADS 4]
    # Also in the folder ngspice used to run in.
    put_file [file join $dir decks .spiceinit] "echo HOSTILE decks\noption reltol=0.3\n"
    cd [file join $h cwd]
    set k2 [scathe::cache::key $d]
    set v2 [scathe::run::one $d]
    set log [scathe::cache::read_file [file join $dir decks $k2.log]]
    list [ngspice_runs $cnt] [expr {$k1 eq $k2}] [expr {$v1 eq $v2}] [string match *HOSTILE* $log]
} -cleanup {
    cd $here; env_restore $saved; unset ::env(SCATHE_NGSPICE)
} -result {2 1 1 0}

test runner-key-1 {the key covers the start-up file, and an entry made under the previous invocation (format v1) is never reused} -setup {
    reset_scathe; set dir [fresh_cache key]; set cnt [count_ngspice]
    set spinit [file join $::T(root) templates ngspice spinit]
} -body {
    set d [inv_deck 2.88]
    set k [scathe::cache::key $d]
    # The same start-up file with one more comment line.
    set alt [file join $dir alt]
    put_file [file join $alt spinit] "[expr {[file exists $spinit] ? [scathe::cache::read_file $spinit] : {}}]* one more line\n"
    set keep [expr {[info exists scathe::run::spinit_dir] ? $scathe::run::spinit_dir : ""}]
    set scathe::run::spinit_dir $alt
    set k_alt [scathe::cache::key $d]
    set scathe::run::spinit_dir $keep
    # An entry as the previous format stored it (runs that read ~/.spiceinit and the system spinit).
    set parts [list scathe-result-v1 [scathe::env::ngspice_version] [sha2::sha256 -hex $d]]
    foreach p [scathe::cache::included_files $d] { lappend parts "$p=[sha2::sha256 -hex -filename $p]" }
    set old [sha2::sha256 -hex [join $parts \n]]
    set body {cell_rise 9e-12 cell_fall 9e-12 rise_transition 9e-12 fall_transition 9e-12}
    put_file [scathe::cache::path $old] "scathe-result-v1 [sha2::sha256 -hex $body]\n$body"
    set v [scathe::run::one $d]
    list [expr {$k_alt ne $k}] [expr {$old ne $k}] [ngspice_runs $cnt] [expr {$v ne $body}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {1 1 1 1}

test runner-folders-1 {on a pool of 3, each ngspice run has its worker's own folder as working folder and HOME, never two at once in one folder, and the folders are removed after the batch} -setup {
    reset_scathe; set dir [fresh_cache folders]
    set saved [env_save {SCATHE_NGSPICE SCATHE_NGSPICE_RECORD NGSPICE_MEAS_PRECISION}]
    set rec [file join $dir record]
    array set ::env [list SCATHE_NGSPICE [file join $::T(root) tests cases record_ngspice.sh] SCATHE_NGSPICE_RECORD $rec NGSPICE_MEAS_PRECISION 2]
    scathe::run::set_jobs 3
} -body {
    set decks [lmap l {0.72 1.0 1.44 2.0 2.88 4.0} { inv_deck $l }]
    set r [scathe::run::batch $decks]
    set root [file join $dir run [info hostname]-[pid]]
    set starts {}; set ends [dict create]; set clashes 0; set ok_dir 1; set ok_home 1; set ok_env 1; set ok_deck 1
    foreach line [split [string trim [scathe::cache::read_file $rec]] \n] {
        set w [split $line " "]
        switch [lindex $w 0] {
            start {
                lassign $w - p t cwd home meas
                lappend starts [list $p $t $cwd]
                if {![regexp "^[string map {. \\.} $root]/w\[0-2\]$" $cwd]} { set ok_dir 0 }
                if {$home ne "HOME=$cwd"} { set ok_home 0 }
                if {$meas ne "MEAS=unset"} { set ok_env 0 }
                if {![string match "$dir/decks/*.sp" [lindex $w end]]} { set ok_deck 0 }
            }
            end { dict set ends [lindex $w 1] [lindex $w 2] }
            clash { incr clashes }
        }
    }
    # Runs of one folder, in start order: each ends before the next starts.
    set overlap 0
    set folders [lsort -unique [lmap s $starts { lindex $s 2 }]]
    foreach f $folders {
        set runs [lsort -index 1 -integer [lsearch -all -inline -index 2 -exact $starts $f]]
        for {set j 1} {$j < [llength $runs]} {incr j} {
            if {[dict get $ends [lindex $runs $j-1 0]] > [lindex $runs $j 1]} { incr overlap }
        }
    }
    list [llength $starts] [dict size $ends] $clashes $overlap $ok_dir $ok_home $ok_env $ok_deck \
        [expr {[llength $folders] >= 2}] [file exists $root] [llength [lsearch -all $r ""]]
} -cleanup {
    env_restore $saved; set scathe::run::jobs ""
} -result {6 6 0 0 1 1 1 1 1 0 0}

test runner-twoproc-1 {two Scathe processes started together on one cache run each deck of their common batch once in total, return the same results, and leave sound entries and no lock} -setup {
    reset_scathe; set dir [fresh_cache twoproc]; set cnt [count_ngspice]
    set saved [env_save SCATHE_JOBS]
    set ::env(SCATHE_JOBS) 2
} -body {
    set script [file join $::T(root) tests cases two_proc_batch.tcl]
    foreach p {a b} {
        exec [info nameofexecutable] $script $dir/ready-$p $dir/go $dir/out-$p 2> $dir/err-$p &
    }
    for {set i 0} {$i < 1200 && !([file exists $dir/ready-a] && [file exists $dir/ready-b])} {incr i} { after 50 }
    close [open $dir/go w]
    for {set i 0} {$i < 2400 && !([file exists $dir/out-a] && [file exists $dir/out-b])} {incr i} { after 50 }
    set a [expr {[file exists $dir/out-a] ? [scathe::cache::read_file $dir/out-a] : "none"}]
    set b [expr {[file exists $dir/out-b] ? [scathe::cache::read_file $dir/out-b] : "none"}]
    set entries [glob -nocomplain $dir/results/*/*.res]
    set sound 0
    foreach e $entries { if {[scathe::cache::lookup [file rootname [file tail $e]]] ne ""} { incr sound } }
    list [ngspice_runs $cnt] [expr {$a eq $b && $a ne "none"}] [llength [lindex $a 0]] [llength $entries] $sound \
        [llength [glob -nocomplain $dir/locks/*]] [scathe::cache::read_file $dir/err-a][scathe::cache::read_file $dir/err-b]
} -cleanup {
    env_restore $saved; unset ::env(SCATHE_NGSPICE)
} -result {4 1 8 4 4 0 {}}

test runner-stale-1 {a lock left by a process that is gone (a dead pid; this pid with another start time; a killed process not yet reaped) is taken over and its deck run} -setup {
    reset_scathe; set dir [fresh_cache stale]; set cnt [count_ngspice]
    set polls [expr {[info exists scathe::run::lock_polls] ? $scathe::run::lock_polls : ""}]
    set scathe::run::lock_polls 20
    # A child killed with -9 stays a zombie until its channel is closed.
    set ch [open "|sleep 600" r]
    set zpid [pid $ch]
    regexp {\)\s+(.*)$} [scathe::cache::read_file /proc/$zpid/stat] -> rest
    set zstart [lindex $rest 19]
    exec kill -9 $zpid
} -body {
    set decks [lmap l {4.0 5.76 6.5} { inv_deck $l }]
    set keys [lmap d $decks { scathe::cache::key $d }]
    # A process that has ended (exec waits for it): its pid runs no more.
    set dead [exec sh -c {echo $$}]
    foreach k $keys holder [list "$dead 12345" "[pid] 1" "$zpid $zstart"] {
        put_file [file join $dir locks $k.lock] "[info hostname] $holder\n"
    }
    set r [scathe::run::batch $decks]
    set sound 0
    foreach k $keys v $r { if {[scathe::cache::lookup $k] eq $v && $v ne ""} { incr sound } }
    list [ngspice_runs $cnt] [llength [glob -nocomplain $dir/locks/*]] $sound
} -cleanup {
    catch {close $ch}; set scathe::run::lock_polls $polls; unset ::env(SCATHE_NGSPICE)
} -result {3 0 3}

test runner-lockwait-1 {a lock whose holder never finishes ends, after the poll count, in error 1102 naming the deck, the lock file and its holder; nothing runs} -setup {
    reset_scathe; set dir [fresh_cache lockwait]; set cnt [count_ngspice]
    set polls [expr {[info exists scathe::run::lock_polls] ? $scathe::run::lock_polls : ""}]
    set scathe::run::lock_polls 3
} -body {
    set d [inv_deck 8.0]
    set k [scathe::cache::key $d]
    # Process 1 (init) runs as long as the machine: a holder that never finishes.
    put_file [file join $dir locks $k.lock] "[info hostname] 1\n"
    lassign [scathe_catch { scathe::run::one $d }] id msg
    list $id [string match "*deck $dir/decks/$k.sp *" $msg] [string match "*lock $dir/locks/$k.lock *" $msg] \
        [string match "*process 1 on host [info hostname]*" $msg] [string match "*after 3 polls*" $msg] [ngspice_runs $cnt] \
        [file exists [file join $dir locks $k.lock]]
} -cleanup {
    set scathe::run::lock_polls $polls; unset ::env(SCATHE_NGSPICE)
} -result {1102 1 1 1 1 0 1}

test runner-lockwait-2 {a lock released without an entry (the holder's run failed) is taken, and the deck run here only then} -setup {
    reset_scathe; set dir [fresh_cache release]; set cnt [count_ngspice]
    unset -nocomplain ::runs_at_release
} -body {
    set d [inv_deck 11.52]
    set k [scathe::cache::key $d]
    set lock [file join $dir locks $k.lock]
    put_file $lock "[info hostname] 1\n"
    after 300 [list apply {{lock cnt} { set ::runs_at_release [ngspice_runs $cnt]; file delete $lock }} $lock $cnt]
    set v [scathe::run::one $d]
    # When the deck ran before the lock was released, the release came after the batch.
    list [expr {[info exists ::runs_at_release] ? $::runs_at_release : "after the batch"}] [ngspice_runs $cnt] [file exists $lock] [expr {[scathe::cache::lookup $k] eq $v && $v ne ""}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {0 1 0 1}

test runner-lockwait-3 {the holder's entry, stored while this process waits, is taken without running the deck} -setup {
    reset_scathe; set dir [fresh_cache holder]; set cnt [count_ngspice]
} -body {
    set d [inv_deck 0.5]
    set k [scathe::cache::key $d]
    set lock [file join $dir locks $k.lock]
    put_file $lock "[info hostname] 1\n"
    set body {cell_rise 1.1e-11 cell_fall 1.2e-11 rise_transition 1.3e-11 fall_transition 1.4e-11}
    after 300 [list apply {{k body lock} { scathe::cache::store $k $body; file delete $lock }} $k $body $lock]
    set v [scathe::run::one $d]
    list [ngspice_runs $cnt] [expr {$v eq $body}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {0 1}

# The race of two processes on one cache: the hard link is refused because the lock exists, and
# the holder removes it before this process looks again. Played by wrapping Tcl's `file` for the
# one call: the real link is refused, then the lock is deleted, then the refusal is returned.
test runner-lockrace-1 {a lock refused because it exists is held, not an error, even when its holder has released it since} -setup {
    reset_scathe; set dir [fresh_cache lockrace]
    rename ::file ::file_real
    proc ::file {args} {
        if {[lrange $args 0 1] eq {link -hard}} {
            set rc [catch {::file_real {*}$args} res opts]
            ::file_real delete -force [lindex $args 2]
            return -options $opts $res
        }
        return [uplevel 1 [list ::file_real {*}$args]]
    }
} -body {
    set k [scathe::cache::key [inv_deck 0.5]]
    put_file [scathe::cache::lock_path $k] "[info hostname] 1\n"
    list [catch {scathe::cache::lock_acquire $k} r] $r
} -cleanup {
    rename ::file {}
    rename ::file_real ::file
} -result {0 0}

# bin/scathe on a script with SCATHE_CACHE set; with AS other, as a user who cannot write the
# cache (root writes anyway: then as nobody). Returns {exit_code output}.
proc run_scathe {cache script {as self} {root ""}} {
    if {$root eq ""} { set root $::T(root) }
    set cmd [list env SCATHE_CACHE=$cache [file join $root bin scathe] $script]
    if {$as eq "other" && [exec id -u] == 0} { set cmd [list setpriv --reuid=65534 --regid=65534 --clear-groups {*}$cmd] }
    set rc [catch {exec {*}$cmd 2>@1} out]
    return [list $rc [string trim $out]]
}
proc is_clean_error {out id} {
    expr {[string match "*Error $id:*" $out] && ![string match "*internal error*" $out] && ![string match "*while executing*" $out]}
}
proc one_deck_script {dir load} {
    set s [file join $dir one_deck_[string map {. p} $load].tcl]
    put_file $s "load_cells comb\nputs \[scathe::run::one \[scathe::comb::deck INVx1 A Y negative_unate {} 20e-12 ${load}e-15\]\]\n"
    return $s
}

# As root a read-only folder is still writable, so the read-only runs drop to user nobody; nobody
# must reach Scathe, the scripts and the caches, which a checkout in a private folder (a clean
# clone under mktemp -d, mode 700) does not allow: they run from a copy in a world-readable
# folder below $TMPDIR.
proc readonly_sandbox {} {
    set sb [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] scathe-readonly-[pid]]
    file delete -force $sb
    file mkdir [file join $sb repo]
    foreach d {bin lib templates cells} { file copy [file join $::T(root) $d] [file join $sb repo $d] }
    exec chmod -R a+rX $sb
    return $sb
}
proc sandbox_script {sb load} {
    set s [file join $sb one_deck_[string map {. p} $load].tcl]
    put_file $s "load_cells comb\nputs \[scathe::run::one \[scathe::comb::deck INVx1 A Y negative_unate {} 20e-12 ${load}e-15\]\]\n"
    file attributes $s -permissions 0644
    return $s
}

test runner-readonly-1 {a read-only cache: a run it holds every result of reads them and passes; a miss is a clean error 904 through bin/scathe naming the file and SCATHE_CACHE, as is any run on an empty read-only cache} -setup {
    reset_scathe
    set sb [readonly_sandbox]
    set repo [file join $sb repo]
    set full [file join $sb full]
    set empty [file join $sb empty]
    file mkdir $empty
} -body {
    lassign [run_scathe $full [sandbox_script $sb 1.44] self $repo] rc0 out0
    exec chmod -R a-w,a+rX $full $empty
    lassign [run_scathe $full [sandbox_script $sb 1.44] other $repo] rc1 out1
    lassign [run_scathe $full [sandbox_script $sb 2.88] other $repo] rc2 out2
    lassign [run_scathe $empty [sandbox_script $sb 2.88] other $repo] rc3 out3
    list $rc0 $rc1 [expr {$out1 eq $out0}] $rc2 [is_clean_error $out2 904] [string match "*$full*SCATHE_CACHE*" $out2] $rc3 [is_clean_error $out3 904]
} -cleanup {
    exec chmod -R u+w $sb
    file delete -force $sb
} -result {0 0 1 1 1 1 1 1}

# A folder path of exactly N bytes below BASE, in names of 200 bytes.
proc path_of {base n} {
    set p $base
    while {[string length $p] < $n} { append p / [string repeat d 200] }
    set p [string trimright [string range $p 0 $n-2] /]
    return $p[string repeat x [expr {$n - [string length $p]}]]
}

test runner-longpath-1 {a cache path too long for Scathe's files below it, or with a name over 255 bytes, is a clean error 903 through bin/scathe, before anything is written} -setup {
    reset_scathe; set dir [fresh_cache longpath]
} -body {
    set limit [expr {4095 - 160}]
    set out {}
    foreach cache [list [path_of $dir/a [expr {$limit + 1}]] [path_of $dir/b 4000] $dir/c/[string repeat n 300]] {
        lassign [run_scathe $cache [one_deck_script $dir 1.44]] rc msg
        lappend out $rc [is_clean_error $msg 903] [file exists $cache]
    }
    set out
} -result {1 1 0 1 1 0 1 1 0}

test runner-longpath-2 {the longest cache path accepted runs a deck and stores a sound entry (the limit is not too strict)} -setup {
    reset_scathe; set dir [fresh_cache longok]; set cnt [count_ngspice]
    set saved [env_save SCATHE_CACHE]
} -body {
    set ::env(SCATHE_CACHE) [path_of $dir/a [expr {4095 - 160}]]
    set d [inv_deck 1.44]
    set v [scathe::run::one $d]
    list [string length [scathe::env::cache_dir]] [ngspice_runs $cnt] [expr {[scathe::cache::lookup [scathe::cache::key $d]] eq $v && $v ne ""}]
} -cleanup {
    env_restore $saved; unset ::env(SCATHE_NGSPICE)
} -result {3935 1 1}

# ---- the pool size: $SCATHE_JOBS and set_jobs -------------------------------------------------

# A deck of one resistor and one capacitor (no kit, milliseconds in ngspice); STOP makes it unique.
proc rc_deck_script {stop} {
    return "puts \[scathe::run::one \"* RC step\\nV1 in 0 PWL(0 0 1n 1)\\nR1 in out 1k\\nC1 out 0 1p\\n.tran 10p ${stop}n\\n.meas tran vout find v(out) at=4n\\n.end\\n\"\]"
}
# bin/scathe on TEXT with a fresh cache NAME and extra `env` arguments ENV, in a child limited to
# a count of Tcl commands (tests/cases/bounded_scathe.tcl): a batch whose pool starts no ngspice
# spins or waits without end, and ends there in "command count limit exceeded" (exit 3), a failure
# of the test, never a pass. The limit: one such run takes about 80 thousand commands here; 10
# million stopped the spinning batch in 0.7 s.
proc bounded_run {name text env} {
    set dir [fresh_cache $name]
    set f [file join $dir script.tcl]
    put_file $f $text
    set cmd [list env SCATHE_CACHE=$dir {*}$env [info nameofexecutable] [file join $::T(root) tests cases bounded_scathe.tcl] 10000000 $f]
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    if {$rc} { set rc [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "?"}] }
    return [list $rc [string trim $out]]
}

# Reference: the runner's stated range (runner.tcl check_jobs: a whole number 1..1024) and the
# counting wrapper (tests/cases/count_ngspice.sh); each value in a child bounded by a count.
test runner-jobs-1 {SCATHE_JOBS 0, -2, abc, 1.5, empty or 1025: error 1104 through bin/scathe naming the variable, the value and the range, no ngspice run, no hang; 1 runs the deck} -setup {
    reset_scathe; fresh_cache jobs_env; set cnt [count_ngspice]
    set saved [env_save SCATHE_JOBS]
} -body {
    set out {}
    foreach v {0 -2 abc 1.5 {} 1025} {
        lassign [bounded_run jobs_env_[lsearch {0 -2 abc 1.5 {} 1025} $v] [rc_deck_script 5] [list SCATHE_JOBS=$v]] rc msg
        set shown [expr {$v eq "" ? "empty" : "'$v'"}]
        lappend out [list $v $rc [clean_message $msg 1104] [string match "*SCATHE_JOBS is $shown:*whole number from 1 to 1024*" $msg]]
    }
    lassign [bounded_run jobs_env_ok [rc_deck_script 5] {SCATHE_JOBS=1}] rc msg
    lappend out [list 1 $rc [regexp {^vout [0-9.e+-]+$} $msg]] [ngspice_runs $cnt]
} -cleanup { env_restore $saved; unset ::env(SCATHE_NGSPICE) } -result {{0 1 1 1} {-2 1 1 1} {abc 1 1 1} {1.5 1 1 1} {{} 1 1 1} {1025 1 1 1} {1 0 1} 1}

# Reference: the same range through the command (runner.tcl check_jobs, set_jobs) and wrapper.
test runner-jobs-2 {set_jobs 0, -2, abc, 1.5, empty or 1025: error 1101 naming set_jobs, the value and the range, no ngspice run, no hang; set_jobs 1 runs the deck} -setup {
    reset_scathe; fresh_cache jobs_cmd; set cnt [count_ngspice]
    set saved [env_save SCATHE_JOBS]
    unset -nocomplain ::env(SCATHE_JOBS)
} -body {
    set out {}
    foreach v {0 -2 abc 1.5 {} 1025} {
        lassign [bounded_run jobs_cmd_[lsearch {0 -2 abc 1.5 {} 1025} $v] "set_jobs [list $v]\n[rc_deck_script 6]" {}] rc msg
        set shown [expr {$v eq "" ? "empty" : "'$v'"}]
        lappend out [list $v $rc [clean_message $msg 1101] [string match "*set_jobs: the count is $shown:*whole number from 1 to 1024*" $msg]]
    }
    lassign [bounded_run jobs_cmd_ok "set_jobs 1\n[rc_deck_script 6]" {}] rc msg
    lappend out [list 1 $rc [regexp {^vout [0-9.e+-]+$} $msg]] [ngspice_runs $cnt]
} -cleanup { env_restore $saved; unset ::env(SCATHE_NGSPICE) } -result {{0 1 1 1} {-2 1 1 1} {abc 1 1 1} {1.5 1 1 1} {{} 1 1 1} {1025 1 1 1} {1 0 1} 1}

cleanupTests
