# Reads every Liberty file given (default: build/lib/*.lib) with OpenSTA and Yosys; a warning or
# an error is a failure and is printed. A library with flip-flops is also used to map
# tests/cases/counter_en.v (dfflibmap + clockgate). Exit status 1 on any failure.
# Usage: tclsh scripts/check_liberty.tcl [LIB ...]     (make lib-check)
source [file join [file dirname [file normalize [info script]]] liberty_tools.tcl]
set root [file dirname $lt::here]
set libs $argv
if {![llength $libs]} { set libs [lsort [glob -nocomplain [file join $root build lib *.lib]]] }
if {![llength $libs]} { puts stderr "check_liberty: no Liberty files (run make lib first)"; exit 1 }
set design [file join $root tests cases counter_en.v]
set bad 0
foreach lib $libs {
    puts "== [file tail $lib]"
    set s [lt::sta_read $lib]
    set ncells [llength [lt::cell_names $lib]]
    puts [format "  OpenSTA read_liberty + report_lib_cell: %d cells, %d arcs, %d warnings/errors (exit %d)" \
        $ncells [llength [dict get $s arcs]] [llength [dict get $s problems]] [dict get $s rc]]
    foreach p [dict get $s problems] { puts "    $p" }
    if {[llength [dict get $s problems]] || [dict get $s rc]} { incr bad }
    set y [lt::yosys_read $lib]
    puts [format "  Yosys read_liberty -lib: %d warnings/errors (exit %d)" [llength [dict get $y problems]] [dict get $y rc]]
    foreach p [dict get $y problems] { puts "    $p" }
    if {[llength [dict get $y problems]] || [dict get $y rc]} { incr bad }
    set f [open $lib]; set hasff [regexp {\n\s*ff\s*\(} [read $f]]; close $f
    if {$hasff} {
        set m [lt::yosys_map $lib $design counter_en]
        puts "  Yosys clockgate + dfflibmap of counter_en.v: ICG [expr {[dict get $m icg] eq "" ? "NOT FOUND" : [dict get $m icg]}]; cells [dict get $m cells]"
        foreach p [dict get $m problems] { puts "    $p" }
        if {[llength [dict get $m problems]] || [dict get $m rc] || ![dict size [dict get $m cells]]} { incr bad }
    }
}
puts [expr {$bad ? "check_liberty: $bad failure(s)" : "check_liberty: all [llength $libs] libraries read cleanly"}]
exit [expr {$bad > 0}]
