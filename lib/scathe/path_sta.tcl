# OpenSTA comparison of calc_path: our Liberty (written from the very table files calc_path
# used, by the Liberty writer), the path's Verilog, an SDC (clock period, clock slew as the
# clock port's input transition, propagated clock, wire loads as set_load on nets) and
# optionally our SDF; scripts/path_sta.tcl runs report_checks. Any warning or error is returned.

namespace eval scathe::pathsta {}

proc scathe::pathsta::workdir {} {
    set d [file join [scathe::env::cache_dir] path-sta [pid]]
    file mkdir $d
    return $d
}

# Liberty files for a calc result: write_cell for every table file used, merged per group.
proc scathe::pathsta::liberty {r outroot} {
    set set [dict get $r set]
    set dir [file join $outroot liberty $set]
    file delete -force $dir
    dict for {cell src} [dict get $r tables] {
        scathe::libwriter::write_cell [scathe::libwriter::read_table $src] [file join $outroot liberty]
    }
    return [scathe::libwriter::merge $dir [file join $outroot lib]]
}

proc scathe::pathsta::sdc {nl tr r} {
    set clk [dict get $tr launch clock port]
    set o "# calc_path SDC: ideal clock source, propagated through the clock cells (ps, fF)\n"
    append o [format "create_clock -name %s -period %.6g \[get_ports %s\]\n" $clk [dict get $r period] $clk]
    append o "set_propagated_clock \[get_clocks $clk\]\n"
    append o [format "set_input_transition %.6g \[get_ports %s\]\n" [dict get $r clock_slew] $clk]
    dict for {net c} [dict get $r wires] { append o [format "set_load %.6g \[get_nets %s\]\n" $c $net] }
    return $o
}

# run NL TR R ?SDF? -> dict rc problems out reports {worst|rise|fall -> {arrival required slack}}
proc scathe::pathsta::run {nl tr r {sdf ""}} {
    set exe [auto_execok sta]
    if {$exe eq ""} { scathe_error 2601 "OpenSTA (sta) not found on PATH." }
    set wd [workdir]
    set libs [liberty $r $wd]
    set v [file join $wd [dict get $nl module].v]
    scathe::cache::write_atomic $v [scathe::pathnl::to_verilog $nl [scathe::corner::get flavour]]
    set s [file join $wd [dict get $nl module].sdc]
    scathe::cache::write_atomic $s [sdc $nl $tr $r]
    set ::env(SCATHE_STA_LIBS) $libs
    set ::env(SCATHE_STA_VERILOG) $v
    set ::env(SCATHE_STA_TOP) [dict get $nl module]
    set ::env(SCATHE_STA_SDC) $s
    set ::env(SCATHE_STA_SDF) $sdf
    set ::env(SCATHE_STA_CHECK) [expr {[dict get $r check] eq "setup" ? "max" : "min"}]
    set ::env(SCATHE_STA_DPIN) "[dict get $tr capture inst]/[dict get $tr capture data_pin]"
    set rc 0
    if {[catch {exec {*}$exe -no_init -no_splash -exit [file join $scathe::home scripts path_sta.tcl] 2>@1} out opts]} {
        set rc 1
    }
    set problems {}
    foreach l [split $out \n] {
        if {[regexp -nocase {^\s*(warning|error)\y|\yERROR:|Warning:} $l]} { lappend problems $l }
    }
    set reps {}
    set parts [split [string map [list "== scathe " \x01] $out] \x01]
    foreach body [lrange $parts 1 end] {
        regexp {^(\w+)} $body -> name
        set d {}
        if {[regexp {(-?[0-9.]+)\s+data arrival time} $body -> a]} { dict set d arrival $a }
        if {[regexp {(-?[0-9.]+)\s+data required time} $body -> q]} { dict set d required $q }
        if {[regexp {(-?[0-9.]+)\s+slack} $body -> sl]} { dict set d slack $sl }
        dict set d text $body
        dict set reps $name $d
    }
    return [dict create rc $rc problems $problems out $out reports $reps libs $libs verilog $v sdc $s]
}
