# Independent measurement of delays (cell_rise, cell_fall), output transitions (rise_transition,
# fall_transition) and input pin capacitance (rise/fall_capacitance), for the checks of
# docs/CHECKS.md: decks written here by hand from an arc's Liberty meaning (its timing_type and
# timing_sense as given, never from cells/*.tcl), with their own timeline and .meas lines, over
# the kit plumbing of indep_common.tcl. Nothing here calls Scathe's deck, stimulus or measurement
# code. A wrong arc description (swapped edge or sense) still gives a number: the output edge that
# the stimulus produces is measured from the related edge the description names, which then lies a
# phase before the real cause (a large, wrong delay), or the word none when no output edge of that
# direction follows at all.

namespace eval indep::dly {}

# Phase of the hand timelines (s): two driver-waveform spans (the edge itself and room on either
# side of a data change at mid-phase), 150 ps for the cell to switch, 10 ps per fF of load for
# the output to settle (at 46 fF an x1 output swings in about 300 ps 10-90, well inside 610 ps).
proc indep::dly::gap {slew load} {
    lassign [indep::shape $slew rise] vs ts
    return [expr {150e-12 + 2.0 * [lindex $ts end] + 10e-12 * $load / 1e-15}]
}

proc indep::dly::other {dir} { return [expr {$dir eq "rise" ? "fall" : "rise"}] }

# Direction of the related pin's edge that, by the arc's description, causes an output edge in
# direction OUT: the clock's edge for rising_edge / falling_edge, else the timing_sense's (same
# direction for positive_unate, opposite for negative_unate, either for non_unate: "any").
proc indep::dly::cause {spec out} {
    switch -- [dict get $spec timing_type] {
        rising_edge { return rise }
        falling_edge { return fall }
        combinational - preset - clear {
            switch -- [dict get $spec timing_sense] {
                positive_unate { return $out }
                negative_unate { return [other $out] }
                non_unate { return any }
                default { error "indep: timing_sense [dict get $spec timing_sense] not understood" }
            }
        }
        default { error "indep: timing_type [dict get $spec timing_type] not measured here" }
    }
}

# Inputs of the cell that are neither the related pin nor named in LEVELS (driven by the timeline).
proc indep::dly::free_inputs {cell related levels} {
    set out {}
    foreach p [dict get [scathe::cells::get $cell] inputs] {
        if {$p ne $related && ![dict exists $levels $p]} { lappend out $p }
    }
    return $out
}

