* {{TITLE}}
* Whole-path transient for calc_path: the path netlist's cells (prepared kit subcircuits, same
* view as the tables) wired as in the netlist; clock and launch data driven by the header's
* normalized_driver_waveform; tie-offs from DC sources; wire loads as grounded capacitors.
* Nets are named p_<net>. Measures: 50% arrivals from the clock port edge, 10-90 slews, and for
* a strike run the 50% pulse widths at each net after the struck one.
* scathe-optional: {{OPTIONAL}}
* Convergence aid (runner.tcl retry_deck): an operating point that cannot be simulated reruns once
* without noopiter (path_mix5 at 41 mV DC, card_compat 107: 'Transient op failed' with it; ran
* without it).
* scathe-retry-drop-op: .option noopiter
.include {{MODEL_CARD}}
{{NETLISTS}}
.temp {{TEMP}}
{{AGE_PARAMS}}
.param vdd={{VDD}}
{{OPTIONS}}
VDD vdd 0 {vdd}
VSS vss 0 0
VTIE0 tie0 0 0
VTIE1 tie1 0 {vdd}
{{SOURCES}}
{{INSTANCES}}
{{WIRES}}
{{STRIKE}}
.tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
.control
* One OpenMP thread: with the default two, four ngspice threads on two cores spin-wait on
* each other (4 INVx1 decks on 2 cores: 101 s with two threads, 0.27 s with one).
set num_threads=1
pre_osdi {{OSDI}}
.endc
.end
