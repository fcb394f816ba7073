# Single-event transients on a path (calc_path -strike NET -charge Q).
#
# 1. The struck gate, characterised directly (templates/set_gate.sp): its path input held at the
#    level that gives the net its steady value, side inputs at their tie levels, the net's load
#    as CLOAD, and the double-exponential strike current of char_qcrit (templates/qcrit_strike.sp,
#    I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr/tf from set_pulse) into the output node.
#    A net held high is hit on its n-drain (charge removed: a 1-0-1 pulse), a net held low on
#    its p-drain (charge added: a 0-1-0 pulse). Tabulated over charge x load: 50% width, time of
#    the leading 50% crossing after the strike starts, 10-90% times of both edges.
# 2. Propagation stage by stage over the NLDM tables: the pulse's leading edge goes through the
#    arc with the leading edge's output direction, the trailing edge with the other, each at its
#    own input slew and the net's load for that direction:
#        W_out = W_in - d_lead + d_trail,  slews_out = the two transition tables.
#    Electrical masking: a stage whose input pulse is narrower than its own delay for the
#    pulse's leading edge (W_in < d_lead) never lets its output reach 50%: the pulse dies there.
# 3. Latching at the capture flop: the pulse's value is captured when it holds from setup before
#    to hold after the capture edge: t_lead <= T_cap - setup(lead dir) and
#    t_lead + W_D >= T_cap + hold(trail dir). Over strike times this is a window of width
#    W_D - setup - hold (none when that is negative).

namespace eval scathe::setprop {
    variable tables
    array set tables {}
    # Default grids of the struck-gate table: charge (fC) and load (fF).
    variable charges {2 4 6 8 12 16 24 32 48 64}
    variable loads {0.72 1.44 2.88 5.76}
    # Smallest swing (fraction of VDD from the steady level) with which a pulse that crosses 50%
    # at the struck net still switches the next stage. Measured, not assumed: whole-path runs of
    # tests/cases/path_inv3.v (INVx1 -> INVx1, 1 fF wires, TT, fresh) over 6..12 fC on n1 gave
    # pulses dying at the next stage with swings of 54, 62, 58 and 66% and switching it with
    # 75, 79, 85 and 88% (70% itself: a 17 ps pulse at the next net that died one stage later).
    variable min_swing 0.70
}

proc scathe::setprop::polarity {level} {
    # Steady level 1: charge removed (n-drain strike), the pulse falls first.
    return [expr {$level ? "fall" : "rise"}]
}

# Strike block (templates/qcrit_strike.sp) into a node at tstrike, as char_qcrit fills it.
proc scathe::setprop::strike_block {node level q tstrike tstop} {
    set tr $scathe::pulse::tr
    set tf $scathe::pulse::tf
    if {$level} {
        set ends [list $node sk sk 0]
        set pol "n-drain strike: charge removed from a node held high"
    } else {
        set ends [list sk $node 0 sk]
        set pol "p-drain strike: charge added to a node held low"
    }
    lassign $ends ifrom ito vplus vminus
    return [scathe::deck::fill qcrit_strike [dict create \
        Q_FC [format %.6g [expr {$q * 1e15}]] NODE $node POLARITY $pol \
        IAMP [format %.9g [expr {$q / ($tf - $tr)}]] TSTRIKE [format %.6g $tstrike] \
        TR [format %.6g $tr] TF [format %.6g $tf] TSTOP [format %.6g $tstop] \
        I_FROM $ifrom I_TO $ito V_PLUS $vplus V_MINUS $vminus]]
}

