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

# A header's templates restricted to the shipped header's names (the written header adds the
# templates of its tables' own grids, writer-tpl-*).
proc shipped_part {mine ship} {
    dict set mine templates [dict filter [dict get $mine templates] script {k v} { dict exists $ship templates $k }]
    return $mine
}
test writer-header-1 {the written header equals the shipped one: units, thresholds, derate, PVT, every shipped template unchanged, driver waveforms} -body {
    set ship [scathe::liberty::header [scathe::env::shipped_lib SEQ RVT TT]]
    set mine [shipped_part [scathe::liberty::header [dict get $::B seq_lib]] $ship]
    set diff {}
    dict for {k v} $ship {
        if {$k in {path library revision}} continue
        if {![dict exists $mine $k] || [dict get $mine $k] ne $v} { lappend diff $k }
    }
    set ship2 [scathe::liberty::header [scathe::env::shipped_lib INVBUF RVT TT]]
    set inv [shipped_part [scathe::liberty::header [dict get $::B inv_lib]] $ship2]
    foreach k {templates driver_waveform operating_conditions default_max_transition} {
        if {[dict get $inv $k] ne [dict get $ship2 $k]} { lappend diff INVBUF:$k }
    }
    set diff
} -result {}

# ---- templates of the written grids (issue 25 item 1: Yosys ABC asserts that a table's index
# sizes equal its template's) -----------------------------------------------------------------

# Library LIB read with Scathe's parser: {templates {NAME {count N index_1 .. index_2 .. variable_1 ..}}
# tables {{cell pin table template index_1 index_2} ...}} (indices as numbers, %.6g).
proc lib_templates {lib} {
    set l [lindex [dict get [scathe::liberty::parse [scathe::liberty::read_text $lib]] groups] 0]
    set fmt {{s} { lmap x [scathe::liberty::numbers [lindex $s 0]] { format %.6g $x } }}
    set tpls {}
    foreach g [scathe::liberty::find_groups $l lu_table_template] {
        set n [dict get $g args]
        set a [dict get $g attrs]
        set d [dict create count [expr {[dict exists $tpls $n] ? [dict get $tpls $n count] + 1 : 1}]]
        foreach k {variable_1 variable_2} { if {[dict exists $a $k]} { dict set d $k [dict get $a $k] } }
        foreach k {index_1 index_2} { if {[dict exists $a $k]} { dict set d $k [apply $fmt [dict get $a $k]] } }
        dict set tpls $n $d
    }
    set tables {}
    foreach c [scathe::liberty::find_groups $l cell] {
        foreach p [scathe::liberty::find_groups $c pin] {
            foreach tg [scathe::liberty::find_groups $p timing] {
                foreach tb [dict get $tg groups] {
                    set a [dict get $tb attrs]
                    lappend tables [list [dict get $c args] [dict get $p args] [dict get $tb type] [dict get $tb args] \
                        [apply $fmt [dict get $a index_1]] [expr {[dict exists $a index_2] ? [apply $fmt [dict get $a index_2]] : {}}]]
                }
            }
        }
    }
    return [dict create templates $tpls tables $tables]
}

# Every table of LIB names a template defined once whose index_1 and index_2 equal the table's:
# the list of those that do not (empty when every one does).
proc template_mismatches {lib} {
    set r [lib_templates $lib]
    set bad {}
    dict for {n d} [dict get $r templates] { if {[dict get $d count] != 1} { lappend bad "$n defined [dict get $d count] times" } }
    foreach t [dict get $r tables] {
        lassign $t cell pin kind tname i1 i2
        if {![dict exists $r templates $tname]} { lappend bad "$cell $pin $kind: $tname undefined"; continue }
        set d [dict get $r templates $tname]
        set t2 [expr {[dict exists $d index_2] ? [dict get $d index_2] : {}}]
        if {[dict get $d index_1] ne $i1 || $t2 ne $i2} { lappend bad "$cell $pin $kind: $tname {[dict get $d index_1]} {$t2} for {$i1} {$i2}" }
    }
    return $bad
}

# Template names the tables of LIB use, sorted.
proc used_templates {lib} {
    return [lsort -unique [lmap t [dict get [lib_templates $lib] tables] { lindex $t 3 }]]
}

