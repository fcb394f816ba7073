# Reference: what a library engineer reading the morning answer (report_ageing) needs, read off
# the answer's own text: columns aligned under their headers (also with the 77 mV rows' wider
# changes), every abbreviation and every "-" explained in a legend, numbers to the resolution they
# were found with (clock-to-output 0.01 ps and 0.1%, setup/hold/min_pulse_width to the 0.05 ps
# search step and a % to 1% where a step is over 0.1% of the value, Qcrit 0.01 fC and its change
# to 1% for a step of 0.5%), the shipped value beside the fresh one, and for each of the seven
# cells the arcs measured with the levels held. Synthetic values through the report's own
# formatter and the search's own loop; no ngspice (the real runs: ci_sample.test, morning).
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache report
load_cells

# Rows as report_ageing collects them: {label dVth_mV values} (s), keys of ageing_report::measure.
proc synth_rows {} {
    set out {}
    foreach {label mv cr cf sr sf hr hf mh ml} {
        fresh 0 58.4012 57.8 9.5149 0.9321 -4.1511 12.7488 36.7511 24.8012
        {22mV DC} 22 61.3177 59.96 9.8333 1.5512 -4.2 12.3 37.9 26.2
        {77mV AC} 68.5994 120.5533 65.77 10.7911 3.4049 -4.5012 11.0 40.1 29.9
    } {
        set v {}
        foreach k {clock_rise clock_fall setup_rise setup_fall hold_rise hold_fall mpw_rise mpw_fall} x [list $cr $cf $sr $sf $hr $hf $mh $ml] {
            dict set v $k [expr {$x * 1e-12}]
        }
        lappend out [list $label $mv $v]
    }
    return $out
}
proc synth_shipped {} {
    return [dict create clock_rise 56.75e-12 clock_fall 55.64e-12 setup_rise 10.0e-12 setup_fall 3.15e-12 \
        hold_rise -3.55e-12 hold_fall 12.45e-12 mpw_rise 35.4e-12 mpw_fall 28.1e-12]
}
# A char_qcrit-shaped result: SS storing 1, clock high (no upset) and low, fresh and two ages.
proc synth_qcrit {} {
    set meta [dict create tr_ps 1 tf_ps 50 resolution_fC 0.01 ceiling_fC 80.0 qs_fC 1]
    set rows {}
    foreach {phase age status q ch serr} {
        high fresh no_upset "" "" ""
        high dc22mV no_upset "" "" ""
        low fresh upset 2.1 "" ""
        low dc22mV upset 2.0512 -2.326 1.0501
        low ac77mV upset 1.9243 -8.367 1.1922
    } {
        lappend rows [dict create node SS phase $phase age $age status $status qcrit_fC $q change_pct $ch serr $serr ceiling_fC 80.0]
    }
    return [dict create meta $meta rows $rows]
}
proc report {} {
    reset_scathe
    scathe::ageing_report::text DFFHQNx1 D 20e-12 1.44e-15 [scathe::ageing_report::arcs DFFHQNx1 D] [synth_rows] [synth_shipped] [synth_qcrit]
}
# Lines of the report from the one starting with HEAD up to the first legend line (two spaces).
proc block {text head} {
    set lines [split $text \n]
    set i [lsearch -glob $lines "$head*"]
    set out {}
    foreach l [lrange $lines $i end] {
        if {[string match "  *" $l] || $l eq ""} break
        lappend out $l
    }
    return $out
}
# Column right edges of a line: the positions where a non-blank is followed by a blank or the end.
proc right_edges {line} {
    set out {}
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        if {[string index $line $i] ne " " && ($i == $n - 1 || [string index $line [expr {$i + 1}]] eq " ")} { lappend out $i }
    }
    return $out
}

# Both timing blocks (header "age ..."), fresh/shipped/aged rows: numbers right-aligned under ps, d ps, d%.
proc misaligned {b} {
    # Two-word headers count as one column.
    set head [right_edges [string map {"d ps" "d_ps" "dVth mV" "dVth_mV"} [lindex $b 0]]]
    set bad {}
    foreach l [lrange $b 1 end] {
        # The age label ("22mV DC") is two words: compare the numeric columns only.
        if {[lrange [right_edges $l] end-12 end] ne [lrange $head end-12 end]} { lappend bad $l }
    }
    return $bad
}
test report-align-1 {both timing blocks: every row right-aligned under ps, d ps, d%, with a 77 mV row of +106.4%} -body {
    set r [report]
    set lines [split $r \n]
    set heads [lsearch -all -glob $lines "age *"]
    set out {}
    foreach i $heads {
        set b [block [join [lrange $lines $i end] \n] "age "]
        lappend out [llength $b] [misaligned $b]
    }
    list [llength $heads] $out [string match {*77mV AC*+106.4%*} $r]
} -result {2 {5 {} 5 {}} 1}

