# Reference: the user mistakes seen when Scathe was tried as a new user would (a mistyped command,
# write_liberty -cells of a cell with no table, load_cells of a cell name, calc_path's help,
# bin/scathe --help, a missing netlist file or input folder, a table file silently replaced): each
# must end in a Scathe error with its ID, what is wrong and the fix, printed by bin/scathe with no
# Tcl traceback and no "internal error"; a command's help must say what its body does.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache usererrors

# ---- a mistyped command ---------------------------------------------------------------------

test usererr-cmd-1 {a mistyped command in a script: error 105 naming it, the nearest command and help} -body {
    lassign [run_script {char_timng INVx1}] rc out
    list $rc [clean_message $out 105] [string match "*'char_timng'*" $out] \
        [string match "*Did you mean: char_timing?*" $out] [string match "*'help'*" $out]
} -result {1 1 1 1 1}

test usererr-cmd-2 {the same in the interactive shell (bin/scathe reading stdin); the shell goes on} -body {
    lassign [run_shell "char_timng INVx1\nputs after-the-error\n"] rc out
    list $rc [clean_message $out 105] [string match "*Did you mean: char_timing?*" $out] \
        [string match "*after-the-error*" $out]
} -result {0 1 1 1}

test usererr-cmd-3 {a mistyped Tcl command and a name near no command: 105, suggestion only when near} -body {
    lassign [run_script {pust hello}] rc1 out1
    lassign [run_script {frobnicate_everything}] rc2 out2
    list $rc1 [clean_message $out1 105] [string match "*Did you mean: puts?*" $out1] \
         $rc2 [clean_message $out2 105] [string match "*Did you mean*" $out2]
} -result {1 1 1 1 1 0}

test usererr-cmd-4 {help of a mistyped command suggests the nearest} -body {
    lassign [run_script {help write_libety}] rc out
    list $rc [clean_message $out 104] [string match "*Did you mean: write_liberty?*" $out]
} -result {1 1 1}

# ---- write_liberty -cells of a cell with no table file ----------------------------------------

# A table root with one set holding synthetic DFFHQNx1 and DHLx2 table files.
proc synthetic_root {} {
    set root [file join [scathe::env::cache_dir] tables]
    file delete -force $root
    return $root
}
set ::synth "source [list [file join $::T(root) tests cases synthetic_tables.tcl]]
make_synthetic_tables [list [synthetic_root]] {DFFHQNx1 DHLx2}"

test usererr-lib-1 {write_liberty -cells FOOx1: not a cell, no table in the set looked at, cells that have one listed} -body {
    lassign [run_script "$::synth\nwrite_liberty -tables [synthetic_root] -out [file join [scathe::env::cache_dir] lib] -cells FOOx1"] rc out
    list $rc [clean_message $out 2036] [string match "*no table file for FOOx1 in set(s) R_TT_fresh_dc*" $out] \
        [string match "*'FOOx1' is not a cell*" $out] [string match "*Cells with tables there: DFFHQNx1, DHLx2.*" $out] \
        [string match "*run char_timing first*" $out]
} -result {1 1 1 1 1 0}