# The real INVx1 table of the build with its grid replaced by I1 x I2 (values made up, 1..n).
proc inv_on_grid {i1 i2} {
    set t [table_of [dict get $::B inv_table]]
    set tg [lindex [dict get $t timing] 0]
    set k 0
    set rows [lmap a $i1 { lmap b $i2 { incr k } }]
    dict for {name tb} [dict get $tg tables] {
        dict set tg tables $name [dict create template delay_template_7x7 index_1 $i1 index_2 $i2 values $rows]
    }
    dict set t timing [list $tg]
    dict set t meta synthetic "values made up by tests/liberty_writer.test: template test only"
    return $t
}

# Writes the table dicts TS as per-cell files of one set under ROOT and merges them: -> merged libraries.
proc write_and_merge {root ts} {
    file delete -force $root
    foreach t $ts { scathe::libwriter::write_cell $t [file join $root liberty] }
    set dirs [glob -directory [file join $root liberty] -type d *]
    return [scathe::libwriter::merge [lindex $dirs 0] [file join $root lib]]
}

test writer-tpl-1 {3x3 tables (INVx1 real, the sequential cells SYNTHETIC) each name a template whose index_1 and index_2 are the table's, defined once; not the shipped 7x7 name} -body {
    list [template_mismatches [dict get $::B inv_lib]] [template_mismatches [dict get $::B seq_lib]] \
        [used_templates [dict get $::B inv_lib]] [lmap n [used_templates [dict get $::B seq_lib]] { regsub {_[0-9a-f]{8}$} $n _H }]
} -match regexp -result {^\{\} \{\} delay_template_3x3_[0-9a-f]{8} \{constraint_template_3x3_H delay_template_3x3_H mpw_constraint_template_3x1_H\}$}

test writer-tpl-2 {the grid's template carries the header template's variables and the table's own indices; the same grid has the same name in INVBUF (from delay_template_7x7_x1) and SEQ (from delay_template_7x7)} -body {
    set r [lib_templates [dict get $::B inv_lib]]
    set n [used_templates [dict get $::B inv_lib]]
    set d [dict get $r templates $n]
    set seqdelay [lsearch -inline -glob [used_templates [dict get $::B seq_lib]] delay_template_*]
    list [dict get $d variable_1] [dict get $d variable_2] [dict get $d index_1] [dict get $d index_2] [expr {$seqdelay eq $n}]
} -result {input_net_transition total_output_net_capacitance {10 40 160} {1.44 5.76 23.04} 1}

test writer-tpl-custom-1 {a custom grid (2x3: 12, 50 ps x 1, 3, 9 fF) gets its own template with those indices, in the per-cell file and the merged library} -body {
    set libs [write_and_merge [file join [scathe::env::cache_dir] tpl_custom] [list [inv_on_grid {12 50} {1 3 9}]]]
    set cellfile [file join [scathe::env::cache_dir] tpl_custom liberty R_TT_fresh_dc INVx1.lib]
    set lib [lindex $libs 0]
    set n [used_templates $lib]
    list [template_mismatches $cellfile] [template_mismatches $lib] [regexp {^delay_template_2x3_[0-9a-f]{8}$} $n] \
        [dict get [lib_templates $lib] templates $n index_1] [dict get [lib_templates $lib] templates $n index_2] [expr {[used_templates $cellfile] eq $n}]
} -result {{} {} 1 {12 50} {1 3 9} 1}

test writer-tpl-full-1 {a 7x7 table keeps the header's name (delay_template_7x7_x1 in INVBUF; delay, constraint and mpw 7x7 in SEQ) and adds no template} -body {
    set h [scathe::liberty::header [scathe::env::shipped_lib INVBUF RVT TT]]
    set tp [dict get $h templates delay_template_7x7_x1]
    set root [file join [scathe::env::cache_dir] tpl_full]
    file delete -force $root
    make_synthetic_tables [file join $root tables] DFFHQNx1 full
    set ts [list [inv_on_grid [dict get $tp index_1] [dict get $tp index_2]] [table_of [file join $root tables R_TT_fresh_dc DFFHQNx1.tcl]]]
    set libs [write_and_merge $root $ts]
    set out {}
    foreach lib [lsort $libs] {
        lappend out [file tail $lib] [template_mismatches $lib] [used_templates $lib] [regexp {scathe-templates-begin} [scathe::liberty::read_text $lib]]
    }
    set out
} -result {scathe_asap7_INVBUF_R_TT_fresh_dc.lib {} delay_template_7x7_x1 0 scathe_asap7_SEQ_R_TT_fresh_dc.lib {} {constraint_template_7x7 delay_template_7x7 mpw_constraint_template_7x7} 0}

