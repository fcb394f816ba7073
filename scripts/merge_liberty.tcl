# make lib, step 2: merge build/liberty/<set>/*.lib into build/lib/scathe_asap7_<GROUP>_<set>.lib
# (SEQ for the sequential cells; INVBUF / SIMPLE for the combinational ones, each with the
# header of the shipped library that holds the cell). Usage: bin/scathe scripts/merge_liberty.tcl
foreach f [merge_liberty] { puts $f }
