# reports/paths.md (make path-report; run by bin/scathe): calc_path on the example paths of
# tests/cases/path_*.v, fresh and aged (41 mV, DC), against a whole-path ngspice run of the same
# extracted cells and against OpenSTA on our Liberty (+ our SDF). Tables: build/tables when
# char_timing wrote the cell, else build/path/tables (make path-tables). Every number printed
# comes from a run made here or cached from one.
# Usage: bin/scathe scripts/path_report.tcl [OUT.md [age ...]]   (ages: fresh 41mV by default)
load_cells comb
load_cells seq
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $scathe::home reports paths.md]}]
set cases [file join $scathe::home tests cases]
set period 500ps
set cslew 20ps
# Examples: netlist, wire load per net (an assumption of the example, not a measured wire).
set examples {
    path_inv3 {n0 1fF n1 1fF n2 1fF n3 1fF}
    path_mix5 {n0 1fF n1 1fF n2 1fF n3 1fF n4 1fF n5 1fF}
    path_icg  {gclk 1fF n0 1fF n1 1fF n2 1fF}
}
# Strike cases: netlist, net, charge, level, strike time (ps after the launch edge), tf of the
# strike current (tr = 1 ps; 50 ps is char_qcrit's default, 5 ps gives narrow pulses).
set strikes {
    path_inv3 n1 16fC 1 400ps 50ps
    path_inv3 n1 30fC 0 400ps 50ps
    path_inv3 n1 6.5fC 1 400ps 50ps
    path_inv3 n1 8fC 0 400ps 50ps
    path_mix5 n2 20fC 1 400ps 50ps
    path_mix5 n4 20fC 0 400ps 50ps
    path_mix5 n3 8fC 0 400ps 50ps
    path_icg  n1 20fC 1 400ps 50ps
    path_inv3 n1 3fC 1 400ps 5ps
    path_inv3 n1 2.5fC 1 400ps 5ps
}
set ages [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {fresh 41mV}}]

proc pct {a b} { return [format %+.1f%% [expr {100.0 * ($a - $b) / $b}]] }
proc f2 {x} { return [format %.2f $x] }
proc relerr {x ref} { return [expr {abs($x - $ref) / abs($ref)}] }

set md "# calc_path: example flop-to-flop paths\n\n"
append md "Written by `make path-report` (scripts/path_report.tcl) on [clock format [clock seconds] -format {%Y-%m-%d %H:%M}].\n"
append md "[scathe::env::ngspice_version]; OpenSTA [string trim [exec sta -version]]; [scathe::corner::describe].\n"
append md "Clock: ideal source at the clock port, period $period, $cslew input transition, propagated through the clock cells.\n"
append md "Wire load: 1 fF on every net of the examples (an assumption of the examples, not an extracted wire).\n\n"
append md "Columns: calc = calc_path over Scathe's table files; spice = one ngspice run of the whole path (the same prepared\n"
append md "extracted cells, wired as in the netlist, clock driven by the header's driver waveform); sta = OpenSTA report_checks\n"
append md "on the Liberty written from the very same table files (sta+sdf: after read_sdf of calc_path's SDF). Arrival is\n"
append md "clock-port edge to the capture D pin (50% crossings). Bounds: spice 10%, sta 1% (issue 6).\n\n"