# Timeline of one arc -> dict: sources (pin -> PWL or level for indep::head), edges (the related
# pin's edges {time dir ...}, times at its input threshold), from (measuring starts at the first
# causing edge at or after this time), stop (s). G is the phase.
#
# combinational: the related pin rises at G, falls at 2G, rises at 3G; the others sit at their
#   levels. With the sense right each output edge follows its causing edge; with it swapped, the
#   named edge is followed first by the output edge of the NEXT input edge: delay + G.
# rising_edge / falling_edge: the clock starts before its named edge; named edges at (2k+1)G,
#   k = 0..3, the other edges G later; every free input (the data) starts 0 and toggles at mid-phase
#   before named edges 1..3, inside the phase ahead of the named edge (a latch is closed then when
#   the edge is its opening edge). Edges 1 and 2 capture 1 then 0, so the output makes one rise and
#   one fall after 3G whatever the cell's polarity. A flop given the wrong edge switches G after
#   the named edge (delay + G); a latch given the wrong edge follows its data in the phase before
#   the named edge, and the output edge found after 3G is measured from the named edge 1.5 G
#   before it.
# preset / clear: the related (asynchronous) pin starts at its inactive level as the sense says
#   (a preset/clear output rises/falls; the causing edge follows from the sense), is asserted at
#   3G and 9G and released at 6G and 12G. The cell's clock pulses (rise, fall G later) at G, 4G,
#   7G and 10G; the free data inputs hold 0 to 6.5G and 1 after. Clocking 0 (at G) then 1 (at 7G)
#   leaves the output opposite to the asserted value before one of the two assertions whatever
#   the cell's polarity, so the output edge after 3G is caused by an assertion (made with the
#   clock low). How the state was set is a condition Scathe's deck does not share (it presets
#   before it clears): DFFASRHQNx1's clear delay at 10 ps / 0.72 fF is 34.76 ps there, 34.88 ps
#   here, 35.30 ps with the data changed to 1 just before the assertion. With the sense swapped
#   the pin is held asserted where the deck thinks it inactive: the pulses at 4G and 10G (then
#   actually released) set the state, and the output edge comes with the pin's next edge, 3G
#   after the named one.
proc indep::dly::timeline {spec G} {
    set cell [dict get $spec cell]
    set rel [dict get $spec from]
    set levels [dict get $spec levels]
    set slew [dict get $spec slew]
    set type [dict get $spec timing_type]
    set src [dict create]
    dict for {p l} $levels { dict set src $p $l }
    switch -- $type {
        combinational {
            set edges [list $G rise [expr {2 * $G}] fall [expr {3 * $G}] rise]
            dict set src $rel [indep::pwl 0 $edges $slew]
            set from $G
            set stop [expr {4 * $G}]
        }
        rising_edge - falling_edge {
            set e [expr {$type eq "rising_edge" ? "rise" : "fall"}]
            set edges {}
            set data {}
            set d 0
            foreach k {0 1 2 3} {
                set t [expr {(2 * $k + 1) * $G}]
                if {$k > 0} {
                    set d [expr {!$d}]
                    lappend data [expr {$t - 0.5 * $G}] [expr {$d ? "rise" : "fall"}]
                }
                lappend edges $t $e [expr {$t + $G}] [other $e]
            }
            dict set src $rel [indep::pwl [expr {$e eq "rise" ? 0 : 1}] $edges $slew]
            foreach p [free_inputs $cell $rel $levels] { dict set src $p [indep::pwl 0 $data $slew] }
            set from [expr {3 * $G}]
            set stop [expr {9 * $G}]
        }
        preset - clear {
            set out [expr {$type eq "preset" ? "rise" : "fall"}]
            set a [cause $spec $out]
            if {$a eq "any"} { set a fall }
            set edges {}
            foreach k {3 6 9 12} d [list $a [other $a] $a [other $a]] { lappend edges [expr {$k * $G}] $d }
            dict set src $rel [indep::pwl [expr {$a eq "rise" ? 0 : 1}] $edges $slew]
            set clk [dict get [scathe::cells::get $cell] clock]
            if {$clk eq "" || $clk eq $rel} { error "indep: $cell has no clock pin to set the state before its $type arc" }
            if {![dict exists $levels $clk]} {
                set ck {}
                foreach k {1 4 7 10} { lappend ck [expr {$k * $G}] rise [expr {($k + 1) * $G}] fall }
                dict set src $clk [indep::pwl 0 $ck $slew]
                foreach p [free_inputs $cell $rel $levels] {
                    if {$p ne $clk} { dict set src $p [indep::pwl 0 [list [expr {6.5 * $G}] rise] $slew] }
                }
            } else {
                # LEVELS name the clock's (and data's) level during the assertions: the clock
                # rises at G and 7G (capturing data 0, then 1) and stays high through the next
                # assertion (falling at 6.5G and 12.5G) or falls G after rising; each data input
                # given a level moves to it 1.5G after the capture and back before the next one.
                set hi [dict get $levels $clk]
                set ck [list $G rise [expr {($hi ? 6.5 : 2) * $G}] fall [expr {7 * $G}] rise [expr {($hi ? 12.5 : 8) * $G}] fall]
                dict set src $clk [indep::pwl 0 $ck $slew]
                foreach p [dict get [scathe::cells::get $cell] inputs] {
                    if {$p eq $clk || $p eq $rel} continue
                    if {![dict exists $levels $p]} {
                        dict set src $p [indep::pwl 0 [list [expr {6.5 * $G}] rise] $slew]
                        continue
                    }
                    set l [dict get $levels $p]
                    set e [expr {$l ? [list [expr {2.5 * $G}] rise] : [list [expr {6.5 * $G}] rise [expr {8.5 * $G}] fall]}]
                    dict set src $p [indep::pwl 0 $e $slew]
                }
            }
            set from [expr {3 * $G}]
            set stop [expr {13 * $G}]
        }
        default { error "indep: timing_type $type not measured here" }
    }
    return [dict create sources $src edges $edges from $from stop $stop]
}

