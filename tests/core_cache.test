# Reference: the runner's own counter and an independent counting wrapper around ngspice
# (tests/cases/count_ngspice.sh); cached values must equal those of the original runs exactly.
source [file join [file dirname [info script]] testlib.tcl]
load_cells comb

proc inv_decks {} {
    set decks {}
    foreach l {1.44 2.88 5.76 11.52} { lappend decks [scathe::comb::deck INVx1 A Y negative_unate {} 20e-12 [expr {$l*1e-15}]] }
    return $decks
}

test cache-hit-1 {a second run of the same batch runs no ngspice process and returns the same values} -setup {
    reset_scathe; fresh_cache hit; set cnt [count_ngspice]
} -body {
    set a [scathe::run::batch [inv_decks]]
    set n1 [ngspice_runs $cnt]
    set b [scathe::run::batch [inv_decks]]
    list $n1 [ngspice_runs $cnt] [expr {$a eq $b}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {4 4 1}

test cache-miss-netlist-1 {changing one byte of the prepared netlist misses} -setup {
    reset_scathe; fresh_cache netbyte; set cnt [count_ngspice]
} -body {
    set d [lindex [inv_decks] 0]
    scathe::run::one $d
    set nl [dict get [scathe::netlist::prepare INVx1] path]
    set text [scathe::cache::read_file $nl]
    # One byte: a comment character of the header line becomes another.
    scathe::cache::write_atomic $nl [string replace $text 2 2 "s"]
    set k2 [scathe::cache::key $d]
    scathe::run::one $d
    list [ngspice_runs $cnt] [expr {[scathe::cache::lookup $k2] ne ""}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {2 1}

test cache-miss-model-1 {a different model card (a kit copy with one byte changed) misses} -setup {
    reset_scathe; fresh_cache model; set cnt [count_ngspice]
    set kit [file join [scathe::env::cache_dir] fakekit]
    set real $::env(PDK_ROOT)
    file mkdir $kit/asap7/models/ngspice
    foreach d {netlist models/osdi} { file link -symbolic $kit/asap7/$d $real/asap7/$d }
    foreach c {FF SS} { file link -symbolic $kit/asap7/models/ngspice/7nm_$c.pm $real/asap7/models/ngspice/7nm_$c.pm }
    set text [scathe::cache::read_file $real/asap7/models/ngspice/7nm_TT.pm]
    scathe::cache::write_atomic $kit/asap7/models/ngspice/7nm_TT.pm "$text\n* one more line\n"
} -body {
    set d1 [lindex [inv_decks] 0]
    scathe::run::one $d1
    # Keys taken when each deck runs: both include the one prepared card below the cache, which
    # the second kit's card rewrites.
    set k1 [scathe::cache::key $d1]
    set ::env(PDK_ROOT) $kit
    set d2 [lindex [inv_decks] 0]
    scathe::run::one $d2
    list [ngspice_runs $cnt] [expr {$k1 ne [scathe::cache::key $d2]}]
} -cleanup { set ::env(PDK_ROOT) $real; unset ::env(SCATHE_NGSPICE) } -result {2 1}

# Reference: the counting wrapper; values from the copy must equal the original runs exactly.
test cache-copy-1 {a cache folder copied to a new path (the original removed), read with the kit under another $PDK_ROOT, runs no ngspice and returns the same values} -setup {
    reset_scathe; set a [fresh_cache copy_a]; set cnt [count_ngspice]
    set real $::env(PDK_ROOT)
    set b [file join $::T(cache_base) copy_b]
    set kit [file join $::T(cache_base) copy_kit]
    file delete -force $b $kit
    file mkdir $kit
    file link -symbolic $kit/asap7 $real/asap7
} -body {
    set v1 [scathe::run::batch [inv_decks]]
    set n1 [ngspice_runs $cnt]
    file copy $a $b
    file delete -force $a
    set ::env(SCATHE_CACHE) $b
    set ::env(PDK_ROOT) $kit
    set cnt [count_ngspice]
    set decks [inv_decks]
    set v2 [scathe::run::batch $decks]
    list $n1 [ngspice_runs $cnt] [expr {$v1 eq $v2}] [string match "*$kit/*" [lindex $decks 0]] [string match "*$b/*" [lindex $decks 0]]
} -cleanup { set ::env(PDK_ROOT) $real; unset ::env(SCATHE_NGSPICE); file delete -force $b $kit } -result {4 0 1 1 1}

# Reference: the key's definition (cache.tcl: the included files' content, not their path); no ngspice.
test cache-key-content-1 {the same included content at another path gives the same key; one changed byte of it (same path, same size) another key; for .include and pre_osdi lines} -setup {
    reset_scathe; set dir [fresh_cache keycontent]
} -body {
    foreach f {p1/card.pm p2/card.pm p1/lib.osdi p2/lib.osdi} { file mkdir [file dirname $dir/$f]; scathe::cache::write_atomic $dir/$f "* $f content\n" }
    foreach f {p2/card.pm p2/lib.osdi} { scathe::cache::write_atomic $dir/$f [scathe::cache::read_file [string map {p2 p1} $dir/$f]] }
    proc deck_at {p q} { return "* t\n.include $p\nR1 a 0 1k\n.control\npre_osdi $q\n.endc\n.end\n" }
    set k1 [scathe::cache::key [deck_at $dir/p1/card.pm $dir/p1/lib.osdi]]
    set k2 [scathe::cache::key [deck_at $dir/p2/card.pm $dir/p2/lib.osdi]]
    scathe::cache::forget
    scathe::cache::write_atomic $dir/p1/card.pm [string map {content contenT} [scathe::cache::read_file $dir/p1/card.pm]]
    set k3 [scathe::cache::key [deck_at $dir/p1/card.pm $dir/p1/lib.osdi]]
    scathe::cache::forget
    scathe::cache::write_atomic $dir/p2/lib.osdi [string map {content contenT} [scathe::cache::read_file $dir/p2/lib.osdi]]
    set k4 [scathe::cache::key [deck_at $dir/p2/card.pm $dir/p2/lib.osdi]]
    scathe::cache::forget
    list [expr {$k1 eq $k2}] [expr {$k3 ne $k1}] [expr {$k4 ne $k1}] [expr {$k4 ne $k3}]
} -result {1 1 1 1}

test cache-corrupt-1 {a corrupted cache entry is detected, removed and rerun, not trusted} -setup {
    reset_scathe; fresh_cache corrupt; set cnt [count_ngspice]
} -body {
    set d [lindex [inv_decks] 1]
    set a [scathe::run::one $d]
    set p [scathe::cache::path [scathe::cache::key $d]]
    set text [scathe::cache::read_file $p]
    # Change a digit of a stored value, keep the file well formed otherwise.
    regsub {(cell_rise \S*?)([0-9])(e)} $text {\1\2\2\3} bad
    scathe::cache::write_atomic $p $bad
    set b [scathe::run::one $d]
    # Truncated entry too.
    scathe::cache::write_atomic $p [string range $text 0 20]
    set c [scathe::run::one $d]
    list [expr {$bad ne $text}] [ngspice_runs $cnt] [expr {$a eq $b && $b eq $c}]
} -cleanup { unset ::env(SCATHE_NGSPICE) } -result {1 3 1}

test cache-resume-1 {a batch killed mid-run leaves no corrupt entry and the rerun resumes} -setup {
    reset_scathe; set dir [fresh_cache resume]; set cnt [count_ngspice]
} -body {
    set ::env(SCATHE_JOBS) 2
    set cmd [list [file join $::T(root) bin scathe] [file join $::T(root) tests cases inv_batch.tcl]]
    set pid [exec setsid {*}$cmd >/dev/null 2>/dev/null &]
    # Wait for some entries, then kill the whole process group (scathe and its ngspice runs).
    for {set i 0} {$i < 600} {incr i} {
        after 100
        if {[llength [glob -nocomplain $dir/results/*/*.res]] >= 10} break
    }
    exec kill -9 -- -$pid
    after 300
    set before [llength [glob -nocomplain $dir/results/*/*.res]]
    set ok 1
    foreach p [glob -nocomplain $dir/results/*/*.res] {
        if {[scathe::cache::lookup [file rootname [file tail $p]]] eq ""} { set ok 0 }
    }
    set runs_killed [ngspice_runs $cnt]
    file delete $cnt
    uplevel #0 [list source [file join $::T(root) tests cases inv_batch.tcl]]
    set rerun [ngspice_runs $cnt]
    list [expr {$before >= 10 && $before < 64}] $ok [expr {$rerun == 64 - $before}] [llength $::inv_batch_values]
} -cleanup { unset ::env(SCATHE_NGSPICE); unset ::env(SCATHE_JOBS) } -result {1 1 1 64}

# Reference: the deck's own declaration (runner.tcl retry_deck); no ngspice. The aid applies only to
# the failure it names and drops only the declared line.
test runner-retry-op-1 {a deck declaring scathe-retry-drop-op is rerun without that line only when its operating point failed} -body {
    set deck "* t\n* scathe-retry-drop-op: .option noopiter\n.option method=gear\n.option noopiter\n.tran 1e-12 1e-9\n.end"
    set op "Error: The operating point could not be simulated successfully.\ndoAnalyses: TRAN:  Timestep too small"
    set a [scathe::run::retry_deck $deck $op]
    set b [scathe::run::retry_deck $deck "measure delay failed"]
    set c [scathe::run::retry_deck [string map {"* scathe-retry-drop-op: .option noopiter\n" ""} $deck] $op]
    list [regexp -line {^\.option noopiter$} $a] [regexp {method=gear} $a] [regexp {scathe-retry-drop-op} $a] $b $c
} -result {0 1 1 {} {}}

# Reference: the deck's own declaration (runner.tcl retry_deck); no ngspice. After "Timestep too
# small" the rerun runs at the declared step, or at half the deck's own step when the deck already
# runs at the declared step or finer (a DFFHQNx1 check deck at 1 ps stopped at its very end and ran
# at 0.5 ps; runner.tcl). Other failures get no rerun.
test runner-retry-tstep-1 {a deck declaring scathe-retry-tstep reruns at that step, or at half its own step when it already runs that fine} -body {
    set deck "* t\n* scathe-retry-tstep: 1e-12\n.tran STEP 3.185373e-09\n.end"
    set tts "doAnalyses: TRAN:  Timestep too small; time = 3.18537e-09"
    set out {}
    foreach st {5e-12 1e-12 5e-13} {
        regexp -line {^\.tran (\S+) } [scathe::run::retry_deck [string map [list STEP $st] $deck] $tts] -> x
        lappend out $x
    }
    lappend out [scathe::run::retry_deck [string map {STEP 5e-12} $deck] "measure delay failed"]
} -result {1e-12 5e-13 2.5e-13 {}}

test runner-retry-tstep-2 {where the .tran gives a TMAX (a Qcrit deck), the retry sets TMAX, or halves it, and keeps TSTEP and uic} -body {
    set deck "* t\n* scathe-retry-tstep: 5e-13\n.tran 2e-13 1.3e-09 0 TMAX uic\n.end"
    set tts "doAnalyses: TRAN:  Timestep too small; time = 7.00287e-10"
    set out {}
    foreach tm {1e-12 5e-13} {
        regexp -line {^(\.tran .*)$} [scathe::run::retry_deck [string map [list TMAX $tm] $deck] $tts] -> x
        lappend out $x
    }
    set out
} -result {{.tran 2e-13 1.3e-09 0 5e-13 uic} {.tran 2e-13 1.3e-09 0 2.5e-13 uic}}

cleanupTests
