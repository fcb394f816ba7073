# Combinational timing: one measured thing per module (after lctime). For an arc FROM -> TO of
# a combinational cell, at input slew S and load C: cell_rise, cell_fall, rise_transition,
# fall_transition, in seconds. Deck: templates/comb_delay.sp.

namespace eval scathe::comb {}

# Threshold voltages from the shipped header (percent of VDD).
proc scathe::comb::thresholds {} {
    set h [scathe::corner::header]
    set v [scathe::corner::voltage]
    set d {}
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
               output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
               slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        dict set d $k [expr {[dict get $h $k] / 100.0 * $v}]
    }
    dict set d derate [dict get $h slew_derate_from_library]
    return $d
}

# Node map of the DUT's ports: supplies, the switching input, side inputs, the measured output.
proc scathe::comb::dut_ports {cell from to side} {
    set out {}
    foreach p [scathe::netlist::ports $cell] {
        if {$p eq "VDD"} { lappend out vdd
        } elseif {$p eq "VSS"} { lappend out vss
        } elseif {$p eq $from} { lappend out in
        } elseif {$p eq $to} { lappend out out
        } elseif {[dict exists $side $p]} { lappend out side_$p
        } else { lappend out float_$p }
    }
    return [join $out " "]
}

# Deck for one point. side: dict pin -> 0/1 for the other inputs. sense: positive/negative_unate.
proc scathe::comb::deck {cell from to sense side slew load} {
    set c [scathe::cells::get $cell]
    set nl [scathe::netlist::prepare $cell]
    set vdd [scathe::corner::voltage]
    set th [thresholds]
    set t1 [expr {30e-12 + 1.5 * $slew}]
    set gap [expr {150e-12 + 2.5 * $slew + 25e-12 * $load / 1e-15}]
    set t2 [expr {$t1 + $gap}]
    set sides {}
    dict for {p lvl} $side {
        lappend sides "V_$p side_$p 0 [expr {$lvl ? $vdd : 0}]"
    }
    # Input rises first then falls. Negative unate: output falls on the input rise.
    if {$sense eq "negative_unate"} {
        set for_rise fall; set for_fall rise
    } else {
        set for_rise rise; set for_fall fall
    }
    set v [scathe::deck::common "comb $cell $from->$to slew [expr {$slew*1e12}]ps load [expr {$load*1e15}]fF" \
        [list [dict get $nl path]]]
    dict set v PWL_IN [scathe::stim::pwl 0 [list $t1 rise $t2 fall] $slew $vdd]
    dict set v SIDE_SOURCES [join $sides \n]
    dict set v DUT_PORTS [dut_ports $cell $from $to $side]
    dict set v SUBCKT [dict get $nl subckt]
    dict set v LOAD [format %.6g $load]
    dict set v TSTEP 1p
    dict set v TSTOP [format %.6g [expr {$t2 + $gap}]]
    dict set v VIN_TH_FOR_RISE [dict get $th input_threshold_pct_$for_rise]
    dict set v VIN_TH_FOR_FALL [dict get $th input_threshold_pct_$for_fall]
    dict set v IN_EDGE_FOR_RISE $for_rise
    dict set v IN_EDGE_FOR_FALL $for_fall
    dict set v VOUT_TH_RISE [dict get $th output_threshold_pct_rise]
    dict set v VOUT_TH_FALL [dict get $th output_threshold_pct_fall]
    foreach e {rise fall} {
        dict set v SLEW_LO_[string toupper $e] [dict get $th slew_lower_threshold_pct_$e]
        dict set v SLEW_HI_[string toupper $e] [dict get $th slew_upper_threshold_pct_$e]
    }
    return [scathe::deck::fill comb_delay $v]
}

# Turn one deck's measures into the arc's four values (s). A Liberty transition times
# slew_derate_from_library is the time between the slew thresholds, so the table holds the
# measured time divided by the derate (1 in the kits' headers here, where both agree).
proc scathe::comb::values {m} {
    set der [dict get [thresholds] derate]
    return [dict create \
        cell_rise [dict get $m cell_rise] cell_fall [dict get $m cell_fall] \
        rise_transition [expr {[dict get $m rise_transition] / $der}] \
        fall_transition [expr {[dict get $m fall_transition] / $der}]]
}

# measure CELL FROM TO SENSE SIDE POINTS -> list of value dicts, one per {slew load} point.
proc scathe::comb::measure {cell from to sense side points} {
    set decks {}
    foreach p $points {
        lassign $p slew load
        lappend decks [deck $cell $from $to $sense $side $slew $load]
    }
    set out {}
    foreach m [scathe::run::batch $decks "comb $cell $from->$to"] { lappend out [values $m] }
    return $out
}
