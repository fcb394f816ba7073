# Reference: OpenSTA 3.1 (`sta`) and Yosys 0.69 themselves: they must read our Liberty with no warning and no error, list every arc, and map tests/cases/counter_en.v; a planted Liberty fault must show up as a warning or error.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases liberty_setup.tcl]
source [file join $::T(root) scripts liberty_tools.tcl]
fresh_cache liberty_tools
set ::B [liberty_build [file join [scathe::env::cache_dir] out]]
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]

proc arcs_of {arcs cell} {
    set out {}
    foreach a $arcs {
        if {[lindex $a 0] eq "${cell}_ASAP7_75t_R"} { lappend out "[lindex $a 1]->[lindex $a 2]:[lindex $a 3]" }
    }
    return [lsort $out]
}

test tools-sta-1 {OpenSTA reads the INVBUF and SEQ libraries with no warning and no error} -constraints sta -body {
    set out {}
    foreach k {inv_lib seq_lib} {
        set s [lt::sta_read [dict get $::B $k]]
        lappend out $k [dict get $s rc] [dict get $s problems]
    }
    set out
} -result {inv_lib 0 {} seq_lib 0 {}}

# OpenSTA's role name for a registry arc (report_lib_cell wording).
proc sta_role {kind tt from to} {
    switch -glob -- $tt {
        rising_edge - falling_edge { return [expr {$kind eq "latch" ? "Latch En to Q" : "Reg Clk to Q"}] }
        combinational { return [expr {$kind eq "latch" ? "Latch D to Q" : "combinational"}] }
        setup_* { return setup }
        hold_* { return hold }
        recovery_* { return recovery }
        removal_* { return removal }
        min_pulse_width { return width }
        preset - clear { return "Reg Set/Clr" }
    }
    return $tt
}

test tools-sta-arcs-1 {report_lib_cell lists every arc of every sequential cell's registry (cells/seq.tcl), with OpenSTA's role for its timing_type} -constraints sta -body {
    set a [dict get [lt::sta_read [dict get $::B seq_lib]] arcs]
    set missing {}
    foreach cell {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1 DFFASRHQNx1} {
        set have [arcs_of $a $cell]
        set kind [dict get [scathe::cells::get $cell] kind]
        foreach arc [scathe::cells::arcs $cell] {
            set want "[dict get $arc from]->[dict get $arc to]:[sta_role $kind [dict get $arc timing_type] [dict get $arc from] [dict get $arc to]]"
            if {$want ni $have} { lappend missing "$cell $want" }
        }
    }
    set missing
} -result {}

test tools-sta-arcs-2 {report_lib_cell lists the arcs issue 4 names for each cell (clk-to-Q, latch D-to-Q, setup/hold, width, recovery/removal, preset/clear, CLK-to-GCLK)} -constraints sta -body {
    set a [dict get [lt::sta_read [dict get $::B seq_lib]] arcs]
    set i [dict get [lt::sta_read [dict get $::B inv_lib]] arcs]
    set need {
        INVx1 {A->Y:combinational}
        DFFHQNx1 {{CLK->QN:Reg Clk to Q} CLK->D:setup CLK->D:hold CLK->CLK:width}
        DFFLQx4 {{CLK->Q:Reg Clk to Q} CLK->D:setup CLK->D:hold CLK->CLK:width}
        DHLx2 {{CLK->Q:Latch En to Q} {D->Q:Latch D to Q} CLK->D:setup CLK->D:hold}
        DLLx1 {{CLK->Q:Latch En to Q} {D->Q:Latch D to Q} CLK->D:setup CLK->D:hold}
        ICGx2 {CLK->GCLK:combinational CLK->ENA:setup CLK->ENA:hold CLK->SE:setup CLK->SE:hold}
        SDFHx1 {{CLK->QN:Reg Clk to Q} CLK->D:setup CLK->D:hold CLK->SE:setup CLK->SE:hold CLK->SI:setup CLK->SI:hold CLK->CLK:width}
        DFFASRHQNx1 {{CLK->QN:Reg Clk to Q} {RESETN->QN:Reg Set/Clr} {SETN->QN:Reg Set/Clr} CLK->RESETN:recovery CLK->RESETN:removal CLK->SETN:recovery CLK->SETN:removal CLK->D:setup CLK->D:hold CLK->CLK:width}
    }
    set missing {}
    dict for {cell arcs} $need {
        set have [arcs_of [expr {$cell eq "INVx1" ? $i : $a}] $cell]
        foreach x $arcs { if {$x ni $have} { lappend missing "$cell $x" } }
    }
    set missing
} -result {}

