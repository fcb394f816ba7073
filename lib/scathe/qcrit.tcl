# Critical charge (Qcrit) of the storage nodes of sequential cells (issue 3).
#
# Per cell: storage nodes from storage_nodes.tcl. Per node, stored value (0/1) and clock phase
# (high/low): the state is written by clock edges with the data input held at DC
# (CLK 0 -> rise t1 -> fall t2 [-> rise t3 for phase high]), then a double-exponential strike
# current hits the node. Polarity follows physics: a node held high loses charge (n-drain
# strike: current out of the node), a node held low gains charge (p-drain strike).
# Criterion: the output (QN, Q or GCLK) is flipped throughout [strike + 10 tf, strike + 12 tf].
# Search: scathe::search::bisect from {0, ceiling}; the zero end is the no-strike reference
# deck (shared by every node of the same cell/phase/data/age, so a search costs the ceiling
# deck plus ceil(log2(ceiling/resolution)) steps = 1 + 13 decks at the defaults).
# Where the ceiling does not flip the output the result is "no upset up to <ceiling> fC".
#
# The schematic-to-extracted node mapping is checked here electrically: in every no-strike
# reference state each mapped extracted node must sit within 5% of VDD of the logic level of
# the schematic node (the schematic view is run with the same stimulus).

namespace eval scathe::qcrit {
    variable cfg
    array set cfg {}
    variable ceiling 80e-15
    variable resolution 0.01e-15
    variable clock_slew 10e-12
    # Output load 1 fF: under two INVx1 inputs (the shipped RVT TT INVx1 A pin is 0.62 fF).
    variable load 1e-15
    variable edge_gap 100e-12
    # Time from the last clock edge to the strike. Internal stack nodes settle slowly after the
    # edges: measured fresh Qcrit (fC) at settle 100 / 400 / 1000 ps: DFFHQNx1 SS stored 0
    # 2.490 / 2.510 / 2.510, stored 1 2.090 / 2.100 / 2.100; DHLx2 MH stored 0 2.236 / 2.246 /
    # 2.256, stored 1 1.855 / 1.865 / 1.865 (clock low). 400 ps is within one bisection step
    # of 1000 ps.
    variable settle 400e-12
    variable tstep 0.2e-12
    # Largest time step = tr. Measured on DFFHQNx1 at 3 fC, tr = 1 ps: the charge ngspice
    # delivers (qinj) is 0.02% off Q at tmax = tr, 0.003% at tr/4, 1.8% short at 5 tr; every
    # strike deck checks qinj against Q within qinj_tol. Qcrit at tr/4 vs tr: DFFHQNx1 MH
    # stored 1 clock high 1.377 vs 1.377 fC, SS stored 1 clock low 2.119 vs 2.109 fC (one
    # bisection step), at 4x the run time.
    variable tmax_per_tr 1.0
    variable op_tol 0.05
    variable qinj_tol 0.01
    # Start-up: no operating point. The supply and the high inputs ramp from 0 over
    # supply_ramp with `uic`, then the clock edges write the state. With an operating point
    # (.option noopiter) aged decks failed: "singular matrix" in gmin stepping (DFFHQNx1
    # schematic, 41 mV AC), NaN with gminsteps=20 (DHLx2, 77 mV DC). Convergence aid only:
    # the state is set by the clock edges either way.
    variable supply_ramp 20e-12
    variable first_edge 100e-12
    # Planted-fault switch for tests only: 1 reverses the strike polarity.
    variable reverse_polarity 0
    variable issued
    array set issued {}
}

# define CELL clock data output tie: what a Qcrit run needs to hold a cell's state.
# Pin names are compared without case: the kit's .cdl and .sp spell some differently
# (DFFASRHQNx1: RESETn in the schematic, RESETN in the extracted netlist).
proc scathe::qcrit::define {cell clock data output tie} {
    variable cfg
    set ports [string toupper [scathe::netlist::ports $cell]]
    set t [dict create]
    dict for {p l} $tie { dict set t [string toupper $p] $l }
    set named [string toupper [list $clock $data $output]]
    foreach p [concat $named [dict keys $t]] {
        if {$p ni $ports} {
            scathe_error 1601 "define_qcrit $cell: '$p' is not a port of the kit cell (ports: $ports)."
        }
    }
    foreach p $ports {
        if {$p in {VDD VSS} || $p in $named || [dict exists $t $p]} continue
        scathe_error 1602 "define_qcrit $cell: port '$p' is neither clock, data, output nor tied (-tie {$p 0|1})."
    }
    lassign $named clock data output
    set cfg($cell) [dict create clock $clock data $data output $output tie $t]
}

