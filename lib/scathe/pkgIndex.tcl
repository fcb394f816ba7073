package ifneeded scathe 0.1 [list source [file join $dir scathe.tcl]]
