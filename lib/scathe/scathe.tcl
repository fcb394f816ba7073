# Scathe: ageing-aware characteriser for ASAP7 sequential cells.
# Loads the package files in data-flow order (command -> deck -> run -> measure -> table -> Liberty).
package require Tcl 8.6
package require sha256
package require math::statistics
package require math::interpolate

namespace eval scathe {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable version 0.1
}

foreach f {
    errors.tcl cmdargs.tcl units.tcl log.tcl
    env.tcl libheader.tcl card.tcl corners.tcl netlist.tcl ageing.tcl
    cells.tcl stimulus.tcl deck.tcl cache.tcl runner.tcl lockstep.tcl measure.tcl search.tcl
    comb.tcl device.tcl fit.tcl
    seqinfo.tcl seq_deck.tcl seq_delay.tcl constraint.tcl mpw.tcl pincap.tcl area.tcl char_timing.tcl
    liberty_writer.tcl
    liberty_accuracy.tcl
    accuracy_report.tcl
    commands.tcl
    commands_liberty.tcl
    path_netlist.tcl path_tables.tcl path_calc.tcl path_sim.tcl set_prop.tcl sdf_writer.tcl path_sta.tcl commands_path.tcl
    storage_nodes.tcl qcrit.tcl qcrit_table.tcl qcrit_report.tcl commands_qcrit.tcl
    commands_fit.tcl
    fit_tables.tcl commands_fit_tables.tcl
    fit_qcrit.tcl commands_fit_qcrit.tcl
    ageing_report.tcl commands_ageing.tcl
} {
    source [file join [file dirname [info script]] $f]
}
package provide scathe $scathe::version
