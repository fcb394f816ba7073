# Reads every Liberty file given (default: build/lib/*.lib) with OpenSTA and Yosys; a warning or
# an error is a failure and is printed. A library with flip-flops also maps tests/cases/counter_en.v
# (clockgate + dfflibmap; counter_arst too when it has an async flop). Exit status 1 on any failure.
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
    set f [open $lib]; set text [read $f]; close $f
    set hasff [regexp {\n\s*ff\s*\(} $text]
    set hasicg [regexp {clock_gating_integrated_cell\s*:} $text]
    set hasasync [regexp {\n\s*(clear|preset)\s*:} $text]
    if {$hasff} {
        set tops counter_en
        if {$hasasync} { lappend tops counter_arst }
        foreach top $tops {
            set m [lt::yosys_map $lib $design $top]
            set icg [expr {[dict get $m icg] eq "" ? "none" : [dict get $m icg]}]
            puts "  Yosys clockgate + dfflibmap of $top: ICG $icg; cells [dict get $m cells]"
            foreach p [dict get $m problems] { puts "    $p" }
            if {[llength [dict get $m problems]] || [dict get $m rc] || ![dict size [dict get $m cells]]} { incr bad }
            if {$top eq "counter_en" && $hasicg && [dict get $m icg] eq ""} { puts "    clockgate did not find the ICG"; incr bad }
        }
    }
}
puts [expr {$bad ? "check_liberty: $bad failure(s)" : "check_liberty: all [llength $libs] libraries read cleanly"}]
exit [expr {$bad > 0}]
