# Reference: the issue-2 list of bad inputs; each must give a message with a stable Scathe error
# ID (no Tcl traceback), and a failed deck must leave nothing in the cache.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache errors

test errors-cell-1 {unknown cell: clear message with the cell name} -body {
    lassign [run_script {define_cell NOSUCHx1 -kind flop -inputs {D} -outputs {Q}}] rc out
    list $rc [clean_message $out 1302] [string match *NOSUCHx1* $out]
} -result {1 1 1}

test errors-async-1 {the requested ASYNC_DFFHx1 names the kit's DFFASRHQNx1} -body {
    lassign [run_script {define_cell ASYNC_DFFHx1 -kind flop -inputs {D} -outputs {Q}}] rc out
    list $rc [string match *DFFASRHQNx1* $out]
} -result {1 1}

test errors-port-1 {wrong port: names the port and lists the real ones} -body {
    lassign [run_script {define_cell INVx1 -kind combinational -inputs {B} -outputs {Y}}] rc out
    list $rc [clean_message $out 1303] [string match {*'B'*ports: A Y*} $out]
} -result {1 1 1}

test errors-arc-1 {arc on a pin the cell does not have} -body {
    lassign [run_script {load_cells comb; define_arc INVx1 -from Z -to Y -timing_type combinational}] rc out
    list $rc [clean_message $out 1307]
} -result {1 1}

test errors-pdk-1 {missing $PDK_ROOT: clear message naming the variable} -body {
    lassign [run_script {load_cells comb} {-u PDK_ROOT}] rc out
    list $rc [clean_message $out 201] [string match {*$PDK_ROOT*} $out]
} -result {1 1 1}

test errors-kitfile-1 {a PDK_ROOT without the kit: missing kit file named} -body {
    lassign [run_script {load_cells comb} [list PDK_ROOT=[scathe::env::cache_dir]]] rc out
    list $rc [clean_message $out 202]
} -result {1 1}

test errors-unit-1 {bad unit: -dvt 41ps} -body {
    lassign [run_script {set_age -dvt 41ps}] rc out
    list $rc [clean_message $out 111]
} -result {1 1}

test errors-corner-1 {unknown corner} -body {
    lassign [run_script {set_corner -corner XX}] rc out
    list $rc [clean_message $out 402]
} -result {1 1}

test errors-temp-1 {150 C is accepted, flagged extrapolated in the corner description and in every deck title} -setup reset_scathe -body {
    set_corner -temp 150C
    load_cells comb
    set d [scathe::comb::deck INVx1 A Y negative_unate {} 10e-12 1e-15]
    list [scathe::corner::temp_flag] [string match *extrapolated* [scathe::corner::describe]] \
         [string match "*extrapolated*" [lindex [split $d \n] 0]] [string match "*.temp 150*" $d]
} -cleanup reset_scathe -result {extrapolated 1 1 1}

test errors-temp-2 {-40 and 125 C are inside the range, not flagged} -setup reset_scathe -body {
    set_corner -temp -40C
    set a [scathe::corner::temp_flag]
    set_corner -temp 125C
    list $a [scathe::corner::temp_flag]
} -cleanup reset_scathe -result {{} {}}

test errors-measure-1 {a deck whose .measure fails: error names the deck and quotes ngspice; nothing cached} -setup {
    fresh_cache badmeas
} -body {
    set deck [scathe::cache::read_file [file join $::T(root) tests cases bad_measure.sp]]
    set r [scathe_catch { scathe::run::one $deck }]
    lassign $r id msg
    set key [scathe::cache::key $deck]
    list $id [string match "*deck */decks/$key.sp*" $msg] [string match "*tr5*" $msg] \
         [file exists [scathe::cache::path $key]] [llength [glob -nocomplain [scathe::env::cache_dir]/results/*/*]]
} -result {1001 1 1 0 0}

test errors-measure-2 {the same failure through bin/scathe prints the message, no traceback} -body {
    set deck [file join $::T(root) tests cases bad_measure.sp]
    lassign [run_script "scathe::run::one \[scathe::cache::read_file $deck\]"] rc out
    list $rc [clean_message $out 1001]
} -result {1 1}

test errors-nan-1 {a NaN measure value is a failure, not a number} -body {
    set r [scathe_catch { scathe::measure::parse deck.sp ".meas tran x find v(a) at=1p" "x                   =  nan\n" 0 }]
    lindex $r 0
} -result 1001

test errors-timestep-1 {timestep too small is a failure even if the measures printed} -body {
    set r [scathe_catch { scathe::measure::parse deck.sp ".meas tran x find v(a) at=1p" "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nx = 1.0\n" 0 }]
    lindex $r 0
} -result 1001

test errors-help-1 {help lists every core command and one command's synopsis} -body {
    set out [exec [file join $::T(root) bin scathe] << "help\nhelp set_age\n" 2>@1]
    list [string match *define_cell* $out] [string match *set_pulse* $out] [string match {*set_age*-stress ac|dc*} $out]
} -result {1 1 1}

cleanupTests
