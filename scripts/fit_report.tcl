# make fit-report: reports/fit_<flavour>_<corner>.md and build/liberty/<flavour>_<corner>_fit/<CELL>.fit
# Usage: bin/scathe scripts/fit_report.tcl [flavour] [corner] [cells]
set fl [expr {[llength $argv] > 0 ? [lindex $argv 0] : "R"}]
set co [expr {[llength $argv] > 1 ? [lindex $argv 1] : "TT"}]
set cells [expr {[llength $argv] > 2 ? [lindex $argv 2] : {DFFHQNx1 DHLx2 ICGx2}}]
load_cells seq
load_cells seq_qcrit
set_corner -corner $co -flavour $fl
set r [verify_fit -cells $cells]
puts "report: [dict get $r report]"
foreach f [dict get $r fits] { puts "fit file: $f" }
dict for {n x} [dict get $r summary] {
    lassign $x kind worst med k
    puts [format "  %-20s worst %-10s median %-10s (%d held-out points)" $n \
        [scathe::fitseq::fmt_err $kind $worst] [scathe::fitseq::fmt_err $kind $med] $k]
}