proc scathe::qcrit::config {cell} {
    variable cfg
    if {![info exists cfg($cell)]} {
        scathe_error 1603 "char_qcrit: no Qcrit definition for '$cell' (load cells/seq_qcrit.tcl or call define_qcrit)."
    }
    return $cfg($cell)
}

proc scathe::qcrit::tr {} { return $scathe::pulse::tr }
proc scathe::qcrit::tf {} { return $scathe::pulse::tf }
proc scathe::qcrit::pulse_text {} {
    return [format "tr = %g ps, tf = %g ps" [expr {[tr] * 1e12}] [expr {[tf] * 1e12}]]
}

# Times of one run for PHASE: clock edges (50% crossings), strike, sample points.
proc scathe::qcrit::times {phase} {
    variable edge_gap
    variable settle
    variable first_edge
    set t1 $first_edge
    set edges [list $t1 rise [expr {$t1 + $edge_gap}] fall]
    if {$phase eq "high"} { lappend edges [expr {$t1 + 2 * $edge_gap}] rise }
    set ts [expr {[lindex $edges end-1] + $settle}]
    set tf [tf]
    return [dict create edges $edges tstrike $ts tpre [expr {$ts - 2e-12}] \
        tcheck [expr {$ts + 10 * $tf}] tstop [expr {$ts + 12 * $tf}]]
}

# Age of a search: {dvt stress devices}; applied by with_age around deck building.
proc scathe::qcrit::current_age {} {
    return [list [scathe::age::get dvt] [scathe::age::get stress] [scathe::age::get devices]]
}

proc scathe::qcrit::with_age {age script} {
    set saved [array get scathe::age::state]
    lassign $age dvt stress devices
    set scathe::age::state(dvt) $dvt
    set scathe::age::state(stress) $stress
    set scathe::age::state(devices) $devices
    set scathe::age::state(source) [expr {$dvt == 0 ? "fresh" : "dVth"}]
    set code [catch {uplevel 1 $script} res opts]
    array set scathe::age::state $saved
    return -options $opts $res
}

proc scathe::qcrit::age_tag {age} {
    lassign $age dvt stress devices
    if {$dvt == 0} { return fresh }
    set t [format "%s%gmV" $stress [expr {round($dvt * 1e4) / 10.0}]]
    if {$devices ne "p"} { append t "_${devices}dev" }
    return $t
}

proc scathe::qcrit::mname {node} { return "v_[string tolower [regsub -all {[^A-Za-z0-9_]} $node _]]" }

# Node that ngspice sees for a DUT-internal node (flattened subcircuit name).
proc scathe::qcrit::inner {node} { return "xdut.[string tolower $node]" }

