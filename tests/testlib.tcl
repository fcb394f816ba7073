# Shared set-up for the test files: loads Scathe, gives each file a cache, and a counting
# ngspice wrapper (tests/cases/count_ngspice.sh) so a test can assert how many runs happened.
package require tcltest 2
namespace import -force tcltest::*
set ::T(root) [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::T(root) lib]
package require scathe
set scathe::log::quiet [expr {![info exists ::env(SCATHE_VERBOSE)]}]

# A fresh cache folder below the suite's cache (or a temporary one).
proc fresh_cache {name} {
    # The base is the cache dir the file started with (not the previous test's), so caches do not nest.
    if {![info exists ::T(cache_base)]} {
        set ::T(cache_base) [expr {[info exists ::env(SCATHE_CACHE)] ? $::env(SCATHE_CACHE) : "/tmp/scathe-test-[pid]"}]
    }
    set base $::T(cache_base)
    set d [file join $base $name]
    file delete -force $d
    file mkdir $d
    set ::env(SCATHE_CACHE) $d
    return $d
}

# Route ngspice through the counting wrapper; returns the count file.
proc count_ngspice {} {
    set f [file join [scathe::env::cache_dir] ngspice-count]
    set ::env(SCATHE_NGSPICE_COUNT) $f
    set ::env(SCATHE_NGSPICE) [file join $::T(root) tests cases count_ngspice.sh]
    file delete -force $f
    return $f
}
proc ngspice_runs {f} {
    if {![file exists $f]} { return 0 }
    set h [open $f]; set n [llength [split [string trim [read $h]] \n]]; close $h
    if {[string trim [exec cat $f]] eq ""} { return 0 }
    return $n
}

# Reset Scathe's settings between tests.
proc reset_scathe {} {
    set_corner -corner TT -flavour R -view extracted -card_compat 107
    set scathe::corner::state(voltage) ""
    set scathe::corner::state(temp) ""
    scathe::age::set_age 0.0 dc p fresh
}

# Relative error.
proc relerr {x ref} { return [expr {abs($x - $ref) / abs($ref)}] }

# Expect a Scathe error; returns its ID and message.
proc scathe_catch {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    return [list [scathe_error_id $opts] $msg]
}

# Run a script through bin/scathe as a user would; returns {exit_code output} (stdout and
# stderr together). ENV: extra `env` arguments (VAR=value, -u VAR).
proc run_script {text {env {}}} {
    set f [file join [scathe::env::cache_dir] script.tcl]
    set h [open $f w]; puts $h $text; close $h
    set cmd [list env {*}$env [file join $::T(root) bin scathe] $f]
    set rc [catch {exec {*}$cmd 2>@1} out]
    return [list $rc [string trim $out]]
}

# The same through the interactive shell (bin/scathe reading its standard input).
proc run_shell {text {env {}}} {
    set cmd [list env {*}$env [file join $::T(root) bin scathe] << $text]
    set rc [catch {exec {*}$cmd 2>@1} out]
    return [list $rc [string trim $out]]
}

# A user error as bin/scathe should print it: the ID, no Tcl traceback, no "internal error".
proc clean_message {out id} {
    expr {[string match "*Error $id:*" $out] && ![string match "*while executing*" $out]
          && ![string match "*internal error*" $out]}
}
