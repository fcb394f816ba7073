# Reading our Liberty files with OpenSTA (`sta`) and Yosys, as the issue asks: any warning or
# error line is a failure and is returned in full. Used by scripts/check_liberty.tcl (make
# lib-check) and by tests/liberty_tools.test. Plain Tcl; needs only sta and yosys on PATH.

namespace eval lt {
    variable here [file dirname [file normalize [info script]]]
}

proc lt::tmpfile {name text} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] scathe-lt-[pid]]
    file mkdir $d
    set p [file join $d $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

proc lt::run {args} {
    set rc 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set rc 1
        if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set rc [lindex [dict get $opts -errorcode] 2] }
    }
    return [list $rc $out]
}

proc lt::cells {lib} {
    set f [open $lib]; set t [read $f]; close $f
    return [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^)"\s]+)"?\s*\)} $t]
}
proc lt::cell_names {lib} {
    set out {}
    foreach {- c} [cells $lib] { lappend out $c }
    return $out
}

# Lines that are warnings or errors of either tool.
proc lt::problems {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)\y|\yERROR:|^Warning|\sWarning:} $l]} { lappend out $l }
    }
    return $out
}

# OpenSTA: read_liberty, then report_lib_cell for every cell. Returns dict rc problems arcs report
# where arcs is a list of {cell from to role} (role: "Reg Clk to Q", setup, hold, width, ...).
proc lt::sta_read {lib} {
    set s "read_liberty [file normalize $lib]\n"
    foreach c [cell_names $lib] { append s "report_lib_cell $c\n" }
    set script [tmpfile sta_read.tcl $s]
    lassign [run sta -no_init -no_splash -exit $script] rc out
    set arcs {}
    set cell ""
    set pending ""
    foreach l [split $out \n] {
        if {[regexp {^Cell (\S+)} $l -> cell]} continue
        if {[regexp {^ (\S+) -> (\S+)$} $l -> from to]} { set pending [list $from $to]; continue }
        if {$pending ne "" && [regexp {^  (\S.*)$} $l -> role]} {
            lappend arcs [list $cell {*}$pending [string trim $role]]
            set pending ""
        }
    }
    return [dict create rc $rc problems [problems $out] arcs $arcs report $out]
}

# Yosys: read_liberty -lib.
proc lt::yosys_read {lib} {
    lassign [run yosys -p "read_liberty -lib [file normalize $lib]"] rc out
    return [dict create rc $rc problems [problems $out]]
}

# Yosys mapping of DESIGN (top module TOP): clockgate -liberty then dfflibmap -liberty; returns
# dict rc problems cells (mapped cell type -> count) icg (the ICG clockgate selected or "").
# synth runs with -noabc so that no ABC message is mistaken for a Liberty warning.
proc lt::yosys_map {lib design top} {
    set l [file normalize $lib]
    set cmd "read_verilog [file normalize $design]; synth -top $top -noabc; clockgate -liberty $l; dfflibmap -liberty $l; stat"
    set ::env(TMPDIR) [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    lassign [run yosys -p $cmd] rc out
    set cells {}
    set stat [string range $out [string last "Printing statistics" $out] end]
    foreach {- n c} [regexp -all -inline -line {^\s+(\d+)\s+(\S+_ASAP7_\S+)\s*$} $stat] { dict set cells $c $n }
    set icg ""
    regexp {Selected rising edge ICG \\?(\S+)} $out -> icg
    return [dict create rc $rc problems [problems $out] cells $cells icg $icg]
}

# Yosys mapping of DESIGN (top module TOP) with ABC: synth -noabc, dfflibmap -liberty SEQLIB, then
# abc -liberty with every library of LIBS in that order, then stat. ABC's read_lib refuses a first
# library of fewer than three cell classes and merges the others into it, so the first of LIBS
# must hold three functions itself (README, "Mapping with Yosys ABC"). Yosys keeps ABC's merged
# library in $TMPDIR/yosys-liberty-scl-cache keyed by the files' paths and times, so each run gets
# a TMPDIR of its own: a conversion left by an earlier run cannot stand in for this one's.
# Returns dict rc errors (ERROR, assertion and refused-library lines) cells (type -> count from
# the last stat) abc (type -> count from ABC RESULTS) log.
proc lt::yosys_abc {libs seqlib design top} {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] scathe-abc-[pid]-[clock microseconds]]
    file mkdir $tmp
    set l [join [lmap x $libs {string cat "-liberty " [file normalize $x]}] " "]
    set cmd "read_verilog [file normalize $design]; synth -top $top -noabc; dfflibmap -liberty [file normalize $seqlib]; abc $l; stat"
    lassign [run env TMPDIR=$tmp yosys -p $cmd] rc out
    file delete -force $tmp
    set errors {}
    foreach x [split $out \n] {
        if {[regexp {ERROR|Assertion|cannot be used|cannot detect|failed} $x] && ![regexp {^\s*--|Running command} $x]} { lappend errors [string trim $x] }
    }
    set cells {}
    set stat [string range $out [string last "Printing statistics" $out] end]
    foreach {- n c} [regexp -all -inline -line {^\s+(\d+)\s{2,}(\S+)\s*$} $stat] { dict set cells $c $n }
    set abc {}
    foreach {- c n} [regexp -all -inline -line {^ABC RESULTS:\s+(\S+) cells:\s+(\d+)} $out] { dict set abc $c $n }
    return [dict create rc $rc errors $errors cells $cells abc $abc log $out]
}