# deck CELL PHASE DATA VIEW AGE ?STRIKE? -> deck text. STRIKE: dict node q polarity (n|p).
proc scathe::qcrit::deck {cell phase data view age {strike {}}} {
    variable clock_slew
    variable load
    variable tstep
    variable tmax_per_tr
    variable supply_ramp
    set c [config $cell]
    set nl [scathe::netlist::prepare $cell -view $view]
    set vdd [scathe::corner::voltage]
    set tm [times $phase]
    set inputs {}
    set ramp [format "PWL(0 0 %.6g %.6g)" $supply_ramp $vdd]
    set ports {}
    foreach p [dict get $nl ports] {
        set p [string toupper $p]
        if {$p eq "VDD"} { lappend ports vdd
        } elseif {$p eq "VSS"} { lappend ports vss
        } elseif {$p eq [dict get $c clock]} { lappend ports clk
        } elseif {$p eq [dict get $c output]} { lappend ports out
        } elseif {$p eq [dict get $c data]} {
            lappend ports in_$p
            lappend inputs "V_$p in_$p 0 [expr {$data ? $ramp : 0}]"
        } else {
            lappend ports in_$p
            lappend inputs "V_$p in_$p 0 [expr {[dict get $c tie $p] ? $ramp : 0}]"
        }
    }
    set meas {}
    foreach sn [scathe::snodes::find $cell] {
        set probe [expr {$view eq "schematic" ? [dict get $sn node] : [dict get $sn ext_n]}]
        lappend meas ".meas tran [mname [dict get $sn node]] find v([inner $probe]) at=[format %.6g [dict get $tm tpre]]"
    }
    with_age $age {
        set v [scathe::deck::common \
            "qcrit $cell phase $phase [dict get $c data]=$data view $view | strike [pulse_text] [expr {[llength $strike] ? "[dict get $strike node] [format %.6g [expr {[dict get $strike q] * 1e15}]] fC" : "none"}]" \
            [list [dict get $nl path]]]
    }
    dict set v PWL_VDD $ramp
    dict set v PWL_CLK [scathe::stim::pwl 0 [dict get $tm edges] $clock_slew $vdd]
    dict set v INPUT_SOURCES [join $inputs \n]
    dict set v DUT_PORTS [join $ports " "]
    dict set v SUBCKT [dict get $nl subckt]
    dict set v LOAD [format %.6g $load]
    dict set v TSTRIKE [format %.6g [dict get $tm tstrike]]
    dict set v TSTEP [format %.6g $tstep]
    dict set v TSTOP [format %.6g [dict get $tm tstop]]
    dict set v TMAX [format %.6g [expr {$tmax_per_tr * [tr]}]]
    dict set v TPRE [format %.6g [dict get $tm tpre]]
    dict set v TCHECK [format %.6g [dict get $tm tcheck]]
    dict set v NODE_MEASURES [join $meas \n]
    dict set v STRIKE [expr {[llength $strike] ? [strike_block $strike $tm] : "* no strike: reference run (Q = 0)"}]
    return [scathe::deck::fill qcrit_cell $v]
}

proc scathe::qcrit::strike_block {strike tm} {
    variable reverse_polarity
    set node [inner [dict get $strike node]]
    set q [dict get $strike q]
    set out [expr {[dict get $strike polarity] eq "n"}]
    if {$reverse_polarity} { set out [expr {!$out}] }
    if {$out} {
        # Charge leaves the node: current node -> ground through the source, then the ammeter.
        set ends [list $node sk sk 0]
        set pol "n-drain strike: charge removed from a node held high"
    } else {
        set ends [list sk $node 0 sk]
        set pol "p-drain strike: charge added to a node held low"
    }
    if {$reverse_polarity} { append pol " (PLANTED FAULT: polarity reversed)" }
    lassign $ends ifrom ito vplus vminus
    return [scathe::deck::fill qcrit_strike [dict create \
        Q_FC [format %.6g [expr {$q * 1e15}]] NODE $node POLARITY $pol \
        IAMP [format %.9g [expr {$q / ([tf] - [tr])}]] TSTRIKE [format %.6g [dict get $tm tstrike]] \
        TR [format %.6g [tr]] TF [format %.6g [tf]] TSTOP [format %.6g [dict get $tm tstop]] \
        I_FROM $ifrom I_TO $ito V_PLUS $vplus V_MINUS $vminus]]
}

proc scathe::qcrit::deck_path {deck} {
    return [file join [scathe::env::cache_dir] decks [scathe::cache::key $deck].sp]
}

# ---- reference (no-strike) runs and the operating-point check of the node mapping ----------