# Deck of one struck-gate point. levels: dict input pin -> 0|1 (all inputs). q in C, load in F.
proc scathe::setprop::gate_deck {cell out levels q load} {
    set nl [scathe::netlist::prepare $cell]
    set vdd [scathe::corner::voltage]
    set c [scathe::cells::get $cell]
    set fn [dict get [dict get $c function] $out]
    set level [scathe::seqdeck::eval_bool $fn $levels]
    set lead [polarity $level]
    set trail [scathe::pathcalc::flip $lead]
    set ports {}
    foreach p [dict get $nl ports] {
        if {$p eq "VDD"} { lappend ports vdd } elseif {$p eq "VSS"} { lappend ports vss } elseif {$p eq $out} { lappend ports out } else { lappend ports in_$p }
    }
    set src {}
    dict for {p l} $levels { lappend src "V_$p in_$p 0 [expr {$l ? $vdd : 0}]" }
    set ts 50e-12
    set tf $scathe::pulse::tf
    # Long enough for the node to come back from the largest charge of the grid (64 fC pushes an
    # INVx1 output well past the rail; its recovery is set by the gate, not by tf).
    set tstop [expr {$ts + 12.0 * $tf + 600e-12 + 40e-12 * $load / 1e-15}]
    set v [scathe::deck::common [format "set_gate %s %s level %d Q %gfC load %gfF" $cell $out $level [expr {$q*1e15}] [expr {$load*1e15}]] [list [dict get $nl path]]]
    dict set v OPTIONS [scathe::seqdeck::options]
    dict set v SOURCES [join $src \n]
    dict set v DUT_PORTS [join $ports " "]
    dict set v SUBCKT [dict get $nl subckt]
    dict set v LOAD [format %.6g $load]
    dict set v STRIKE [strike_block out $level $q $ts $tstop]
    dict set v TSTEP 0.5p
    dict set v TSTOP [format %.6e $tstop]
    dict set v TMAX [format %.6g [expr {min(1e-12, 0.5 * $scathe::pulse::tr)}]]
    dict set v TSTRIKE [format %.6e $ts]
    dict set v TMEAS [format %.6e [expr {$ts - 2e-12}]]
    dict set v VHALF [format %.6g [expr {0.5 * $vdd}]]
    dict set v LEAD $lead
    dict set v TRAIL $trail
    set lo [expr {0.1 * $vdd}]
    set hi [expr {0.9 * $vdd}]
    dict set v LEAD_V0 [format %.6g [expr {$lead eq "fall" ? $hi : $lo}]]
    dict set v LEAD_V1 [format %.6g [expr {$lead eq "fall" ? $lo : $hi}]]
    dict set v EXT [expr {$lead eq "fall" ? "min" : "max"}]
    return [list [scathe::deck::fill set_gate $v] $ts]
}

# Values of one struck-gate run (ps, fF, fC; swing as a fraction of VDD). A pulse that never
# crosses 50% has width 0 and no edges (""). Edge slews are 10-90% times; when the pulse does
# not reach the far 10/90% level, twice its 10-50% time (what a ramp through those points gives).
proc scathe::setprop::point_values {m ts level} {
    set vdd [scathe::corner::voltage]
    set wf [dict get $m width_far]
    set d [dict create qinj [expr {abs([dict get $m qinj]) * 1e15}] \
        swing [expr {abs([dict get $m vext] - ($level ? $vdd : 0.0)) / $vdd}] \
        width_far [expr {$wf eq "failed" ? 0.0 : $wf * 1e12}]]
    if {[dict get $m width] eq "failed"} {
        return [dict merge $d [dict create width 0.0 tlead "" lead_slew "" trail_slew ""]]
    }
    dict set d width [expr {[dict get $m width] * 1e12}]
    dict set d tlead [expr {([dict get $m tlead] - $ts) * 1e12}]
    foreach e {lead trail} {
        set x [dict get $m ${e}_slew]
        if {$x eq "failed"} {
            set x [dict get $m ${e}_half]
            if {$x eq "failed"} { scathe_error 2404 "struck-gate run: the pulse crossed 50% but its $e edge has no 10-50% time within the run (width [dict get $m width] s)." }
            set x [expr {2.0 * $x}]
        }
        dict set d ${e}_slew [expr {$x * 1e12}]
    }
    return $d
}

set scathe::setprop::keys {width tlead lead_slew trail_slew swing width_far qinj}

# gate_table CELL OUT LEVELS CHARGES LOADS -> dict: level lead index_1 charges(fC) index_2 loads(fF)
# and one row-per-charge matrix for each of width tlead lead_slew trail_slew swing width_far qinj.
proc scathe::setprop::gate_table {cell out levels charges loads} {
    variable keys
    set decks {}
    set tss {}
    foreach q $charges {
        foreach l $loads {
            lassign [gate_deck $cell $out $levels [expr {$q * 1e-15}] [expr {$l * 1e-15}]] d ts
            lappend decks $d
            lappend tss $ts
        }
    }
    set res [scathe::run::batch $decks "set_gate $cell"]
    set c [scathe::cells::get $cell]
    set level [scathe::seqdeck::eval_bool [dict get [dict get $c function] $out] $levels]
    set t [dict create cell $cell out $out levels $levels level $level lead [polarity $level] \
        index_1 $charges index_2 $loads pulse [list tr $scathe::pulse::tr tf $scathe::pulse::tf]]
    foreach k $keys { set rows($k) {}; set row($k) {} }
    set i 0
    foreach m $res ts $tss {
        set v [point_values $m $ts $level]
        foreach k $keys { lappend row($k) [dict get $v $k] }
        incr i
        if {$i % [llength $loads] == 0} {
            foreach k $keys { lappend rows($k) $row($k); set row($k) {} }
        }
    }
    foreach k $keys { dict set t $k $rows($k) }
    return $t
}