set summary {}
foreach age $ages {
    if {$age eq "fresh"} { set_age } else { set_age -dvt $age -stress dc }
    set set [scathe::pathcalc::set_name]
    append md "## [scathe::age::describe]\n\nTable set `$set`.\n\n"
    foreach {ex wires} $examples {
        set v [file join $cases $ex.v]
        set nl [scathe::pathnl::load_spec $v]
        set tr [scathe::pathnl::trace $nl]
        set sdf [file join $scathe::home build path sdf $set $ex.sdf]
        set r [calc_path $v -period $period -clock_slew $cslew -wire $wires -sdf $sdf]
        set s [sim_path $v -period $period -clock_slew $cslew -wire $wires]
        set x [scathe::pathsta::run $nl $tr $r]
        set xs [scathe::pathsta::run $nl $tr $r $sdf]
        append md "### $ex ([string trim [lindex [split [scathe::cache::read_file $v] \n] 0] {/ }])\n\n"
        append md "Tables: [join [lmap {c p} [dict get $r tables] {set _ "$c `[file tail [file dirname $p]]/[file tail $p]` ([expr {[string match *build/path/* $p] ? "build/path/tables" : "build/tables"}])"}] {, }].\n"
        set probs [concat [dict get $x problems] [dict get $xs problems]]
        append md "OpenSTA: exit [dict get $x rc]/[dict get $xs rc], [llength $probs] warnings or errors[expr {[llength $probs] ? ": [join $probs {; }]" : ""}].\n\n"
        append md "| launch QN | D edge | calc arrival | spice arrival | calc vs spice | sta arrival | sta+sdf arrival | calc slack | sta slack | sta+sdf slack |\n"
        append md "|---|---|---|---|---|---|---|---|---|---|\n"
        foreach p [dict get $r paths] {
            set d [dict get $p data_dir]
            set sim [lindex [dict get $s [dict get $p launch_dir]] end 1]
            set ok [expr {abs($sim - [dict get $p arrival]) <= 0.10 * $sim}]
            foreach k {arrival slack} {
                foreach {xx tag} [list $x sta $xs sdf] {
                    if {[relerr [dict get $p $k] [dict get $xx reports $d $k]] > 0.01} { set ok 0 }
                }
            }
            lappend summary [list $age $ex [dict get $p launch_dir] $ok [pct [dict get $p arrival] $sim]]
            append md "| [dict get $p launch_dir] | $d | [f2 [dict get $p arrival]] | [f2 $sim] | [pct [dict get $p arrival] $sim] | [dict get $x reports $d arrival] | [dict get $xs reports $d arrival] | [f2 [dict get $p slack]] | [dict get $x reports $d slack] | [dict get $xs reports $d slack] |\n"
        }
        append md "\nPer stage (ps, fF; spice arrival/slew at the stage output net):\n\n"
        append md "| launch | inst | cell | arc | edge | in slew | load | delay | out slew | calc arrival | spice arrival | spice slew |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach p [dict get $r paths] {
            set recs [concat [dict get $r launch_clock] [dict get $p stages]]
            foreach rc $recs sm [dict get $s [dict get $p launch_dir]] {
                append md "| [dict get $p launch_dir] | [dict get $rc inst] | [dict get $rc cell] | [dict get $rc from]->[dict get $rc to] | [dict get $rc in_dir]/[dict get $rc out_dir] | [f2 [dict get $rc in_slew]] | [f2 [dict get $rc load]] | [f2 [dict get $rc delay]] | [f2 [dict get $rc out_slew]] | [f2 [dict get $rc arrival]] | [f2 [lindex $sm 1]] | [f2 [lindex $sm 2]] |\n"
            }
        }
        append md "\n"
    }
    # Without wire loads: the NLDM input-waveform error on light loads, shown, not hidden.
    set v [file join $cases path_inv3.v]
    set r [calc_path $v -period $period -clock_slew $cslew]
    set s [sim_path $v -period $period -clock_slew $cslew]
    append md "### path_inv3 without wire loads (loads = pin capacitances only, 0.5-0.6 fF)\n\n| launch QN | calc arrival | spice arrival | calc vs spice |\n|---|---|---|---|\n"
    foreach p [dict get $r paths] {
        set sim [lindex [dict get $s [dict get $p launch_dir]] end 1]
        append md "| [dict get $p launch_dir] | [f2 [dict get $p arrival]] | [f2 $sim] | [pct [dict get $p arrival] $sim] |\n"
    }
    append md "\nThe inverter stages come out slower in calc_path than in the chain: the tables are measured with the header's\n"
    append md "normalized_driver_waveform (slow tail: from 50% to 90% takes 1.7x as long as from 10% to 50%), while an inverter\n"
    append md "output driving 0.6 fF is a nearly symmetric edge; at such light loads the delay is dominated by the input edge\n"
    append md "shape. With 1 fF of wire per net the same stages agree within the bound (tables above).\n\n"

    # Strikes.
    append md "### Single-event transients (double-exponential strike current of char_qcrit, tr = 1 ps, tf as listed)\n\n"
    append md "Width = 50%-of-VDD pulse width (ps). calc: struck-gate table ($scathe::setprop::charges fC x $scathe::setprop::loads fF, or a direct run\n"
    append md "where the 50% threshold lies inside the table cell), then per stage W_out = W_in - d_lead + d_trail over the NLDM tables;\n"
    append md "masked when W_in < d_lead or when the struck pulse's swing is below [expr {100*$scathe::setprop::min_swing}]% of VDD (measured, lib/scathe/set_prop.tcl).\n"
    append md "Swing: the struck net's largest excursion from its steady level, in % of VDD (above 100%: the strike pushes the node\n"
    append md "past the opposite rail). Latching: window = width at D - setup - hold; 'strike at' is the strike time after the launch\n"
    append md "clock edge, latched when the pulse covers the capture edge from setup before to hold after (tables, not simulated).\n\n"
    append md "| path | net | Q | tf | level | source | swing | per net: calc / spice width | calc masked at | spice crosses 50% at D | window | strike at | calc latched | spice latched | calc / spice latched, strike mid-window | calc / spice latched, 30 ps before it |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {ex net q lv ts tf} $strikes {
        set v [file join $cases $ex.v]
        set wires [dict get $examples $ex]
        set_pulse -tr 1ps -tf $tf
        if {[catch {calc_path $v -period $period -clock_slew $cslew -wire $wires -strike $net -charge $q -level $lv -strike_time $ts} r]} {
            append md "| $ex | $net | $q | $tf | $lv | error: $r ||||||||||\n"
            continue
        }
        set st [dict get $r strike]
        set s [sim_path $v -period $period -clock_slew $cslew -wire $wires -strike $net -charge $q -level $lv]
        set cells {}
        foreach c [dict get $st stages] sm [dict get $s nets] {
            set w [lindex $sm 1]
            set cw [dict get $c width]
            set e [expr {$cw > 0 && $w > 0 ? " ([pct $cw $w])" : ""}]
            lappend cells "[dict get $c net] [f2 $cw] / [f2 $w]$e"
            if {$cw > 0 && $w > 0 && ![dict get $st marginal]} { lappend summary [list $age "$ex strike $net $q" width [expr {abs($cw - $w) <= 0.1 * $w}] [pct $cw $w]] }
        }
        if {[dict get $st masked]} { lappend summary [list $age "$ex strike $net $q" masked [expr {![dict get $s crossed]}] "spice crossed [dict get $s crossed]"] }
        set win [expr {[dict get $st latch_window] eq "" ? "-" : [f2 [dict get $st latch_window]]}]
        set lat [expr {[dict exists $st latched] ? [dict get $st latched] : "-"}]
        # The clocked whole-path run at the given strike time, and (when there is a window) in
        # its middle and 30 ps before it.
        set sl [dict get [sim_path $v -period $period -clock_slew $cslew -wire $wires -strike $net -charge $q -level $lv -strike_time $ts] latched]
        if {$lat ne "-" && ![dict get $st marginal]} { lappend summary [list $age "$ex strike $net $q at $ts" latched [expr {$lat == $sl}] "calc $lat spice $sl"] }
        set mid "-"
        set before "-"
        if {!([dict get $st masked]) && [dict get $st latch_window] ne "" && [dict get $st latch_window] > 0} {
            lassign [dict get $st strike_times] t0 t1
            foreach {var t} [list mid [expr {0.5 * ($t0 + $t1)}] before [expr {$t0 - 30}]] {
                set rc [dict get [calc_path $v -period $period -clock_slew $cslew -wire $wires -strike $net -charge $q -level $lv -strike_time ${t}ps] strike latched]
                set sc [dict get [sim_path $v -period $period -clock_slew $cslew -wire $wires -strike $net -charge $q -level $lv -strike_time ${t}ps] latched]
                set $var "[format %.1f $t] ps: $rc / $sc"
                if {![dict get $st marginal]} { lappend summary [list $age "$ex strike $net $q at [format %.1f $t]" latched [expr {$rc == $sc}] "calc $rc spice $sc"] }
            }
        }
        append md "| $ex | $net | $q | $tf | $lv | [dict get [lindex [dict get $st stages] 0] source] | [format %.0f%% [expr {100*[dict get $st swing]}]][expr {[dict get $st marginal] ? " (marginal: [dict get $st marginal_why])" : ""}] | [join $cells {; }] | [expr {[dict get $st masked] ? [dict get $st masked_at] : "-"}] | [dict get $s crossed] | $win | $ts | $lat | $sl | $mid | $before |\n"
    }
    set_pulse -tr 1ps -tf 50ps
    append md "\nMarginal rows are shown but not counted against the bounds: their pulse is not a full transition at the struck\n"
    append md "net, which the NLDM propagation does not model (see lib/scathe/set_prop.tcl).\n\n"
}
set_age

set fails [lsearch -all -inline -index 3 $summary 0]
append md "## Summary\n\n[llength $summary] checks, [llength $fails] outside their bound"
if {[llength $fails]} { append md ":\n\n" ; foreach f $fails { append md "- [join $f { }]\n" } } else { append md ".\n" }
file mkdir [file dirname $out]
scathe::cache::write_atomic $out $md
puts "wrote $out ([llength $summary] checks, [llength $fails] outside their bound)"
foreach f $fails { puts "  outside: $f" }