test report-align-2 {Qcrit table: every row right-aligned under its header} -body {
    set b [block [report] "node "]
    set head [right_edges [string map {"Qcrit fC" "Qcrit_fC"} [lindex $b 0]]]
    set bad {}
    foreach l [lrange $b 1 end] { if {[lrange [right_edges $l] end-2 end] ne [lrange $head end-2 end]} { lappend bad $l } }
    list [llength $b] $bad
} -result {6 {}}

test report-resolution-1 {clock-to-output to 0.01 ps and 0.1%; setup, hold, min_pulse_width rounded to the 0.05 ps step and % to 1%; no % of a value under 5 ps} -body {
    set r [report]
    list [regexp {22mV DC +22\.0 +61\.32 +\+2\.92 +\+5\.0% +59\.96 +\+2\.16 +\+3\.7% +9\.85 +\+0\.35 +\+4% +1\.55 +\+0\.60 +-\n} $r] \
         [regexp {fresh +0\.0 +-4\.15 +- +- +12\.75 +- +- +36\.75 +- +- +24\.80 +- +-\n} $r] \
         [regexp {22mV DC +22\.0 +-4\.20 +-0\.05 +- +12\.30 +-0\.45 +-4% +37\.90 +\+1\.15 +\+3% +26\.20 +\+1\.40 +\+6%\n} $r]
} -result {1 1 1}

test report-resolution-2 {Qcrit to 0.01 fC, its change to 1% (one 0.01 fC step is 0.5% of 2.1 fC), SERR to 0.01} -body {
    set r [report]
    list [regexp {SS +low +22mV DC +2\.05 +-2% +1\.05\n} $r] [regexp {SS +low +77mV AC +1\.92 +-8% +1\.19\n} $r] \
         [regexp {SS +high +fresh +no upset +- +-\n} $r]
} -result {1 1 1}

test report-shipped-1 {the shipped value stands in its own row above fresh, in both blocks, with no change columns} -body {
    set r [report]
    list [regexp {\nshipped +- +56\.75 +- +- +55\.64 +- +- +10\.00 +- +- +3\.15 +- +-\nfresh } $r] \
         [regexp {\nshipped +- +-3\.55 +- +- +12\.45 +- +- +35\.40 +- +- +28\.10 +- +-\nfresh } $r]
} -result {1 1}