test writer-tpl-merge-1 {merging cells of two grids (DFFHQNx1 and DHLx2 3x3, DFFLQx4 2x3 custom, ICGx2 7x7) keeps each grid's templates once each and the shipped ones; every table matches its template} -body {
    set root [file join [scathe::env::cache_dir] tpl_merge]
    file delete -force $root
    set tables [file join $root tables]
    make_synthetic_tables $tables {DFFHQNx1 DHLx2}
    set ts [lmap c {DFFHQNx1 DHLx2} { table_of [file join $tables R_TT_fresh_dc $c.tcl] }]
    make_synthetic_tables $tables DFFLQx4 {slews {12 50} loads {1 3 9}}
    lappend ts [table_of [file join $tables R_TT_fresh_dc DFFLQx4.tcl]]
    make_synthetic_tables $tables ICGx2 full
    lappend ts [table_of [file join $tables R_TT_fresh_dc ICGx2.tcl]]
    set lib [lindex [write_and_merge $root $ts] 0]
    set r [lib_templates $lib]
    set made [lsort [lmap n [dict keys [dict get $r templates]] { if {![regexp {_[0-9a-f]{8}$} $n]} continue; regsub {_[0-9a-f]{8}$} $n _H }]]
    set shipped [lmap n [used_templates $lib] { if {[regexp {_[0-9a-f]{8}$} $n]} continue; set n }]
    list [template_mismatches $lib] $made $shipped
} -result {{} {constraint_template_2x2_H constraint_template_3x3_H delay_template_2x3_H delay_template_3x3_H mpw_constraint_template_2x1_H mpw_constraint_template_3x1_H} {constraint_template_7x7 delay_template_7x7}}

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
# A set folder holding copies of per-cell files of the 3x3 build (liberty/R_TT_fresh_dc), each
# edited by the map EDITS {CELL {from to ...}}; -> the merge's error ID and message.
proc merge_edited {name edits} {
    set d [file join [scathe::env::cache_dir] $name R_TT_fresh_dc]
    file delete -force [file dirname $d]
    file mkdir $d
    dict for {cell map} $edits {
        set text [scathe::liberty::read_text [file join [dict get $::B root] liberty R_TT_fresh_dc $cell.lib]]
        set f [open [file join $d $cell.lib] w]; puts -nonewline $f [string map $map $text]; close $f
    }
    return [scathe_catch { scathe::libwriter::merge $d [file join [scathe::env::cache_dir] $name lib] }]
}
test writer-refuse-7 {merge refuses a per-cell file whose 3x3 table names the shipped 7x7 template, as a writer without grid templates wrote it (2026)} -body {
    set n [used_templates [dict get $::B inv_lib]]
    set r [merge_edited tpl_old [dict create INVx1 [list "cell_rise ($n)" "cell_rise (delay_template_7x7_x1)"]]]
    list [lindex $r 0] [string match "*cell_rise table*names template delay_template_7x7_x1*" [lindex $r 1]]
} -result {2026 1}
test writer-refuse-8 {merge refuses a template name defined with different indices in two per-cell files (2025); the same definition in both is merged once} -body {
    set n [lsearch -inline -glob [used_templates [dict get $::B seq_lib]] delay_template_*]
    set ok [merge_edited tpl_same [dict create DFFHQNx1 {} DFFLQx4 {}]]
    set lib [file join [scathe::env::cache_dir] tpl_same lib scathe_asap7_SEQ_R_TT_fresh_dc.lib]
    set bad [merge_edited tpl_conflict [dict create DFFHQNx1 {} DFFLQx4 [list "index_1 (\"10, 40, 160\");\n    index_2 (\"1.44, 5.76, 23.04\");\n  \}" "index_1 (\"10, 40, 161\");\n    index_2 (\"1.44, 5.76, 23.04\");\n  \}"]]]
    list [dict get [lib_templates $lib] templates $n count] [lindex $bad 0] [string match "*template $n is defined differently*" [lindex $bad 1]]
} -result {1 2025 1}
test writer-refuse-6 {merge refuses a .lib that write_liberty did not write (2021)} -setup {
    set d [file join [scathe::env::cache_dir] foreign R_TT_fresh_dc]
    file mkdir $d
    file copy -force [scathe::env::shipped_lib SEQ RVT TT] [file join $d X.lib]
} -body {
    lindex [scathe_catch { merge_liberty -in [file dirname $d] -out [file join [scathe::env::cache_dir] foreign_out] }] 0
} -result 2021

cleanupTests