# references CELLS AGES -> dict {cell phase data view age} -> measures; runs one batch and
# checks every mapped extracted node against the schematic node's logic level.
proc scathe::qcrit::references {cells ages} {
    variable op_tol
    set keys {}
    set decks {}
    foreach cell $cells {
        foreach age $ages {
            foreach phase {high low} {
                foreach data {0 1} {
                    foreach view {schematic extracted} {
                        lappend keys [list $cell $phase $data $view $age]
                        lappend decks [deck $cell $phase $data $view $age]
                    }
                }
            }
        }
    }
    set res [scathe::run::batch $decks "qcrit reference states"]
    set out [dict create]
    foreach k $keys m $res { dict set out $k $m }
    set vdd [scathe::corner::voltage]
    set i 0
    foreach k $keys {
        lassign $k cell phase data view age
        if {$view ne "extracted"} { incr i; continue }
        set ms [dict get $out [lreplace $k 3 3 schematic]]
        set me [dict get $out $k]
        foreach sn [scathe::snodes::find $cell] {
            set n [mname [dict get $sn node]]
            set lvl [expr {[dict get $ms $n] > $vdd / 2 ? $vdd : 0.0}]
            set ve [dict get $me $n]
            if {abs($ve - $lvl) > $op_tol * $vdd} {
                scathe_error 1604 [format "storage-node mapping check failed: %s node %s (extracted %s, node %s) = %.4f V but the schematic node is at logic %d (%.4f V) in phase %s, %s=%d, %s; decks %s and %s" \
                    $cell [dict get $sn node] [dict get $sn ext] [dict get $sn ext_n] $ve [expr {$lvl > 0}] [dict get $ms $n] \
                    $phase [dict get [config $cell] data] $data [age_tag $age] \
                    [deck_path [lindex $decks $i]] [deck_path [lindex $decks [expr {$i - 1}]]]]
            }
        }
        set po [expr {[dict get $ms vout_pre] > $vdd / 2}]
        set pe [expr {[dict get $me vout_pre] > $vdd / 2}]
        if {$po != $pe} {
            scathe_error 1605 "qcrit: $cell output differs between schematic and extracted views before the strike (phase $phase, data $data, [age_tag $age]); deck [deck_path [lindex $decks $i]]"
        }
        incr i
    }
    return $out
}

# ---- searches ---------------------------------------------------------------------------------

# Searches (one per cell, node, state, phase, age) from the reference runs.
proc scathe::qcrit::plan {cells ages refs {only_nodes {}} {states {0 1}} {phases {high low}}} {
    variable ceiling
    set vdd [scathe::corner::voltage]
    set out {}
    foreach cell $cells {
        foreach sn [scathe::snodes::find $cell] {
            set node [dict get $sn node]
            # -nodes takes node names (every cell) or CELL/NODE.
            if {[llength $only_nodes] && $node ni $only_nodes && "$cell/$node" ni $only_nodes} continue
            foreach phase $phases {
                foreach state $states {
                    foreach age $ages {
                        set data ""
                        foreach d {0 1} {
                            set m [dict get $refs [list $cell $phase $d extracted $age]]
                            if {([dict get $m [mname $node]] > $vdd / 2) == $state && $data eq ""} { set data $d }
                        }
                        set s [dict create cell $cell node $node partner [dict get $sn partner] \
                            ext [dict get $sn ext] phase $phase state $state age $age data $data \
                            polarity [expr {$state ? "n" : "p"}] \
                            strike_node [dict get $sn [expr {$state ? "ext_n" : "ext_p"}]] \
                            name "$cell/$node stored $state clock $phase [age_tag $age]" \
                            lo 0.0 hi $ceiling]
                        lappend out $s
                    }
                }
            }
        }
    }
    return $out
}

# make_deck S X: the no-strike reference deck at X = 0, else the strike deck.
proc scathe::qcrit::make_deck {s x} {
    variable issued
    if {$x <= 0} {
        set d [deck [dict get $s cell] [dict get $s phase] [dict get $s data] extracted [dict get $s age]]
    } else {
        set d [deck [dict get $s cell] [dict get $s phase] [dict get $s data] extracted [dict get $s age] \
            [dict create node [dict get $s strike_node] q $x polarity [dict get $s polarity]]]
    }
    dict set issued([dict get $s name]) $x $d
    return $d
}

# The deck of search S whose charge is nearest Q (for error messages).
proc scathe::qcrit::issued_path {s q} {
    variable issued
    set best ""
    set bd Inf
    dict for {x d} $issued([dict get $s name]) {
        if {abs($x - $q) < $bd} { set bd [expr {abs($x - $q)}]; set best $d }
    }
    return [deck_path $best]
}

# judge S MEASURES -> 1 when the output is flipped throughout the check window.
proc scathe::qcrit::judge {s m} {
    set vdd [scathe::corner::voltage]
    set q [expr {[dict exists $m qinj] ? abs([dict get $m qinj]) : 0.0}]
    set pre [expr {[dict get $m vout_pre] > $vdd / 2}]
    set lo [dict get $m vout_min]
    set hi [dict get $m vout_max]
    set name [dict get $s name]
    if {$pre ? ($hi < $vdd / 2) : ($lo > $vdd / 2)} {
        set flip 1
    } elseif {$pre ? ($lo > $vdd / 2) : ($hi < $vdd / 2)} {
        set flip 0
    } else {
        scathe_error 1606 [format "qcrit %s: output neither held nor flipped over [strike+10tf, end] (min %.4f V, max %.4f V) at %.4g fC; deck %s" \
            $name $lo $hi [expr {$q * 1e15}] [issued_path $s $q]]
    }
    return $flip
}