# First edge of direction DIR (or any) in EDGES at or after time T; "" if none.
proc indep::dly::first_edge {edges dir t} {
    foreach {te d} $edges {
        if {$te >= $t - 1e-15 && ($dir eq "any" || $d eq $dir)} { return $te }
    }
    return ""
}

# Latest edge of direction DIR (or any) in EDGES at or before time T; "" if none.
proc indep::dly::last_edge {edges dir t} {
    set out ""
    foreach {te d} $edges {
        if {$te <= $t && ($dir eq "any" || $d eq $dir)} { set out $te }
    }
    return $out
}

# Deck of one SPEC -> dict deck TEXT, plan (what values needs to turn measures into seconds).
# Per table: the output's first crossing in the table's direction after the first causing edge
# at or after the timeline's start (.meas WHEN ... TD), at the output threshold (cell_*) or at
# both slew thresholds (*_transition), all optional (no crossing: none). Trapezoidal rule, 1 ps
# step: DFFLQx4's rise_transition at 10 ps / 0.72 fF is 9.50 ps so, 9.41 ps at 0.25 ps (either
# rule), and 9.58 ps with Gear at 1 ps (Scathe's sequential decks); delays move under 0.01 ps.
proc indep::dly::deck {spec} {
    set cell [dict get $spec cell]
    set out [string tolower [dict get $spec to]]
    set slew [dict get $spec slew]
    set load [dict get $spec load]
    set G [gap $slew $load]
    set tl [timeline $spec $G]
    set meas {}
    set plan {}
    foreach tab [dict get $spec tables] {
        switch -- $tab {
            cell_rise - rise_transition { set o rise }
            cell_fall - fall_transition { set o fall }
            default { error "indep: table $tab not measured here" }
        }
        set c [cause $spec $o]
        set td [first_edge [dict get $tl edges] $c [dict get $tl from]]
        dict set plan $tab [list $o $c $td]
        if {$td eq ""} continue
        set when "WHEN v($out)=%.6g [string toupper $o]=1 TD=[format %.6e $td]"
        if {[string match cell_* $tab]} {
            lappend meas ".meas tran x_$tab [format $when [indep::th output_threshold_pct_$o]]"
        } else {
            lappend meas ".meas tran lo_$tab [format $when [indep::th slew_lower_threshold_pct_$o]]"
            lappend meas ".meas tran hi_$tab [format $when [indep::th slew_upper_threshold_pct_$o]]"
        }
    }
    set names [lmap m $meas {lindex $m 2}]
    set txt [indep::head "delay $cell [dict get $spec from]->[dict get $spec to] [dict get $spec timing_type] [dict get $spec timing_sense] slew [expr {$slew * 1e12}]ps load [expr {$load * 1e15}]fF {[dict get $spec levels]}" \
        $cell [dict get $tl sources]]
    append txt [format "C_load %s 0 %.6g\n" $out $load]
    append txt [indep::tail 1e-12 [dict get $tl stop] $meas $names]
    return [dict create deck $txt plan $plan edges [dict get $tl edges]]
}

# Measures of one deck -> dict table -> seconds or none. A delay is taken from the latest causing
# edge at or before the output crossing (the causing edge itself when the description is right).
# A transition is the time between the slew thresholds divided by slew_derate_from_library
# (Liberty: a library transition times the derate is the time between the slew thresholds).
proc indep::dly::values {d m} {
    set der [dict get [scathe::corner::header] slew_derate_from_library]
    set res {}
    dict for {tab p} [dict get $d plan] {
        lassign $p o c td
        set v none
        if {$td ne ""} {
            if {[string match cell_* $tab]} {
                set x [dict get $m x_$tab]
                if {$x ne "failed"} { set v [expr {$x - [last_edge [dict get $d edges] $c $x]}] }
            } else {
                set lo [dict get $m lo_$tab]
                set hi [dict get $m hi_$tab]
                if {$lo ne "failed" && $hi ne "failed"} {
                    set v [expr {abs($hi - $lo) / $der}]
                }
            }
        }
        dict set res $tab $v
    }
    return $res
}

