# make lib, step 1: one Liberty file per cell and set from build/tables (bin/scathe scripts/write_liberty.tcl).
foreach f [write_liberty] { puts $f }