# Check that ngspice delivered the charge asked for (catches a unit or amplitude slip).
proc scathe::qcrit::check_charge {s x m} {
    variable qinj_tol
    if {$x <= 0} return
    set q [expr {abs([dict get $m qinj])}]
    if {abs($q - $x) > $qinj_tol * $x} {
        scathe_error 1607 [format "qcrit %s: strike delivered %.6g fC, asked %.6g fC (tolerance %g%%); deck %s" \
            [dict get $s name] [expr {$q * 1e15}] [expr {$x * 1e15}] [expr {$qinj_tol * 100}] [issued_path $s $x]]
    }
}

proc scathe::qcrit::judge_checked {s m} {
    if {[dict exists $m qinj]} {
        # The deck's charge is the one issued nearest the delivered charge.
        variable issued
        set q [expr {abs([dict get $m qinj])}]
        set bx ""
        dict for {x d} $issued([dict get $s name]) {
            if {$bx eq "" || abs($x - $q) < abs($bx - $q)} { set bx $x }
        }
        check_charge $s $bx $m
    }
    return [judge $s $m]
}

# run SEARCHES -> searches with result keys: status upset|no_upset|unreachable, qcrit (C) or "",
# decks (new strike decks this search used: ceiling deck + bisection steps).
proc scathe::qcrit::run {searches resolution label} {
    variable ceiling
    set todo {}
    set out {}
    set decks {}
    foreach s $searches {
        if {[dict get $s data] eq ""} { continue }
        lappend todo $s
        lappend decks [make_deck $s [dict get $s hi]]
    }
    set res [scathe::run::batch $decks "$label (ceiling [format %g [expr {$ceiling * 1e15}]] fC)"]
    set upset {}
    set none {}
    foreach s $todo m $res {
        check_charge $s [dict get $s hi] $m
        if {[judge $s $m]} { lappend upset $s } else { lappend none $s }
    }
    set found {}
    if {[llength $upset]} {
        set found [scathe::search::bisect $upset scathe::qcrit::make_deck scathe::qcrit::judge_checked $resolution $label 60 1]
    }
    set byname [dict create]
    foreach s $found {
        dict set s status upset
        dict set s qcrit [dict get $s x]
        dict set s decks [expr {1 + [dict get $s iterations]}]
        dict set byname [dict get $s name] $s
    }
    foreach s $none {
        dict set s status no_upset
        dict set s qcrit ""
        dict set s decks 1
        dict set byname [dict get $s name] $s
    }
    foreach s $searches {
        if {[dict exists $byname [dict get $s name]]} {
            lappend out [dict get $byname [dict get $s name]]
        } else {
            dict set s status unreachable
            dict set s qcrit ""
            dict set s decks 0
            lappend out $s
        }
    }
    return $out
}

# verify ROWS RES -> list of {name q flips_above flips_below}: direct runs at Qcrit +- 2 res
# (the independent check of every reported value; rows without a Qcrit are skipped).
proc scathe::qcrit::verify {rows res} {
    set decks {}
    set keep {}
    foreach r $rows {
        if {[dict get $r status] ne "upset"} continue
        set q [dict get $r qcrit]
        set a [expr {$q + 2 * $res}]
        set b [expr {max(0.0, $q - 2 * $res)}]
        lappend decks [make_deck $r $a] [make_deck $r $b]
        lappend keep [list $r $a $b]
    }
    set res [scathe::run::batch $decks "qcrit independent check (Qcrit +- 2 x resolution)"]
    set out {}
    set i 0
    foreach k $keep {
        lassign $k r a b
        set ma [lindex $res $i]
        set mb [lindex $res [expr {$i + 1}]]
        incr i 2
        check_charge $r $a $ma
        check_charge $r $b $mb
        lappend out [list [dict get $r name] [dict get $r qcrit] [judge $r $ma] [judge $r $mb]]
    }
    return $out
}