test tools-sta-each-cell-1 {OpenSTA reads every per-cell file alone with no warning} -constraints sta -body {
    set bad {}
    foreach f [dict get $::B cells] {
        set s [lt::sta_read $f]
        if {[dict get $s rc] || [llength [dict get $s problems]]} { lappend bad [file tail $f] [dict get $s problems] }
    }
    set bad
} -result {}

test tools-yosys-1 {Yosys read_liberty -lib reads both libraries with no warning} -constraints yosys -body {
    set out {}
    foreach k {inv_lib seq_lib} {
        set y [lt::yosys_read [dict get $::B $k]]
        lappend out [dict get $y rc] [dict get $y problems]
    }
    set out
} -result {0 {} 0 {}}

test tools-yosys-map-1 {clockgate -liberty finds ICGx2 and dfflibmap maps counter_en's flops to DFFHQNx1} -constraints yosys -body {
    set m [lt::yosys_map [dict get $::B seq_lib] [file join $::T(root) tests cases counter_en.v] counter_en]
    list [dict get $m rc] [dict get $m problems] [dict get $m icg] [dict get $m cells]
} -result {0 {} ICGx2_ASAP7_75t_R {DFFHQNx1_ASAP7_75t_R 8 ICGx2_ASAP7_75t_R 1}}

test tools-yosys-map-2 {dfflibmap maps counter_arst's asynchronous-reset flops to DFFASRHQNx1} -constraints yosys -body {
    set m [lt::yosys_map [dict get $::B seq_lib] [file join $::T(root) tests cases counter_en.v] counter_arst]
    list [dict get $m rc] [dict get $m problems] [dict get $m cells]
} -result {0 {} {DFFASRHQNx1_ASAP7_75t_R 2}}

# The checks can fail: a library with a planted fault (a timing group naming a template the
# header lacks) must produce a reported error or warning from each tool.
test tools-planted-1 {a planted undefined template is reported by OpenSTA} -constraints sta -body {
    set text [scathe::liberty::read_text [dict get $::B inv_lib]]
    set bad [file join [scathe::env::cache_dir] planted.lib]
    set f [open $bad w]
    puts -nonewline $f [regsub {cell_rise \([^)]*\)} $text {cell_rise (no_such_template)}]
    close $f
    expr {[llength [dict get [lt::sta_read $bad] problems]] > 0}
} -result 1

test tools-planted-3 {a planted misspelt pin direction is reported by Yosys and by OpenSTA} -constraints {sta yosys} -body {
    set text [scathe::liberty::read_text [dict get $::B inv_lib]]
    set bad [file join [scathe::env::cache_dir] planted3.lib]
    set f [open $bad w]
    puts -nonewline $f [regsub {direction : output;} $text {direction : outptu;}]
    close $f
    set y [lt::yosys_read $bad]
    list [expr {[llength [dict get $y problems]] > 0 && [dict get $y rc] != 0}] [expr {[llength [dict get [lt::sta_read $bad] problems]] > 0}]
} -result {1 1}

test tools-planted-2 {a planted unknown timing_type is reported by OpenSTA} -constraints sta -body {
    set text [scathe::liberty::read_text [dict get $::B seq_lib]]
    set bad [file join [scathe::env::cache_dir] planted2.lib]
    set f [open $bad w]
    puts -nonewline $f [regsub {timing_type : setup_rising;} $text {timing_type : setup_risingg;}]
    close $f
    expr {[llength [dict get [lt::sta_read $bad] problems]] > 0}
} -result 1

cleanupTests
