# Reference: the table files themselves (a REAL INVx1 table from our ngspice runs, SYNTHETIC sequential tables for structure) and the shipped library's header, each read back from the written Liberty with Scathe's own parser.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests cases liberty_setup.tcl]
fresh_cache liberty_writer
set ::B [liberty_build [file join [scathe::env::cache_dir] out]]

proc tables_of_group {cellgroup pin related tt} {
    foreach tg [scathe::liberty::find_groups [lindex [scathe::liberty::find_groups $cellgroup pin $pin] 0] timing] {
        set a [dict get $tg attrs]
        if {[dict get $a related_pin] eq $related && [dict get $a timing_type] eq $tt} { return $tg }
    }
    return ""
}
proc values_of {tg table} {
    set tb [lindex [scathe::liberty::find_groups $tg $table] 0]
    set rows {}
    foreach r [lindex [dict get [dict get $tb attrs] values] 0] { lappend rows [scathe::liberty::numbers $r] }
    return [list [scathe::liberty::numbers [lindex [dict get [dict get $tb attrs] index_1] 0]] \
                 [scathe::liberty::numbers [lindex [dict get [dict get $tb attrs] index_2] 0]] $rows]
}

test writer-inv-values-1 {every INVx1 table value and index in the written file equals the table file's (6 significant digits)} -body {
    set t [table_of [dict get $::B inv_table]]
    set c [lib_cell [dict get $::B inv_lib] INVx1]
    set tg [tables_of_group $c Y A combinational]
    set bad {}
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        lassign [values_of $tg $k] i1 i2 rows
        set want [dict get [lindex [dict get $t timing] 0] tables $k]
        if {$i1 != [dict get $want index_1] || $i2 != [dict get $want index_2]} { lappend bad "$k index" }
        foreach r $rows wr [dict get $want values] {
            foreach v $r w $wr { if {abs($v - $w) > 1e-5 * abs($w)} { lappend bad "$k $v != $w" } }
        }
    }
    set bad
} -result {}