# indep::delays SPECS -> list (one per SPEC) of dicts table -> seconds or none. One deck per SPEC,
# all in one batch. SPEC: cell from to timing_type timing_sense levels slew (s) load (F) tables.
proc indep::delays {specs} {
    set ds [lmap s $specs {indep::dly::deck $s}]
    set ms [indep::run [lmap d $ds {dict get $d deck}] "delays"]
    return [lmap d $ds m $ms {indep::dly::values $d $m}]
}

# Sense resistor of the pin-capacitance decks (ohm): its RC with a pin of ~1 fF is 1 fs, so the
# pin's waveform is the driver's; the drop (~35 uV at 10 ps) is a difference of node voltages
# held in double precision.
set indep::dly::rsense 1.0

# Smallest load of the header's delay grid (F): the load Scathe's pin-capacitance decks put on
# the outputs (index_2 of a template whose variable_2 is total_output_net_capacitance).
proc indep::dly::min_load {} {
    set h [scathe::corner::header]
    set m ""
    dict for {n t} [dict get $h templates] {
        if {[dict exists $t variable_2] && [dict get $t variable_2] eq "total_output_net_capacitance"} {
            foreach x [dict get $t index_2] { if {$m eq "" || $x < $m} { set m $x } }
        }
    }
    if {$m eq ""} { error "indep: the header has no delay template with a load index" }
    return [expr {$m * [scathe::liberty::cap_scale $h]}]
}

# Pin-capacitance deck: the pin rises at G and falls at 2G, driven through the sense resistor
# (its source on node <pin>_drv); every output loaded by the grid's smallest load; the other
# inputs at their levels. The charge of one edge is the integral of the resistor's voltage drop
# over R, from the edge's start to its end (the driver waveform's span), a measure of the charge
# that does not read the source's branch current. Gear integration: the 1 fs RC at the pin is
# far stiffer than any step, and the trapezoidal rule rings on such a node.
proc indep::dly::cap_deck {spec} {
    set cell [dict get $spec cell]
    set pin [dict get $spec pin]
    set slew [dict get $spec slew]
    set n [string tolower $pin]
    set G [gap $slew 0]
    set src [dict get $spec levels]
    dict set src $pin [indep::pwl 0 [list $G rise [expr {2 * $G}] fall] $slew]
    set txt [indep::head "pin cap $cell $pin slew [expr {$slew * 1e12}]ps {[dict get $spec levels]}" $cell $src]
    if {![regsub -line "^V_$pin $n 0 " $txt "V_$pin ${n}_drv 0 " txt]} { error "indep: no source line for $pin" }
    append txt [format "R_sense %s_drv %s %g\n.option method=gear\n" $n $n $indep::dly::rsense]
    foreach o [dict get [scathe::cells::get $cell] outputs] {
        append txt [format "C_load_%s %s 0 %.6g\n" $o [string tolower $o] [min_load]]
    }
    set meas {}
    foreach dir {rise fall} tc [list $G [expr {2 * $G}]] {
        lassign [indep::shape $slew $dir] vs ts
        set t0 [expr {$tc - [indep::to_threshold $slew $dir]}]
        lappend meas [format ".meas tran q_%s INTEG par('(v(%s_drv)-v(%s))/%g') FROM=%.6e TO=%.6e" \
            $dir $n $n $indep::dly::rsense $t0 [expr {$t0 + [lindex $ts end]}]]
    }
    append txt [indep::tail 0.5e-12 [expr {3 * $G}] $meas]
    return $txt
}

# indep::pin_caps SPECS -> list of dicts {rise F fall F}: the charge over one rising / falling
# driver-waveform edge of the pin divided by VDD. SPEC: cell pin levels (every other input) slew.
# One deck per SPEC, all in one batch. Against Scathe's integral of the source current, per level
# set at 10 ps (DFFHQNx1 CLK and D, DFFASRHQNx1 RESETN and CLK): within 0.03%.
proc indep::pin_caps {specs} {
    set ms [indep::run [lmap s $specs {indep::dly::cap_deck $s}] "pin caps"]
    set v [indep::vdd]
    return [lmap m $ms {dict create rise [expr {abs([dict get $m q_rise]) / $v}] fall [expr {abs([dict get $m q_fall]) / $v}]}]
}
