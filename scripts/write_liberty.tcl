# make lib, step 1: one Liberty file per cell and set from the table files.
# Usage: bin/scathe scripts/write_liberty.tcl [tables_dir]     (default build/tables)
set opts [expr {[llength $argv] ? [list -tables [lindex $argv 0]] : {}}]
foreach f [write_liberty {*}$opts] { puts $f }