# Pulse at (q fC, load fF) from the table: bilinear (as the delay tables) when the four corner
# points of the enclosing cell all cross 50% or none does; otherwise (the 50% threshold lies
# inside the cell, where width is not smooth) the struck gate is run at the point itself and
# that run is the table point used ("direct"). Returns a value dict + source table|direct.
proc scathe::setprop::pulse_at {t q load} {
    variable keys
    set i [scathe::pathcalc::axis_index [dict get $t index_1] $q]
    set j [scathe::pathcalc::axis_index [dict get $t index_2] $load]
    set n 0
    foreach a [list $i [expr {$i + 1}]] {
        foreach b [list $j [expr {$j + 1}]] {
            if {[lindex [dict get $t width] $a $b] > 0} { incr n }
        }
    }
    set inside [expr {$q >= [lindex [dict get $t index_1] 0] && $q <= [lindex [dict get $t index_1] end]
                      && $load >= [lindex [dict get $t index_2] 0] && $load <= [lindex [dict get $t index_2] end]}]
    if {$inside && ($n == 4 || $n == 0)} {
        set out [dict create source table]
        foreach k $keys {
            if {$n == 0 && $k in {tlead lead_slew trail_slew}} { dict set out $k ""; continue }
            set tb [dict create index_1 [dict get $t index_1] index_2 [dict get $t index_2] values [dict get $t $k]]
            dict set out $k [scathe::pathcalc::lookup2 $tb $q $load]
        }
        if {$n == 0} { dict set out width 0.0 }
        return $out
    }
    lassign [gate_deck [dict get $t cell] [dict get $t out] [dict get $t levels] [expr {$q * 1e-15}] [expr {$load * 1e-15}]] d ts
    set m [scathe::run::one $d "set_gate [dict get $t cell] (direct point)"]
    return [dict merge [point_values $m $ts [dict get $t level]] [dict create source direct]]
}