test usererr-lib-2 {a real cell without a table among one with: error names char_timing for it; nothing written} -body {
    set out_dir [file join [scathe::env::cache_dir] lib2]
    lassign [run_script "load_cells seq\n$::synth\nwrite_liberty -tables [synthetic_root] -out $out_dir -cells {DFFHQNx1 DLLx1}"] rc out
    list $rc [clean_message $out 2036] [string match "*no table file for DLLx1*" $out] \
        [string match "*char_timing DLLx1*" $out] [llength [glob -nocomplain $out_dir/*/*.lib]]
} -result {1 1 1 1 0}

test usererr-lib-3 {-set naming no set: error lists the sets there} -body {
    lassign [run_script "$::synth\nwrite_liberty -tables [synthetic_root] -set R_TT_dvt41mV_dc"] rc out
    list $rc [clean_message $out 2032] [string match "*no table set 'R_TT_dvt41mV_dc'*sets there: R_TT_fresh_dc*" $out]
} -result {1 1 1}

# ---- load_cells takes cell names --------------------------------------------------------------

test usererr-load-1 {load_cells DHLx2 loads the file that defines DHLx2, and its Qcrit set-up} -body {
    lassign [run_script {puts "cells: [load_cells DHLx2]"; puts "qcrit: [dict get [scathe::qcrit::config DHLx2] data]"}] rc out
    list $rc [regexp {cells: [^\n]*\mDHLx2\M} $out] [string match "*qcrit: D*" $out] [regexp {cells: [^\n]*INVx1} $out]
} -result {0 1 1 0}

test usererr-load-2 {a glob on cell names (DFF*) and several names at once} -body {
    lassign [run_script {puts "cells: [load_cells DFF* INVx1]"}] rc out
    list $rc [regexp {cells: BUFx2 DFFASRHQNx1 DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 INVx1 INVx2 NAND2x1 NOR2x1 SDFHx1$} $out]
} -result {0 1}

test usererr-load-3 {an unknown name: error 1410 listing the cells and files that can be loaded} -body {
    lassign [run_script {load_cells DHLx9}] rc out
    list $rc [clean_message $out 1410] [string match "*'DHLx9'*" $out] \
        [string match "*Cells: BUFx2, DFFASRHQNx1, *, DHLx2, *, SDFHx1; files: comb, seq, seq_qcrit.*" $out]
} -result {1 1 1 1}

# Callers of the file form (scripts, tests, make targets) and load_cells alone keep working.
test usererr-load-4 {load_cells alone loads every cell; a file name (comb, seq_qcrit) still loads that file} -body {
    lassign [run_script {puts "all: [load_cells]"}] rc1 out1
    lassign [run_script {puts "comb: [load_cells comb]"; load_cells seq_qcrit; puts "qcrit: [lsort [array names scathe::qcrit::cfg]]"}] rc2 out2
    list $rc1 [regexp {all: BUFx2 DFFASRHQNx1 DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 INVx1 INVx2 NAND2x1 NOR2x1 SDFHx1$} $out1] \
         $rc2 [string match "*comb: BUFx2 INVx1 INVx2 NAND2x1 NOR2x1\n*" $out2] \
         [string match "*qcrit: DFFASRHQNx1 DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1*" $out2]
} -result {0 1 0 1 1}

# ---- check_qcrit / write_qcrit given something that is not a char_qcrit result -----------------

test usererr-qcrit-1 {check_qcrit and write_qcrit of a non-result, check_qcrit -scale of a non-number: user errors} -body {
    lassign [run_script {check_qcrit {not a result}}] rc1 out1
    lassign [run_script {write_qcrit foo}] rc2 out2
    lassign [run_script {check_qcrit {meta {} rows {}} -scale twice}] rc3 out3
    list $rc1 [clean_message $out1 1412] [string match "*char_qcrit result*" $out1] $rc2 [clean_message $out2 1412] \
         $rc3 [clean_message $out3 1411]
} -result {1 1 1 1 1 1 1}

# ---- help texts -------------------------------------------------------------------------------

test usererr-help-1 {calc_path's help says tables are read, never measured, and what to run instead} -body {
    set out [exec [file join $::T(root) bin scathe] << "help calc_path\n" 2>@1]
    list [string match "*Tables are read, never measured*" $out] [string match "*char_timing CELL*" $out] \
        [string match "*make path-tables*" $out]
} -result {1 1 1}

test usererr-help-2 {...and the body does that: a cell with no table file is an error naming char_timing, no ngspice run} -body {
    set n [count_ngspice]
    set empty [file join [scathe::env::cache_dir] no_tables]
    file mkdir $empty
    lassign [run_script "load_cells comb\nload_cells seq\ncalc_path [file join $::T(root) tests cases path_inv3.v] -period 500ps -tables [list $empty]"] rc out
    list $rc [clean_message $out 2201] [string match "*run char_timing*" $out] [ngspice_runs $n]
} -cleanup { unset -nocomplain ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT) } -result {1 1 1 0}

test usererr-help-3 {load_cells' and write_liberty's help say what they take and do} -body {
    set out [exec [file join $::T(root) bin scathe] << "help load_cells\nhelp write_liberty\n" 2>@1]
    list [string match "*files that define the named cells*" $out] [string match "*error that names the cells that have one*" $out]
} -result {1 1}

# ---- a table file replaced by char_timing ------------------------------------------------------

# Reference: the table file's own text; INVx1 on the 3x3 sample grid (12 decks, run once): a rerun
# measures the same tables (only the run record, date, wall time and deck counts, differs); a
# file edited on disk stands for an earlier run that measured otherwise.
test usererr-overwrite-1 {char_timing over its own table file says "unchanged" when it measures the same tables, else the file and both content hashes; a first write says neither} -setup {
    reset_scathe
    load_cells comb
    set root [file join [scathe::env::cache_dir] overwrite_tables]
    file delete -force $root
    set saved [list $scathe::chartiming::out_root $scathe::log::logfile]
    set scathe::chartiming::out_root $root
    set log [file join [scathe::env::cache_dir] overwrite.log]
    set scathe::log::logfile $log
    proc said {log} {
        set t [expr {[file exists $log] ? [scathe::cache::read_file $log] : ""}]
        file delete -force $log
        return [lsearch -all -inline [split $t \n] "*table file *"]
    }
} -body {
    set p [char_timing INVx1 -points sample]
    set said1 [said $log]
    set text1 [scathe::cache::read_file $p]
    char_timing INVx1 -points sample
    set said2 [said $log]
    set unchanged [regexp "table file [string map {. \\.} $p] rewritten: unchanged \\(content sha256 (\[0-9a-f\]{12});" [lindex $said2 0] -> sha]
    regsub {(cell_rise .*? values \{\{)(\S+)} [scathe::cache::read_file $p] {\1999} edited
    scathe::cache::write_atomic $p $edited
    char_timing INVx1 -points sample
    set said3 [said $log]
    set replaced [regexp "table file [string map {. \\.} $p] replaced: .*\\(content sha256 (\[0-9a-f\]{12}) before, (\[0-9a-f\]{12}) now;" [lindex $said3 0] -> old new]
    set text3 [scathe::cache::read_file $p]
    list [llength $said1] [llength $said2] $unchanged [expr {$edited ne $text1}] [llength $said3] $replaced \
        [expr {$replaced && $old ne $new && $new eq $sha}] [expr {[string first "values \{\{999 " $text3] < 0}]
} -cleanup {
    lassign $saved scathe::chartiming::out_root scathe::log::logfile
} -result {0 1 1 1 1 1 1 1}

# ---- bin/scathe's own options -----------------------------------------------------------------

# bin/scathe with ARGS; returns {exit_code output} (stdout and stderr together).
proc run_scathe_args {args} {
    set rc [catch {exec [file join $::T(root) bin scathe] {*}$args 2>@1} out opts]
    if {$rc} { set rc [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : "?"}] }
    return [list $rc [string trim $out]]
}

# Reference: the usage bin/scathe states (what it does, its two forms, help in the shell); a new
# user's first try was `bin/scathe --help`, answered "cannot read script --help".
test usererr-usage-1 {bin/scathe --help and -h print the usage (what Scathe does, scathe SCRIPT.tcl [args], scathe alone opens the shell where help lists the commands) and exit 0} -body {
    set out {}
    foreach o {--help -h} {
        lassign [run_scathe_args $o] rc text
        lappend out $rc [string match "*Scathe: ageing-aware cell characterisation*" $text] \
            [string match "*scathe SCRIPT.tcl \\\[args\\\]*" $text] [string match "*open the interactive shell; type 'help' there for the commands*" $text] \
            [string match "*cannot read script*" $text]
    }
    set out
} -result {0 1 1 1 0 0 1 1 1 0}

# Reference: the usual exit code of a command-line usage error (2), as bin/scathe gives for a
# script it cannot read.
test usererr-usage-2 {an unknown option (-x, --verbose) is a usage error: exit 2, the option named, not "cannot read script"} -body {
    set out {}
    foreach o {-x --verbose} {
        lassign [run_scathe_args $o] rc text
        lappend out $rc [string match "scathe: unknown option '$o'. Usage: scathe SCRIPT.tcl*--help*" $text] [string match "*cannot read script*" $text]
    }
    set out
} -result {2 1 0 2 1 0}

# ---- a file or folder argument that is not there ----------------------------------------------

# Reference: the file named by the user; a missing Verilog file was answered "path list wants
# {module ...}" (the argument taken for a malformed Tcl list).
test usererr-pathfile-1 {calc_path and sim_path on a missing Verilog file (also one whose name holds a space): error 2102 naming the file, not "path list wants"} -body {
    set out {}
    foreach {cmd f} [list calc_path /nonexistent/path_x.v sim_path /nonexistent/path_x.v calc_path "/nonexistent/my path.v"] {
        lassign [run_script "load_cells comb\n$cmd [list $f] -period 500ps"] rc msg
        lappend out $rc [clean_message $msg 2102] [string match "*path netlist file not found: $f *" $msg] [string match "*path list wants*" $msg]
    }
    set out
} -result {1 1 1 0 1 1 1 0 1 1 1 0}

# Reference: the operating system's answer to opening the file (permission denied) and to a folder.
# An unreadable file: chmod 000 stops a user other than root; root reads any mode, so as root the
# kernel's write-only control file stands for one (open for reading fails with permission denied).
testConstraint unreadable [expr {[exec id -u] != 0 || ([file exists /proc/sys/vm/drop_caches] && [catch {close [open /proc/sys/vm/drop_caches r]}])}]
test usererr-pathfile-2 {calc_path on a netlist that cannot be read, or on a folder: error 2119 naming it} -constraints unreadable -setup {
    set f [file join [scathe::env::cache_dir] unreadable.v]
    scathe::cache::write_atomic $f "module p(); endmodule\n"
    file attributes $f -permissions 0000
    if {[exec id -u] == 0} { set f /proc/sys/vm/drop_caches }
    set d [file join [scathe::env::cache_dir] a_folder]
    file mkdir $d
} -body {
    lassign [run_script "calc_path [list $f] -period 500ps"] rc1 msg1
    lassign [run_script "calc_path [list $d] -period 500ps"] rc2 msg2
    list $rc1 [clean_message $msg1 2119] [string match "*path netlist file $f cannot be read (permission denied)*" $msg1] \
         $rc2 [clean_message $msg2 2119] [string match "*path netlist $d is a folder*" $msg2]
} -result {1 1 1 1 1 1}

# Reference: the folder named by the user; a mistyped input folder was answered as an empty one
# ("no table sets under it; run char_timing first").
test usererr-folder-1 {a folder named by an option that reads it and is not there: error 106 naming the command, the option and the folder; a file where a folder is wanted, too} -setup {
    reset_scathe; load_cells comb
    set no [file join [scathe::env::cache_dir] no_such_folder]
    set file [file join [scathe::env::cache_dir] a_file]
    scathe::cache::write_atomic $file "x\n"
} -body {
    set out {}
    foreach {cmd opt} {write_liberty -tables merge_liberty -in report_accuracy -tables write_liberty_fitted -fit_dir
                       fitted_value -dir write_qcrit -fit_dir calc_path -tables sim_path -tables} {
        set call [dict get {
            write_liberty {write_liberty -tables $no} merge_liberty {merge_liberty -in $no}
            report_accuracy {report_accuracy -tables $no} write_liberty_fitted {write_liberty -fitted -fit_dir $no}
            fitted_value {fitted_value INVx1 cell_rise -dir $no} write_qcrit {write_qcrit -fitted -fit_dir $no}
            calc_path {calc_path [file join $::T(root) tests cases path_inv3.v] -period 500ps -tables [list $no]}
            sim_path {sim_path [file join $::T(root) tests cases path_inv3.v] -period 500ps -tables [list $no]}} $cmd]
        lassign [scathe_catch $call] id msg
        lappend out [list $cmd $id [string match "*[lindex $call 0]: the $opt folder $no does not exist.*" $msg]]
    }
    lassign [scathe_catch {write_liberty -tables $file}] id msg
    lappend out [list file $id [string match "*-tables wants a folder; $file is a file.*" $msg]]
} -result {{write_liberty 106 1} {merge_liberty 106 1} {report_accuracy 106 1} {write_liberty_fitted 106 1} {fitted_value 106 1} {write_qcrit 106 1} {calc_path 106 1} {sim_path 106 1} {file 106 1}}

cleanupTests
