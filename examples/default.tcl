# Default example: the morning question on a small scale, through the whole stack.
# Fresh vs aged (41 mV DC and AC) INVx1 delay at one point, and the p-device threshold shift.
# Later stages (char_timing, char_qcrit, write_liberty) extend this when their cells are loaded.
puts "Scathe default example ([scathe::env::ngspice_version], [scathe::corner::describe])"
puts "Cells: the kit's asynchronous flop is DFFASRHQNx1 (there is no ASYNC_DFFHx1 netlist)."
load_cells comb
set_corner -corner TT -flavour R
puts [format "%-22s %10s %10s %10s %10s" age cell_rise cell_fall vth_p(mV) vth_n(mV)]
foreach {dvt stress} {0 dc 41mV dc 41mV ac} {
    set_age -dvt $dvt -stress $stress
    set d [measure_delay INVx1 -from A -to Y -slew 20ps -load 5.76fF]
    set v [report_vth]
    puts [format "%-22s %8.3fps %8.3fps %10.2f %10.2f" "[scathe::age::tag] $stress" \
        [dict get $d cell_rise] [dict get $d cell_fall] [dict get $v vth_p_mV] [dict get $v vth_n_mV]]
}
set_age
if {[llength [info commands char_timing]] && [file exists [file join $scathe::home examples timing.tcl]]} {
    source [file join $scathe::home examples timing.tcl]
}
