# By-hand comparison of Scathe's timing-check values with the independent verdicts of
# indep_check.tcl: for each check, Scathe's value (1x1 char_timing at 10 ps, 0.72 fF) and the
# independent verdicts at value -1, -0.5, 0, +0.5, +1 ps (expected fail, fail, either, pass, pass:
# Scathe's value is the upper end of a 0.25 ps bracket), the flip point those give (to 0.5 ps), and
# the verdicts for the wrong clock edge at value -1 / +1 ps (expected fail). Then DFFHQNx1
# min_pulse_width at slew 10 ps, both data levels (Scathe writes the worst of the two).
# Run by hand (about 2-4 min on 2 cores with an empty cache):
#   SCATHE_CACHE=/tmp/indep-check-cache taskset -c 4,5 env SCATHE_JOBS=2 tclsh tests/cases/indep_check_compare.tcl
set here [file dirname [file normalize [info script]]]
if {![info exists ::env(SCATHE_CACHE)]} { set ::env(SCATHE_CACHE) /tmp/indep-check-cache }
source [file join [file dirname $here] testlib.tcl]
source [file join $here indep_common.tcl]
source [file join $here indep_check.tcl]
load_cells seq
load_cells comb
reset_scathe

set slew 10e-12
set load [scathe::constraint::load]
puts "indep_check_compare [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}] (TT, R, extracted, fresh; slews 10 ps, load [expr {$load * 1e15}] fF)"
puts "criterion (Scathe): [scathe::constraint::criterion_text]"

# With the argument `all`, the other cells too (DFFLQx4, DLLx1, SDFHx1, ICGx2 SE, DFFASRHQNx1 D,
# and the min_pulse_width of every cell and asynchronous pin).
set all [expr {"all" in $argv}]
set cells {DFFHQNx1 DHLx2 ICGx2 DFFASRHQNx1}
if {$all} { lappend cells DFFLQx4 DLLx1 SDFHx1 }

