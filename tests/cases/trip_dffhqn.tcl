# DFFHQNx1 D-input trip point, fresh and 41 mV DC on the p-devices: DC sweep of D with CLK low
# (master transparent, feedback off), schematic view, .meas of D where v(MH) crosses VDD/2.
# Supports the measured reason in tests/ci_sample.test (ci-aged-1). Run by hand:
#   OMP_WAIT_POLICY=PASSIVE tclsh tests/cases/trip_dffhqn.tcl
# Measured 2026-12-17 (card_compat 107): fresh 341.4 mV, aged 323.0 mV (card as shipped: 347.1, 328.6).
source [file join [file dirname [file dirname [file normalize [info script]]]] testlib.tcl]
fresh_cache trip_dffhqn
load_cells seq
reset_scathe
foreach {name dvt} {fresh 0.0 aged 0.041} {
    if {$dvt == 0} { scathe::age::set_age 0.0 dc p fresh } else { scathe::age::set_age $dvt dc p dVth }
    set nl [scathe::netlist::prepare DFFHQNx1 -view schematic]
    set v [scathe::deck::common "trip $name" [list [dict get $nl path]]]
    set pm [lmap p [dict get $nl ports] {string map {VDD vdd VSS 0 CLK clk D d QN qn} $p}]
    set deck "* trip $name\n.include [dict get $v MODEL_CARD]\n[dict get $v NETLISTS]\n.temp [dict get $v TEMP]\n[dict get $v AGE_PARAMS]\nVDD vdd 0 [dict get $v VDD]\nVCLK clk 0 0\nVD d 0 0\nXDUT $pm [dict get $nl subckt]\n.dc VD 0 [dict get $v VDD] 0.0005\n.meas dc trip when v(xdut.mh)=[expr {[dict get $v VDD] / 2.0}]\n.control\npre_osdi [dict get $v OSDI]\nrun\n.endc\n.end\n"
    set m [scathe::run::one $deck]
    puts [format "DFFHQNx1 D trip point, %s: %.1f mV" $name [expr {[dict get $m trip] * 1e3}]]
}