test writer-inv-not-copied-1 {the written INVx1 cell_fall differs from the shipped table at every point (our own numbers, not the kit's)} -body {
    set c [lib_cell [dict get $::B inv_lib] INVx1]
    lassign [values_of [tables_of_group $c Y A combinational] cell_fall] i1 i2 rows
    set ref [scathe::liberty::ref_table [scathe::env::shipped_lib INVBUF RVT TT] INVx1_ASAP7_75t_R Y A combinational cell_fall]
    set same 0
    foreach x $i1 r $rows {
        foreach y $i2 v $r {
            set ri [lsearch -real [dict get $ref index_1] $x]
            set rj [lsearch -real [dict get $ref index_2] $y]
            if {$v == [lindex [dict get $ref values] $ri $rj]} { incr same }
        }
    }
    set same
} -result 0

test writer-inv-pins-1 {INVx1 pin A carries the measured capacitance, rise_capacitance and fall_capacitance; Y its function} -body {
    set t [table_of [dict get $::B inv_table]]
    set c [lib_cell [dict get $::B inv_lib] INVx1]
    set a [dict get [lindex [scathe::liberty::find_groups $c pin A] 0] attrs]
    set y [dict get [lindex [scathe::liberty::find_groups $c pin Y] 0] attrs]
    list [expr {[dict get $a capacitance] == [dict get $t pins A capacitance]}] \
         [expr {[dict get $a rise_capacitance] == [dict get $t pins A rise_capacitance]}] \
         [expr {[dict get $a fall_capacitance] == [dict get $t pins A fall_capacitance]}] \
         [dict get $y function] [dict get [tables_of_group $c Y A combinational] attrs timing_sense]
} -result {1 1 1 !A negative_unate}

test writer-header-1 {the written header equals the shipped one: units, thresholds, derate, PVT, templates, driver waveforms} -body {
    set mine [scathe::liberty::header [dict get $::B seq_lib]]
    set ship [scathe::liberty::header [scathe::env::shipped_lib SEQ RVT TT]]
    set diff {}
    dict for {k v} $ship {
        if {$k in {path library revision}} continue
        if {![dict exists $mine $k] || [dict get $mine $k] ne $v} { lappend diff $k }
    }
    set inv [scathe::liberty::header [dict get $::B inv_lib]]
    set ship2 [scathe::liberty::header [scathe::env::shipped_lib INVBUF RVT TT]]
    foreach k {templates driver_waveform operating_conditions default_max_transition} {
        if {[dict get $inv $k] ne [dict get $ship2 $k]} { lappend diff INVBUF:$k }
    }
    set diff
} -result {}

test writer-header-comment-1 {each written file states ngspice version, corner, age, stress law, criterion and date in its header comment} -body {
    set text [scathe::liberty::read_text [file join [dict get $::B root] liberty R_TT_fresh_dc INVx1.lib]]
    regexp {^/\*(.*?)\*/} $text -> c
    set out {}
    foreach {label pat} {ngspice {ngspice version:\s+ngspice-\d+} corner {corner:\s+R TT} age {age:\s+fresh}
                         law {stress law:\s+dVth_AC = dVth_DC} criterion {constraint criterion:\s+\S} date {on \d{4}-\d\d-\d\d}} {
        lappend out $label [regexp $pat $c]
    }
    set out
} -result {ngspice 1 corner 1 age 1 law 1 criterion 1 date 1}

test writer-names-1 {per-cell files under liberty/<flavour>_<corner>_<age>_<stress>/, merged SEQ and INVBUF libraries named with the age} -body {
    list [lsort [lmap f [dict get $::B cells] {file tail $f}]] [lsort [lmap f [dict get $::B libs] {file tail $f}]] \
        [file tail [file dirname [lindex [dict get $::B cells] 0]]]
} -result {{DFFASRHQNx1.lib DFFHQNx1.lib DFFLQx4.lib DHLx2.lib DLLx1.lib ICGx2.lib INVx1.lib SDFHx1.lib} {scathe_asap7_INVBUF_R_TT_fresh_dc.lib scathe_asap7_SEQ_R_TT_fresh_dc.lib} R_TT_fresh_dc}

test writer-merge-1 {the merged SEQ library holds the seven sequential cells and no combinational one} -body {
    lsort [lmap g [scathe::liberty::find_groups [lindex [dict get [scathe::liberty::parse [scathe::liberty::read_text [dict get $::B seq_lib]]] groups] 0] cell] {dict get $g args}]
} -result {DFFASRHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R DFFLQx4_ASAP7_75t_R DHLx2_ASAP7_75t_R DLLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R}

test writer-seq-structure-1 {state groups and Liberty names of the SYNTHETIC sequential cells (structure only)} -body {
    set out {}
    foreach cell {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 DFFASRHQNx1} {
        set c [lib_cell [dict get $::B seq_lib] $cell]
        foreach g {ff latch} {
            foreach sg [scathe::liberty::find_groups $c $g] {
                set a [dict get $sg attrs]
                lappend out $cell $g [dict get $sg args] [expr {[dict exists $a clocked_on] ? [dict get $a clocked_on] : [dict get $a enable]}]
            }
        }
    }
    set out
} -result {DFFHQNx1 ff IQN,IQNN CLK DFFLQx4 ff IQ,IQN !CLK DHLx2 latch IQ,IQN CLK DLLx1 latch IQ,IQN !CLK DFFASRHQNx1 ff IQN,IQNN CLK}

test writer-icg-1 {ICGx2: clock_gating_integrated_cell, statetable, clock-gate pin attributes and state_function on GCLK} -body {
    set c [lib_cell [dict get $::B seq_lib] ICGx2]
    set a [dict get $c attrs]
    set pins {}
    foreach p {CLK ENA SE GCLK} {
        set pa [dict get [lindex [scathe::liberty::find_groups $c pin $p] 0] attrs]
        foreach k {clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin clock_gate_out_pin state_function} {
            if {[dict exists $pa $k]} { lappend pins $p $k [dict get $pa $k] }
        }
    }
    list [dict get $a clock_gating_integrated_cell] [llength [scathe::liberty::find_groups $c statetable]] \
        [dict get [lindex [scathe::liberty::find_groups $c pin IQ] 0] attrs direction] $pins
} -result {latch_posedge_precontrol 1 internal {CLK clock_gate_clock_pin true ENA clock_gate_enable_pin true SE clock_gate_test_pin true GCLK clock_gate_out_pin true GCLK state_function {CLK & IQ}}}

test writer-async-1 {DFFASRHQNx1: preset/clear arcs with timing_sense, recovery/removal on RESETN and SETN, ff preset/clear} -body {
    set c [lib_cell [dict get $::B seq_lib] DFFASRHQNx1]
    set out {}
    foreach p {QN RESETN SETN} {
        foreach tg [scathe::liberty::find_groups [lindex [scathe::liberty::find_groups $c pin $p] 0] timing] {
            set a [dict get $tg attrs]
            set tt [dict get $a timing_type]
            if {$tt in {preset clear recovery_rising removal_rising}} {
                lappend out "$p<-[dict get $a related_pin]:$tt[expr {[dict exists $a timing_sense] ? ":[dict get $a timing_sense]" : ""}]"
            }
        }
    }
    set ff [dict get [lindex [scathe::liberty::find_groups $c ff] 0] attrs]
    list $out [dict get $ff preset] [dict get $ff clear]
} -result {{QN<-RESETN:preset:negative_unate QN<-SETN:clear:positive_unate RESETN<-CLK:recovery_rising RESETN<-CLK:removal_rising SETN<-CLK:recovery_rising SETN<-CLK:removal_rising} !RESETN !SETN}

test writer-aged-name-1 {an aged set (41 mV DC) is written as dvt41mV and merged into scathe_asap7_SEQ_R_TT_dvt41mV_dc.lib} -setup {
    set root [file join [scathe::env::cache_dir] aged]
    file delete -force $root
    set_age -dvt 41mV -stress dc
} -body {
    make_synthetic_tables [file join $root tables] {DFFHQNx1}
    write_liberty -tables [file join $root tables] -out [file join $root liberty]
    lmap f [merge_liberty -in [file join $root liberty] -out [file join $root lib]] {file tail $f}
} -cleanup { reset_scathe } -result {scathe_asap7_SEQ_R_TT_dvt41mV_dc.lib}

# Refusals: each bad table is a small mutation of the real INVx1 table.
proc bad_table {mutate} {
    set t [table_of [dict get $::B inv_table]]
    set t [apply [list t $mutate] $t]
    return [scathe_catch { scathe::libwriter::cell_text $t [scathe::libwriter::templates INVBUF R TT] }]
}
test writer-refuse-1 {a table whose rows do not match its index is refused (2009)} -body {
    lindex [bad_table { set tg [lindex [dict get $t timing] 0]; dict set tg tables cell_rise values {{1 2 3} {4 5 6}}; dict set t timing [list $tg]; return $t }] 0
} -result 2009
test writer-refuse-2 {an input pin without measured rise_capacitance is refused (2017)} -body {
    lindex [bad_table { dict unset t pins A rise_capacitance; return $t }] 0
} -result 2017
test writer-refuse-3 {a NaN in a table is refused (2007)} -body {
    lindex [bad_table { set tg [lindex [dict get $t timing] 0]; dict set tg tables cell_fall values {{NaN 2 3} {4 5 6} {7 8 9}}; dict set t timing [list $tg]; return $t }] 0
} -result 2007
test writer-refuse-4 {a table under a name that is not Liberty's is refused (2010)} -body {
    lindex [bad_table { set tg [lindex [dict get $t timing] 0]; dict set tg tables cell_riseX [dict get $tg tables cell_rise]; dict set t timing [list $tg]; return $t }] 0
} -result 2010
test writer-refuse-5 {a template the header lacks is refused (2006)} -body {
    lindex [bad_table { set tg [lindex [dict get $t timing] 0]; dict set tg tables cell_rise template nosuch_template; dict set t timing [list $tg]; return $t }] 0
} -result 2006
test writer-refuse-6 {merge refuses a .lib that write_liberty did not write (2021)} -setup {
    set d [file join [scathe::env::cache_dir] foreign R_TT_fresh_dc]
    file mkdir $d
    file copy -force [scathe::env::shipped_lib SEQ RVT TT] [file join $d X.lib]
} -body {
    lindex [scathe_catch { merge_liberty -in [file dirname $d] -out [file join [scathe::env::cache_dir] foreign_out] }] 0
} -result 2021

cleanupTests