# Scathe's own values: one 1x1 characterisation per cell.
set scathe {}
set t0 [clock milliseconds]
foreach cell $cells {
    set tab [scathe::libwriter::read_table [char_timing $cell -slews {10ps} -loads {0.72fF}]]
    foreach a [dict get $tab timing] {
        dict for {k t} [dict get $a tables] {
            if {[string match *_constraint $k]} {
                dict set scathe [list $cell [dict get $a pin] [dict get $a timing_type] [lindex [split $k _] 0]] [expr {[dict get $t values] * 1e-12}]
            }
        }
    }
}
puts [format "Scathe's 1x1 tables: %.0f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]

# Checks: cell pin timing_type dirs levels wrong_edge_type.
set checks {
    DFFHQNx1 D setup_rising {rise fall} {} setup_falling
    DFFHQNx1 D hold_rising {rise fall} {} hold_falling
    DHLx2 D setup_falling {rise fall} {} setup_rising
    DHLx2 D hold_falling {rise fall} {} hold_rising
    ICGx2 ENA setup_rising {rise fall} {SE 0} setup_falling
    ICGx2 ENA hold_rising {rise fall} {SE 0} hold_falling
    DFFASRHQNx1 RESETN recovery_rising rise {SETN 1 D 1} recovery_falling
    DFFASRHQNx1 RESETN removal_rising rise {SETN 1 D 1} removal_falling
    DFFASRHQNx1 SETN recovery_rising rise {RESETN 1 D 0} recovery_falling
    DFFASRHQNx1 SETN removal_rising rise {RESETN 1 D 0} removal_falling
}
if {$all} {
    # SDFHx1 SE and ICGx2 SE: Scathe's value is the worst over the conditions listed (one flips at it).
    lappend checks {*}{
        DFFLQx4 D setup_falling {rise fall} {} setup_rising
        DFFLQx4 D hold_falling {rise fall} {} hold_rising
        DLLx1 D setup_rising {rise fall} {} setup_falling
        DLLx1 D hold_rising {rise fall} {} hold_falling
        ICGx2 SE setup_rising {rise fall} {ENA 0} setup_falling
        ICGx2 SE hold_rising {rise fall} {ENA 0} hold_falling
        SDFHx1 D setup_rising {rise fall} {SE 0 SI 0} setup_falling
        SDFHx1 D hold_rising {rise fall} {SE 0 SI 0} hold_falling
        SDFHx1 SI setup_rising {rise fall} {SE 1 D 0} setup_falling
        SDFHx1 SI hold_rising {rise fall} {SE 1 D 0} hold_falling
        SDFHx1 SE setup_rising {rise fall} {D 0 SI 1} setup_falling
        SDFHx1 SE setup_rising {rise fall} {D 1 SI 0} setup_falling
        SDFHx1 SE hold_rising {rise fall} {D 0 SI 1} hold_falling
        SDFHx1 SE hold_rising {rise fall} {D 1 SI 0} hold_falling
        DFFASRHQNx1 D setup_rising {rise fall} {RESETN 1 SETN 1} setup_falling
        DFFASRHQNx1 D hold_rising {rise fall} {RESETN 1 SETN 1} hold_falling
    }
}
set offs {-1 -0.5 0 0.5 1}
set specs {}
set rows {}
foreach {cell pin tt dirs lv wrong} $checks {
    foreach dir $dirs {
        set v [dict get $scathe [list $cell $pin $tt $dir]]
        set base [dict create cell $cell pin $pin related CLK timing_type $tt dir $dir levels $lv cslew $slew rslew $slew load $load]
        set k [llength $specs]
        foreach o $offs { lappend specs [dict replace $base x [expr {$v + $o * 1e-12}]] }
        foreach o {-1 1} { lappend specs [dict replace $base timing_type $wrong x [expr {$v + $o * 1e-12}]] }
        lappend rows [list $cell $pin $tt $dir $lv $v $k $wrong]
    }
}
set t0 [clock milliseconds]
set before $scathe::run::stats(ran)
set verdicts [indep::check_verdicts $specs]
puts [format "check_verdicts: %d SPECS, %d decks run, %.0f s" [llength $specs] [expr {$scathe::run::stats(ran) - $before}] [expr {([clock milliseconds] - $t0) / 1000.0}]]

# Flip point from verdicts at value + offsets: midpoint of the last fail and the first pass
# (offsets in ps), or the side it lies beyond; "not monotonic" when a pass precedes a fail.
proc flip {offs vs} {
    set f [lsearch -all $vs 0]
    set p [lsearch -all $vs 1]
    if {![llength $p]} { return "> +[lindex $offs end]" }
    if {![llength $f]} { return "< [lindex $offs 0]" }
    if {[lindex $f end] > [lindex $p 0]} { return "not monotonic" }
    return [format "%+.2f" [expr {([lindex $offs [lindex $f end]] + [lindex $offs [lindex $p 0]]) / 2.0}]]
}

puts "\nverdicts (1 pass, 0 fail) at Scathe's value + {$offs} ps; expected 0 0 ? 1 1. flip: offset (ps) of the pass/fail boundary"
puts [format "%-12s %-7s %-16s %-5s %-14s %9s  %-10s %-6s  %s" cell pin timing_type dir levels "Scathe ps" verdicts flip "wrong edge at -1/+1 (expect 0 0)"]
foreach r $rows {
    lassign $r cell pin tt dir lv v k wrong
    set vs [lrange $verdicts $k [expr {$k + 4}]]
    set wv [lrange $verdicts [expr {$k + 5}] [expr {$k + 6}]]
    puts [format "%-12s %-7s %-16s %-5s %-14s %9.3f  %-10s %-6s  %s: %s" $cell $pin $tt $dir "{$lv}" [expr {$v * 1e12}] $vs [flip $offs $vs] $wrong $wv]
}

# min_pulse_width at slew 10 ps: Scathe's value (its data goes 0 -> 1 before the pulse: levels
# {D 1}) and the verdicts of both data directions around it; then the DFFHQNx1 low pulse with D
# falling around the independent audit's value (Scathe does not simulate that condition).
# Rows: cell pin pulse levels-during-the-pulse.
set pulses {
    DFFHQNx1 CLK high {D 1}   DFFHQNx1 CLK high {D 0}
    DFFHQNx1 CLK low {D 1}    DFFHQNx1 CLK low {D 0}
}
if {$all} {
    lappend pulses {*}{
        DFFLQx4 CLK high {D 1}  DFFLQx4 CLK high {D 0}  DFFLQx4 CLK low {D 1}  DFFLQx4 CLK low {D 0}
        DHLx2 CLK high {D 1}    DHLx2 CLK high {D 0}    DLLx1 CLK low {D 1}    DLLx1 CLK low {D 0}
        SDFHx1 CLK high {SE 0 SI 0 D 1}  SDFHx1 CLK high {SE 0 SI 0 D 0}
        SDFHx1 CLK low {SE 0 SI 0 D 1}   SDFHx1 CLK low {SE 0 SI 0 D 0}
        DFFASRHQNx1 CLK high {RESETN 1 SETN 1 D 1}  DFFASRHQNx1 CLK high {RESETN 1 SETN 1 D 0}
        DFFASRHQNx1 CLK low {RESETN 1 SETN 1 D 1}   DFFASRHQNx1 CLK low {RESETN 1 SETN 1 D 0}
        DFFASRHQNx1 RESETN low {SETN 1 D 1}  DFFASRHQNx1 SETN low {RESETN 1 D 0}
    }
}
set specs {}
set rows {}
foreach {cell pin pulse lv} $pulses {
    set v [dict get $scathe [list $cell $pin min_pulse_width [expr {$pulse eq "high" ? "rise" : "fall"}]]]
    set base [dict create cell $cell pin $pin pulse $pulse levels $lv slew $slew load $load]
    set k [llength $specs]
    foreach o $offs { lappend specs [dict replace $base w [expr {$v + $o * 1e-12}]] }
    lappend rows [list $cell $pin $pulse $lv $v $k]
}
set k [llength $specs]
set ws {20.58 21.58 25.4 25.9 26.4 26.9 27.4}
foreach w $ws { lappend specs [dict create cell DFFHQNx1 pin CLK pulse low levels {D 0} slew $slew load $load w [expr {$w * 1e-12}]] }
set t0 [clock milliseconds]
set before $scathe::run::stats(ran)
set mv [indep::mpw_verdicts $specs]
puts [format "\nmpw_verdicts: %d SPECS, %d decks run, %.0f s" [llength $specs] [expr {$scathe::run::stats(ran) - $before}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
puts "min_pulse_width, slew 10 ps: verdicts at Scathe's value + {$offs} ps (Scathe's condition: the data level that makes the output change to what levels {D 1} give; async pins: D as listed)"
puts [format "%-12s %-7s %-5s %-22s %9s  %-10s %s" cell pin pulse "levels during" "Scathe ps" verdicts flip]
foreach r $rows {
    lassign $r cell pin pulse lv v kk
    set vs [lrange $mv $kk [expr {$kk + 4}]]
    puts [format "%-12s %-7s %-5s %-22s %9.3f  %-10s %s" $cell $pin $pulse "{$lv}" [expr {$v * 1e12}] $vs [flip $offs $vs]]
}
puts "DFFHQNx1 CLK low pulse, D falling (levels {D 0}), at {$ws} ps: [lrange $mv $k end]  (expected fail at 20.58 and 21.58, pass from about 26.4: the audit's D-falling deck gave 26.46 ps)"
