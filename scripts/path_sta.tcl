# OpenSTA script of calc_path's comparison (run by lib/scathe/path_sta.tcl as
# `sta -no_init -no_splash -exit scripts/path_sta.tcl`). Inputs from the environment:
#   SCATHE_STA_LIBS (Liberty files, space separated), SCATHE_STA_VERILOG, SCATHE_STA_TOP,
#   SCATHE_STA_SDC, SCATHE_STA_SDF (optional), SCATHE_STA_CHECK (max|min), SCATHE_STA_DPIN.
foreach lib $::env(SCATHE_STA_LIBS) { read_liberty $lib }
read_verilog $::env(SCATHE_STA_VERILOG)
link_design $::env(SCATHE_STA_TOP)
read_sdc $::env(SCATHE_STA_SDC)
if {[info exists ::env(SCATHE_STA_SDF)] && $::env(SCATHE_STA_SDF) ne ""} {
    read_sdf $::env(SCATHE_STA_SDF)
}
# The worst path, then one path per data-pin transition (SCATHE_STA_DPIN, e.g. c0/D).
puts "== scathe worst"
report_checks -path_delay $::env(SCATHE_STA_CHECK) -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
foreach dir {rise fall} {
    puts "== scathe $dir"
    report_checks -path_delay $::env(SCATHE_STA_CHECK) -${dir}_to [get_pins $::env(SCATHE_STA_DPIN)] \
        -format full_clock_expanded -fields {slew cap input_pins} -digits 4
}