# propagate NL TR R STRIKE_NET Q_fC LEVEL OPTS -> dict with the initial pulse, per-stage widths,
# masking, and the latching window at the capture flop (ps, fF).
#   opts: wires, charges, loads, strike_time (ps after the launch edge, or "")
proc scathe::setprop::propagate {nl tr r net q level opts} {
    set wires [dict get $opts wires]
    set nets [dict get $tr nets]
    set k [lsearch -exact $nets $net]
    if {$k < 1} {
        scathe_error 2401 "strike net $net is not the output of a combinational stage of the path (stage nets: [lrange $nets 1 end])."
    }
    set st [lindex [dict get $tr stages] [expr {$k - 1}]]
    set inst [dict get $st inst]
    set cell [dict get $st cell]
    # Levels of the struck gate's inputs for the net's steady level.
    set lv0 [scathe::pathsim::levels $nl $tr 0]
    set lv1 [scathe::pathsim::levels $nl $tr 1]
    set which ""
    foreach {qd lv} [list 0 $lv0 1 $lv1] { if {[dict get $lv $net] == $level} { set which $lv; set qlevel $qd; break } }
    if {$which eq ""} { scathe_error 2402 "net $net cannot be held at $level by the launch flop." }
    set levels [scathe::pathnl::side_levels $nl $inst [list [dict get $st from]]]
    dict set levels [dict get $st from] [dict get $which [lindex $nets [expr {$k - 1}]]]
    set lead [polarity $level]
    set load [scathe::pathcalc::net_load $nl $net $lead $wires]
    set t [gate_table $cell [dict get $st to] $levels [dict get $opts charges] [dict get $opts loads]]
    set p [pulse_at $t $q $load]
    set w [dict get $p width]
    set tl [dict get $p tlead]
    set sl [dict get $p lead_slew]
    set sr [dict get $p trail_slew]
    set swing [dict get $p swing]
    set recs {}
    lappend recs [dict create inst $inst cell $cell net $net kind strike lead $lead load $load \
        width $w lead_slew $sl trail_slew $sr t_lead $tl swing $swing source [dict get $p source] \
        qinj [dict get $p qinj] masked [expr {$w <= 0}] reason [expr {$w <= 0 ? "no 50% crossing" : ""}]]
    set masked_at ""
    if {$w <= 0} { set masked_at $inst }
    # A pulse that crosses 50% without reaching min_swing of VDD does not switch the next stage;
    # one that reaches min_swing but not the far slew threshold (a full transition by the
    # library's own slew definition) is propagated but flagged marginal: its widths are an
    # estimate outside the NLDM model (whole-path runs: it may shrink or die).
    set partial [expr {$w > 0 && $swing < $scathe::setprop::min_swing}]
    set h [scathe::corner::header]
    set full [expr {1.0 - ($lead eq "fall" ? [dict get $h slew_lower_threshold_pct_fall] : 100 - [dict get $h slew_upper_threshold_pct_rise]) / 100.0}]
    set marginal [expr {$w > 0 && !$partial && $swing < $full}]
    set why [expr {$marginal ? [format "swing %.0f%% of VDD is between %.0f%% (masked below) and %.0f%% (a full transition)" [expr {100 * $swing}] [expr {100 * $scathe::setprop::min_swing}] [expr {100 * $full}]] : ""}]
    set wfar [dict get $p width_far]
    set dir $lead
    set i $k
    foreach st [lrange [dict get $tr stages] $k end] {
        set n [lindex $nets [incr i]]
        set scell [dict get $st cell]
        set e [scathe::pathcalc::timing_entry $scell [dict get $st to] [dict get $st from] combinational]
        set od [lindex [scathe::pathcalc::out_dirs [dict get $e timing_sense] $dir] 0]
        set ot [scathe::pathcalc::flip $od]
        if {$masked_at ne ""} {
            lappend recs [dict create inst [dict get $st inst] cell $scell net $n kind stage lead $od width 0.0 masked 1 reason "masked upstream"]
            set dir $od
            continue
        }
        set l_lead [scathe::pathcalc::net_load $nl $n $od $wires]
        set l_trail [scathe::pathcalc::net_load $nl $n $ot $wires]
        lassign [scathe::pathcalc::arc_values $scell $e $od $sl $l_lead] dl osl
        lassign [scathe::pathcalc::arc_values $scell $e $ot $sr $l_trail] dt osr
        # A struck pulse that is beyond the far 10/90% level for less than the next stage's delay is
        # a spike rather than a full transition (whole-path runs with tf = 5 ps: 50% widths of
        # 19 ps died, 23 ps passed, through INVx1 stages of 11 ps): flagged marginal.
        if {$i == $k + 1 && $w > 0 && !$partial && !$marginal && $wfar < $dl} {
            set marginal 1
            set why [format "the struck pulse spends %.2f ps beyond the far 10/90%% level, less than the next stage's delay %.2f ps" $wfar $dl]
        }
        set win $w
        set w [expr {$w - $dl + $dt}]
        set tl [expr {$tl + $dl}]
        set reason ""
        if {$partial} {
            set reason [format "input swing %.0f%% of VDD < %.0f%%" [expr {100 * $swing}] [expr {100 * $scathe::setprop::min_swing}]]
        } elseif {$win < $dl} {
            set reason [format "input width %.2f ps < stage delay %.2f ps" $win $dl]
        } elseif {$w <= 0} {
            set reason "output width <= 0"
        }
        set partial 0
        set masked [expr {$reason ne ""}]
        if {$masked} { set masked_at [dict get $st inst] }
        lappend recs [dict create inst [dict get $st inst] cell $scell net $n kind stage lead $od load $l_lead \
            in_width $win d_lead $dl d_trail $dt width [expr {$masked ? 0.0 : $w}] \
            lead_slew $osl trail_slew $osr t_lead $tl masked $masked reason $reason]
        set sl $osl
        set sr $osr
        set dir $od
    }
    if {$partial && $masked_at eq ""} { set masked_at [dict get $tr capture inst] }
    set out [dict create net $net charge $q level $level lead $lead struck_table $t stages $recs \
        masked [expr {$masked_at ne ""}] masked_at $masked_at launch_level $qlevel \
        marginal $marginal marginal_why $why swing $swing full_swing $full width_far $wfar]
    if {$masked_at ne ""} {
        dict set out latch_window 0.0
        dict set out latched 0
        return $out
    }
    # Latching at the capture flop (capture clock edge r: capture_clock_arrival, its slew).
    set C [dict get $tr capture]
    set ccell [dict get $C cell]
    set cact [scathe::pathcalc::active_edge $ccell]
    set su [scathe::pathcalc::timing_entry $ccell [dict get $C data_pin] [dict get $C clock_pin] setup_[expr {$cact eq "rise" ? "rising" : "falling"}]]
    if {[catch {scathe::pathcalc::timing_entry $ccell [dict get $C data_pin] [dict get $C clock_pin] hold_[expr {$cact eq "rise" ? "rising" : "falling"}]} ho]} {
        # Table file without hold arcs (a setup-only test table): width at D, no latching window.
        dict set out width_at_d $w
        dict set out latch_window ""
        dict set out note "no hold table for $ccell: latching not evaluated"
        return $out
    }
    set cslew [dict get $r capture_clock_slew]
    set trail [scathe::pathcalc::flip $dir]
    set setup [scathe::pathcalc::lookup [scathe::pathcalc::table_of $su ${dir}_constraint $ccell] \
        [dict create constrained_pin_transition $sl related_pin_transition $cslew] "$ccell setup"]
    set hold [scathe::pathcalc::lookup [scathe::pathcalc::table_of $ho ${trail}_constraint $ccell] \
        [dict create constrained_pin_transition $sr related_pin_transition $cslew] "$ccell hold"]
    set win [expr {$w - $setup - $hold}]
    dict set out setup $setup
    dict set out hold $hold
    dict set out width_at_d $w
    dict set out latch_window [expr {max(0.0, $win)}]
    # Strike times (ps after the launch edge) that latch: t_lead(D) = ts + tl.
    set tcap [dict get $r capture_clock_arrival]
    dict set out strike_times [list [expr {$tcap + $hold - $w - $tl}] [expr {$tcap - $setup - $tl}]]
    dict set out d_offset $tl
    if {[dict exists $opts strike_time] && [dict get $opts strike_time] ne ""} {
        set ts [dict get $opts strike_time]
        set tlead [expr {$ts + $tl}]
        dict set out strike_time $ts
        dict set out latched [expr {$win > 0 && $tlead <= $tcap - $setup && $tlead + $w >= $tcap + $hold}]
    }
    return $out
}