test report-legend-1 {every abbreviation and the "-" are explained; the criteria take two lines} -body {
    set r [report]
    set out {}
    foreach {what pat} {
        SS {*SS: slave latch storage node*} clock {*clock: clock level during the strike (high: slave follows master; low: it holds)*}
        d% {*d ps, d%: change from fresh*} dVth {*dVth: the shift applied*} DC/AC {*DC/AC: stress ratio 1/0.5*}
        SERR {*SERR: soft-error rate against fresh, exp((Qcrit_fresh - Qcrit_aged)/Qs)*} Qs {*Qs = 1 fC, the charge scale*}
        rise/fall {*rise/fall: QN rising/falling*} {no upset} {*no upset: no flip up to 80 fC*}
        tr/tf {*time constants tr 1 ps, tf 50 ps*} high/low {*high/low: the clock pulse*}
        - {*-: no change to show*} shipped {*shipped: the kit's Liberty (asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib) at the same point*}
        resolution {*all three to 0.05 ps (search resolution)*} held {*Held: clock-to-output: no other input*}
    } { if {![string match $pat $r]} { lappend out $what } }
    set crit [lsearch -all -inline -glob [split $r \n] "*pushed out*"]
    list $out [llength $crit] [expr {[string length [lindex $crit 0]] <= 120}]
} -result {{} 1 1}

# Reference: cells/seq.tcl's arcs, read by hand for each cell: the clock arc, the data pin's
# setup/hold arcs with their -side levels, and the clock's min_pulse_width arc.
test report-arcs-1 {the morning answer's arcs for each of the seven cells: data pin, clock arc and held levels} -body {
    set out {}
    foreach cell {DFFHQNx1 DFFLQx4 DHLx2 DLLx1 ICGx2 SDFHx1 DFFASRHQNx1} {
        set pin [scathe::ageing_report::data_pin $cell]
        set a [scathe::ageing_report::arcs $cell $pin]
        set c [dict get $a clock]
        lappend out $cell $pin [dict get $c timing_type] [dict get $c to] [dict get $c side] \
            [dict get $a setup timing_type] [dict get $a hold timing_type] [expr {[dict get $a mpw] ne ""}]
    }
    set out
} -result {DFFHQNx1 D rising_edge QN {} setup_rising hold_rising 1 DFFLQx4 D falling_edge Q {} setup_falling hold_falling 1 DHLx2 D rising_edge Q {} setup_falling hold_falling 1 DLLx1 D falling_edge Q {} setup_rising hold_rising 1 ICGx2 ENA combinational GCLK {ENA 1 SE 0} setup_rising hold_rising 0 SDFHx1 D rising_edge QN {SE 0 SI 0} setup_rising hold_rising 1 DFFASRHQNx1 D rising_edge QN {RESETN 1 SETN 1} setup_rising hold_rising 1}

test report-arcs-2 {what is held is stated: SE of the scan flop, SETN/RESETN of the asynchronous flop, SE of the ICG} -body {
    list [scathe::ageing_report::held_text SDFHx1 [scathe::ageing_report::arcs SDFHx1 D]] \
         [scathe::ageing_report::held_text DFFASRHQNx1 [scathe::ageing_report::arcs DFFASRHQNx1 D]] \
         [scathe::ageing_report::held_text ICGx2 [scathe::ageing_report::arcs ICGx2 ENA]]
} -result {{clock-to-output: SE=0, SI=0; setup: SE=0, worst over SI at 0 and 1; hold: SE=0, worst over SI at 0 and 1; min_pulse_width: worst over SE, D, SI at 0 and 1 during the pulse} {clock-to-output: RESETN=1, SETN=1; setup: RESETN=1, SETN=1; hold: RESETN=1, SETN=1; min_pulse_width: RESETN=1, SETN=1, worst over D at 0 and 1 during the pulse} {clock-to-output: ENA=1, SE=0; setup: SE=0; hold: SE=0}}

test report-arcs-3 {a cell without a setup arc on the pin asked for is a user error naming it} -body {
    list [catch {scathe::ageing_report::arcs SDFHx1 CLK} m] $m
} -result {1 {Error 2601: report_ageing: SDFHx1 has no setup arc on pin 'CLK'.}}

# Reference: the shipped table read by another route (liberty::ref_table, the first matching group)
# and the kit's `when` groups of DFFHQNx1's min_pulse_width read off the file at 20 ps (rise 35.40
# with D, 28.08 with !D; fall 25.63 with D, 28.08 with !D): the worst of each is taken.
test report-shipped-2 {shipped values at the point: the clock arc bilinear at (slew, load), min_pulse_width the worst of the when groups} -body {
    reset_scathe
    set a [scathe::ageing_report::arcs DFFHQNx1 D]
    set s [scathe::ageing_report::shipped DFFHQNx1 $a 20e-12 1.44e-15]
    set path [scathe::libwriter::shipped_path SEQ R TT]
    set ref [scathe::liberty::ref_table $path DFFHQNx1_ASAP7_75t_R QN CLK rising_edge cell_rise]
    list [format %.4f [expr {[dict get $s clock_rise] * 1e12}]] [format %.4f [scathe::accuracy::interp $ref 20 1.44]] \
         [format %.2f [expr {[dict get $s mpw_rise] * 1e12}]] [format %.2f [expr {[dict get $s mpw_fall] * 1e12}]]
} -result {56.7494 56.7494 35.40 28.08}

test report-icg-1 {an ICG's answer: CLK->GCLK with ENA=1, SE=0 held, setup and hold of ENA, and no min_pulse_width columns} -body {
    reset_scathe
    set rows {}
    foreach {label mv c s h} {fresh 0 19.6 44.4 -20.7 {41mV DC} 41 20.83 49.45 -22.25} {
        lappend rows [list $label $mv [dict create clock_rise [expr {$c * 1e-12}] clock_fall [expr {$c * 1e-12}] \
            setup_rise [expr {$s * 1e-12}] setup_fall [expr {$s * 1e-12}] hold_rise [expr {$h * 1e-12}] hold_fall [expr {$h * 1e-12}]]]
    }
    set r [scathe::ageing_report::text ICGx2 ENA 20e-12 1.44e-15 [scathe::ageing_report::arcs ICGx2 ENA] $rows {} ""]
    list [string match "*Held: clock-to-output: ENA=1, SE=0; setup: SE=0; hold: SE=0\n*" $r] \
         [string match "*Clock-to-output (CLK->GCLK,*" $r] [string match "*(ICGx2 has no min_pulse_width arc)*" $r] \
         [string match "*min_pulse_width high*" $r] [regexp {\nshipped +- +none +- +- +none} $r] \
         [regexp {41mV DC +41\.0 +20\.83 +\+1\.23 +\+6\.3% +20\.83 +\+1\.23 +\+6\.3% +49\.45 +\+5\.05 +\+11%} $r]
} -result {1 1 1 0 1 1}

# report_ageing itself with its measurements stood in for (no ngspice): what it prints before the
# first deck, the file it writes and the line naming it.
test report-file-1 {report_ageing says what it measures before the first deck, writes the answer to a file and names it last, from the working folder} -setup {
    reset_scathe
    rename scathe::ageing_report::measure saved_measure
    proc scathe::ageing_report::measure {cell arcs slew load {progress ""}} {
        scathe::log::msg "measure called"
        set v {}
        foreach k {clock_rise clock_fall setup_rise setup_fall hold_rise hold_fall mpw_rise mpw_fall} { dict set v $k 10e-12 }
        return $v
    }
    set log [file join [scathe::env::cache_dir] morning.log]
    file delete $log
    set scathe::log::logfile $log
    # One file below the working folder (named from it), one outside it (named in full).
    set out [file join [scathe::env::cache_dir] morning_SDFHx1.md]
    set rel [string range $out [string length [pwd]/] end]
    set out2 [file join [file dirname [file normalize [info script]]] .. .. morning_outside_[pid].md]
    set out2 [file normalize $out2]
    file delete $out $out2
} -body {
    set r [report_ageing SDFHx1 -ages {41mV} -stress dc -file $out]
    set h [open $log]; set lines [lmap l [split [string trim [read $h]] \n] { regsub {^\S+ \S+ } $l "" }]; close $h
    set h [open $out]; set md [read $h]; close $h
    set r2 [report_ageing SDFHx1 -ages {41mV} -stress dc -file $out2]
    list [string match "report_ageing SDFHx1: clock-to-output, setup and hold of D, min_pulse_width at 2 ages;*" [lindex $lines 0]] \
         [expr {[lindex $lines end] eq "report_ageing SDFHx1: written $rel"}] \
         [expr {[lindex [split [string trim $r] \n] end] eq "Written: $rel"}] \
         [expr {[string first [string map [list "Written: $rel\n" ""] $r] $md] > 0}] \
         [expr {[lindex [split [string trim $r2] \n] end] eq "Written: $out2"}] [expr {[string index $rel 0] ne "/"}]
} -cleanup {
    set scathe::log::logfile ""
    rename scathe::ageing_report::measure {}
    rename saved_measure scathe::ageing_report::measure
    file delete $out2
} -result {1 1 1 1 1 1}

test report-file-2 {the default file is build/reports/morning_<cell>_<flavour>_<corner><conditions>.md} -body {
    reset_scathe
    set a [scathe::ageing_report::file_path ICGx2]
    set_corner -corner TT -flavour R -temp 150C
    set b [scathe::ageing_report::file_path ICGx2]
    reset_scathe
    list [lrange [file split $a] end-2 end] [file tail $b]
} -result {{build reports morning_ICGx2_R_TT.md} morning_ICGx2_R_TT_150C.md}

# The search's loop with a stand-in for the pool: each deck is the probe x, judged 1 above 0.37.
test report-progress-1 {a bisection with progress writes "step k of n, m of N searches still open" per step on stderr} -setup {
    rename scathe::run::batch saved_batch
    proc scathe::run::batch {decks {label ""}} { return [lmap d $decks {dict create x $d}] }
    set log [file join [scathe::env::cache_dir] progress.log]
    file delete $log
    set scathe::log::logfile $log
} -body {
    set searches [list [dict create name a lo 0.0 hi 1.0] [dict create name b lo 0.0 hi 0.5]]
    set r [scathe::search::bisect $searches {apply {{s x} {return $x}}} {apply {{s m} {expr {[dict get $m x] > 0.37}}}} 0.01 "qcrit test" 60 1]
    set h [open $log]; set lines [split [string trim [read $h]] \n]; close $h
    set steps [lmap l $lines { regsub {^\S+ \S+ } $l "" }]
    list [format %.2f [dict get [lindex $r 0] x]] [lindex $steps 0] [lindex $steps end] [llength $steps]
} -cleanup {
    set scathe::log::logfile ""
    rename scathe::run::batch {}
    rename saved_batch scathe::run::batch
} -result {0.38 {qcrit test: step 1 of 7, 2 of 2 searches still open} {qcrit test: step 7 of 7, 1 of 2 searches still open} 7}

cleanupTests
