# Runs bin/scathe on a script as a user would, in a child interpreter limited to a count of Tcl
# commands (interp limit), so a run that never ends (a batch whose pool starts no ngspice) stops
# with "command count limit exceeded" and exit code 3 instead of waiting forever.
# Usage: tclsh bounded_scathe.tcl LIMIT SCRIPT
lassign $argv limit script
set scathe [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bin scathe]
interp create w
w eval [list set argv [list $script]]
w eval [list set argc 1]
w eval [list set argv0 $scathe]
interp limit w commands -value [expr {[w eval info cmdcount] + $limit}]
if {[catch {w eval [list source $scathe]} msg]} {
    puts stderr "bounded_scathe: $msg"
    exit 3
}
