# make accuracy: reports/accuracy_<flavour>_<corner>.md and .png from the table files.
# Usage: bin/scathe scripts/accuracy.tcl [flavour] [corner] [tables_dir] [out_dir] [before.md]
set fl [expr {[llength $argv] > 0 ? [lindex $argv 0] : "R"}]
set co [expr {[llength $argv] > 1 ? [lindex $argv 1] : "TT"}]
set opts {}
if {[llength $argv] > 2} { lappend opts -tables [lindex $argv 2] }
if {[llength $argv] > 3} { lappend opts -out [lindex $argv 3] }
if {[llength $argv] > 4 && [lindex $argv 4] ne ""} { lappend opts -before [lindex $argv 4] }
set r [report_accuracy -flavour $fl -corner $co {*}$opts]
puts [dict get $r md]
foreach s [dict get $r summary] {
    puts [format "  %-16s %-8s n=%-5d median %s  %s" [dict get $s type] [dict get $s mode] [dict get $s n] \
        [scathe::accuracy::fmt_err [dict get $s median] [dict get $s mode]] [expr {[dict get $s pass] ? "ok" : "ABOVE BOUND"}]]
}