proc scathe::setprop::report {s} {
    set st0 [lindex [dict get $s stages] 0]
    set o [format "strike on %s: %g fC, net held at %d (%s-going pulse); struck-gate table %s, %s point; swing %.0f%% of VDD\n" \
        [dict get $s net] [dict get $s charge] [dict get $s level] [dict get $s lead] \
        "[llength [dict get $s struck_table index_1]]x[llength [dict get $s struck_table index_2]]" [dict get $st0 source] \
        [expr {100 * [dict get $st0 swing]}]]
    append o [format "    %-8s %-10s %-6s %-5s %9s %9s %9s %9s %s\n" inst cell net lead in_width d_lead d_trail width masked]
    foreach r [dict get $s stages] {
        set f {}
        foreach k {in_width d_lead d_trail width} {
            lappend f [expr {[dict exists $r $k] ? [format %9.2f [dict get $r $k]] : [format %9s -]}]
        }
        append o [format "    %-8s %-10s %-6s %-5s %s %s %s %s %s\n" [dict get $r inst] [dict get $r cell] [dict get $r net] \
            [dict get $r lead] {*}$f [expr {[dict get $r masked] ? "masked: [dict get $r reason]" : ""}]]
    }
    if {[dict get $s marginal]} {
        append o "    MARGINAL: [dict get $s marginal_why]; the widths are an estimate outside the NLDM model\n"
    }
    if {[dict get $s masked]} {
        append o "    masked at [dict get $s masked_at]: not latched\n"
    } elseif {[dict get $s latch_window] eq ""} {
        append o [format "    at D: width %.2f ps; %s\n" [dict get $s width_at_d] [dict get $s note]]
    } else {
        append o [format "    at D: width %.2f ps, setup %.2f ps, hold %.2f ps, latching window %.2f ps (strike times %.2f .. %.2f ps)\n" \
            [dict get $s width_at_d] [dict get $s setup] [dict get $s hold] [dict get $s latch_window] {*}[dict get $s strike_times]]
        if {[dict exists $s latched]} { append o "    strike at [dict get $s strike_time] ps: [expr {[dict get $s latched] ? "LATCHED" : "not latched"}]\n" }
    }
    return $o
}
