# Transistor-level reference for calc_path: the whole path netlist as one ngspice deck
# (templates/path_tran.sp), the same prepared kit subcircuits the tables were measured on.
#  - delay run: three clock edges; the launch flop's data input changes between them so that
#    the second and third edges launch the two transitions of its output; every path net's 50%
#    crossing is measured from the clock port's 50% crossing of the same edge, with its 10-90 slew.
#  - strike run: one clock edge stores the launch state, then a double-exponential strike
#    (templates/qcrit_strike.sp, the pulse of char_qcrit) hits the struck net; the 50% pulse
#    width is measured at every later net, and the data pin's extreme tells whether it crossed.

namespace eval scathe::pathsim {}

proc scathe::pathsim::node {net} {
    if {$net eq "1'b0"} { return tie0 }
    if {$net eq "1'b1"} { return tie1 }
    return "p_[string map {. _ / _ \[ _ \] _} $net]"
}

# Deck values shared by both runs: netlists, instances, wires. wires: dict net -> fF.
proc scathe::pathsim::common {nl title wires} {
    set files {}
    set inst {}
    dict for {i d} [dict get $nl instances] {
        set prep [scathe::netlist::prepare [dict get $d cell]]
        if {[dict get $prep path] ni $files} { lappend files [dict get $prep path] }
        set nodes {}
        foreach p [dict get $prep ports] {
            if {$p eq "VDD"} { lappend nodes vdd } elseif {$p eq "VSS"} { lappend nodes vss } elseif {[dict exists $d pins $p]} {
                lappend nodes [node [dict get $d pins $p]]
            } else {
                # An unconnected output pin: its own node.
                lappend nodes "nc_${i}_$p"
            }
        }
        lappend inst "X$i [join $nodes " "] [dict get $prep subckt]"
    }
    set v [scathe::deck::common $title $files]
    dict set v INSTANCES [join $inst \n]
    set wl {}
    dict for {net c} $wires { lappend wl "CW_[string range [node $net] 2 end] [node $net] 0 [format %.6g [expr {$c * 1e-15}]]" }
    dict set v WIRES [expr {[llength $wl] ? [join $wl \n] : "* no wire loads"}]
    dict set v OPTIONS [scathe::seqdeck::options]
    return $v
}

# Logic level of every net for a launch output level (constants and the path's stage functions);
# returns dict net -> 0|1 for the path nets.
proc scathe::pathsim::levels {nl tr qlevel} {
    set nets [dict get $tr nets]
    set lv [dict create [lindex $nets 0] $qlevel]
    set k 1
    foreach st [dict get $tr stages] {
        set inst [dict get $st inst]
        set c [scathe::cells::get [dict get $st cell]]
        set vals [scathe::pathnl::side_levels $nl $inst [list [dict get $st from]]]
        dict set vals [dict get $st from] [dict get $lv [lindex $nets [expr {$k - 1}]]]
        set fn [dict get [dict get $c function] [dict get $st to]]
        dict set lv [lindex $nets $k] [scathe::seqdeck::eval_bool $fn $vals]
        incr k
    }
    return $lv
}

# Launch flop: data level that gives output level q (its function after capture).
proc scathe::pathsim::data_for {nl tr q} {
    set L [dict get $tr launch]
    set inst [dict get $L inst]
    set cell [dict get $L cell]
    set c [scathe::cells::get $cell]
    set clk [dict get $c clock]
    set dpins {}
    foreach p [dict get $c inputs] {
        if {$p eq $clk} continue
        set n [scathe::pathnl::net $nl $inst $p]
        if {![scathe::pathnl::is_const $n]} { lappend dpins $p }
    }
    if {[llength $dpins] != 1} { scathe_error 2301 "launch flop $inst: expected one driven data input, found {$dpins}." }
    set dpin [lindex $dpins 0]
    set side [scathe::pathnl::side_levels $nl $inst [list $clk $dpin]]
    foreach d {0 1} {
        if {[scathe::seqdeck::captured_output $cell [dict merge $side [dict create $dpin $d]]] == $q} {
            return [list $dpin $d [scathe::pathnl::net $nl $inst $dpin]]
        }
    }
    scathe_error 2302 "launch flop $inst cannot output $q with its tied inputs."
}

# Source lines: clock port PWL, launch data port PWL, every other input port must be tied.
proc scathe::pathsim::sources {nl clkport clkpwl dport dpwl} {
    set out [list "VCLK [node $clkport] 0 $clkpwl" "VDIN [node $dport] 0 $dpwl"]
    foreach p [dict get $nl inputs] {
        if {$p ni [list $clkport $dport]} { scathe_error 2303 "input port $p is neither the clock nor the launch data; tie it in the netlist." }
    }
    return [join $out \n]
}

proc scathe::pathsim::th {k} { return [scathe::seqdeck::th $k] }

# Delay deck for a calc result r (uses its directions). Times in s inside the deck; r in ps.
# Returns {deck measure_map}: map key {edge_dir net_index} -> {arrival measure, slew measure}.
proc scathe::pathsim::delay_deck {nl tr r cs wires} {
    set L [dict get $tr launch]
    set clkport [dict get $L clock port]
    if {[dict get $tr capture clock port] ne $clkport} { scathe_error 2304 "launch and capture flops are on different clock ports." }
    set lact [scathe::pathcalc::active_edge [dict get $L cell]]
    set arr [expr {max([dict get [lindex [dict get $r paths] 0] arrival], [dict get [lindex [dict get $r paths] 1] arrival]) * 1e-12}]
    set H [expr {max([scathe::seqdeck::phase [list $cs]], 2.0 * $arr + 100e-12)}]
    set cls [scathe::seqdeck::other $lact]
    set cedges {}
    foreach k {0 1 2} {
        set t [expr {$H + 2 * $H * $k}]
        set tk($k) $t
        lappend cedges $t $lact [expr {$t + $H}] $cls
    }
    set vdd [scathe::corner::voltage]
    set clkpwl [scathe::stim::pwl [expr {$lact eq "rise" ? 0 : 1}] $cedges $cs $vdd]
    # Edge 1 launches output level q1, edge 2 the opposite.
    lassign [data_for $nl $tr 1] dpin d_hi dport
    set d_lo [expr {!$d_hi}]
    # Data before edge 0: d_lo (output 0), between 0 and 1: d_hi (edge 1 gives 1), then d_lo.
    set t01 [expr {$tk(0) + 1.5 * $H}]
    set t12 [expr {$tk(1) + 1.5 * $H}]
    set dpwl [scathe::stim::pwl $d_lo [list $t01 [expr {$d_hi ? "rise" : "fall"}] $t12 [expr {$d_hi ? "fall" : "rise"}]] $cs $vdd]
    set v [common $nl "path delay [dict get $nl module] clock slew [format %g [expr {$cs*1e12}]]ps" $wires]
    dict set v SOURCES [sources $nl $clkport $clkpwl $dport $dpwl]
    dict set v STRIKE "* no strike"
    dict set v TSTEP 0.5p
    dict set v TSTOP [format %.6e [expr {$tk(2) + 1.8 * $H}]]
    dict set v TMAX 1p
    set vh [th input_threshold_pct_rise]
    set meas {}
    set map {}
    foreach {k qdir} {1 rise 2 fall} {
        set p [lsearch -inline -index 1 [lmap x [dict get $r paths] {list $x [dict get $x launch_dir]}] $qdir]
        set p [lindex $p 0]
        set td [format %.6e [expr {$tk($k) - 0.4 * $H}]]
        set recs [concat [dict get $r launch_clock] [dict get $p stages]]
        set i 0
        foreach s $recs {
            set n [node [dict get $s net]]
            set od [dict get $s out_dir]
            set vo [th output_threshold_pct_$od]
            set a "a${k}_$i"
            set sl "s${k}_$i"
            lappend meas ".meas tran $a trig v([node $clkport]) val=$vh $lact=1 td=$td targ v($n) val=$vo $od=1 td=$td"
            if {$od eq "rise"} {
                lappend meas ".meas tran $sl trig v($n) val=[th slew_lower_threshold_pct_rise] rise=1 td=$td targ v($n) val=[th slew_upper_threshold_pct_rise] rise=1 td=$td"
            } else {
                lappend meas ".meas tran $sl trig v($n) val=[th slew_upper_threshold_pct_fall] fall=1 td=$td targ v($n) val=[th slew_lower_threshold_pct_fall] fall=1 td=$td"
            }
            dict set map [list $qdir $i] [list $a $sl [dict get $s net]]
            incr i
        }
    }
    dict set v MEASURES [join $meas \n]
    dict set v OPTIONAL "none"
    return [list [scathe::deck::fill path_tran $v] $map]
}

# run_delay NL TR R CS WIRES -> dict {rise|fall} -> list of {net arrival_ps slew_ps} along
# launch clock stages then data stages (same order as the calc records).
proc scathe::pathsim::run_delay {nl tr r cs wires} {
    lassign [delay_deck $nl $tr $r $cs $wires] deck map
    set m [scathe::run::one $deck "path delay [dict get $nl module]"]
    set der [dict get [scathe::comb::thresholds] derate]
    set out {}
    dict for {key x} $map {
        lassign $key qdir i
        lassign $x a sl net
        dict lappend out $qdir [list $net [expr {[dict get $m $a] * 1e12}] [expr {[dict get $m $sl] * 1e12 / $der}]]
    }
    return $out
}

# Strike deck: the launch flop stores the level that holds NET at `level`; a strike of q (C)
# hits NET at ts. With tstrike/period (s): the clock keeps running (launch edge at H, capture
# edge at H + period) and the strike comes tstrike after the launch edge; the capture flop's
# output is sampled before the strike and at the end (did it latch the pulse?).
# Returns {deck nets leads ts}.
proc scathe::pathsim::strike_deck {nl tr net q level wires cs {tstrike ""} {period ""}} {
    set nets [dict get $tr nets]
    set k [lsearch -exact $nets $net]
    if {$k < 0} { scathe_error 2305 "strike net $net is not on the path (nets: $nets)." }
    set qlevel ""
    foreach ql {0 1} { if {[dict get [levels $nl $tr $ql] $net] == $level} { set qlevel $ql; break } }
    if {$qlevel eq ""} { scathe_error 2306 "net $net cannot be held at $level by the launch flop." }
    lassign [data_for $nl $tr $qlevel] dpin dlev dport
    set L [dict get $tr launch]
    set clkport [dict get $L clock port]
    set lact [scathe::pathcalc::active_edge [dict get $L cell]]
    set vdd [scathe::corner::voltage]
    set H [scathe::seqdeck::phase [list $cs]]
    set other [scathe::seqdeck::other $lact]
    set tf $scathe::pulse::tf
    if {$tstrike eq ""} {
        set clkpwl [scathe::stim::pwl [expr {$lact eq "rise" ? 0 : 1}] [list $H $lact [expr {2 * $H}] $other] $cs $vdd]
        set ts [expr {4 * $H}]
        set tstop [expr {$ts + 12.0 * $tf + 400e-12}]
    } else {
        set tc [expr {$H + $period}]
        set clkpwl [scathe::stim::pwl [expr {$lact eq "rise" ? 0 : 1}] [list $H $lact [expr {$H + 0.5 * $period}] $other $tc $lact [expr {$tc + 0.5 * $period}] $other] $cs $vdd]
        set ts [expr {$H + $tstrike}]
        set tstop [expr {max($ts + 12.0 * $tf + 400e-12, $tc + 0.5 * $period)}]
    }
    set dpwl [expr {$dlev ? $vdd : 0}]
    set v [common $nl [format "path strike %s net %s Q %gfC level %d" [dict get $nl module] $net [expr {$q*1e15}] $level] $wires]
    dict set v SOURCES [sources $nl $clkport $clkpwl $dport $dpwl]
    dict set v STRIKE [scathe::setprop::strike_block [node $net] $level $q $ts $tstop]
    dict set v TSTEP 0.5p
    dict set v TSTOP [format %.6e $tstop]
    dict set v TMAX [format %.6g [expr {min(1e-12, 0.5 * $scathe::pulse::tr)}]]
    set vh [format %.6g [expr {0.5 * $vdd}]]
    # Measures start 2 ps before the strike: a strong strike passes 90% within the first step.
    set tds [format %.6e [expr {$ts - 2e-12}]]
    set lead [scathe::setprop::polarity $level]
    set meas {}
    set opt {}
    set leads {}
    set outnets [lrange $nets $k end]
    set i 0
    foreach n $outnets {
        if {$i > 0} {
            set st [lindex [dict get $tr stages] [expr {$k + $i - 1}]]
            set e [scathe::pathcalc::timing_entry [dict get $st cell] [dict get $st to] [dict get $st from] combinational]
            set lead [lindex [scathe::pathcalc::out_dirs [dict get $e timing_sense] $lead] 0]
        }
        set trail [scathe::pathcalc::flip $lead]
        lappend meas ".meas tran w_$i trig v([node $n]) val=$vh $lead=1 td=$tds targ v([node $n]) val=$vh $trail=1 td=$tds"
        lappend meas ".meas tran t_$i when v([node $n])=$vh $lead=1 td=$tds"
        lappend meas ".meas tran x_$i [expr {$lead eq "fall" ? "min" : "max"}] v([node $n]) from=$tds to=[format %.6e $tstop]"
        lappend opt w_$i t_$i
        lappend leads $lead
        incr i
    }
    set dn [node [lindex $nets end]]
    lappend meas ".meas tran vd_ext [expr {$lead eq "fall" ? "min" : "max"}] v($dn) from=$tds to=[format %.6e $tstop]"
    lappend meas ".meas tran vd_pre find v($dn) at=[format %.6e [expr {$ts - 1e-12}]]"
    set C [dict get $tr capture]
    set qn [node [scathe::pathnl::net $nl [dict get $C inst] [scathe::pathnl::out_pin $nl [dict get $C inst]]]]
    lappend meas ".meas tran q_pre find v($qn) at=[format %.6e [expr {$ts - 1e-12}]]"
    lappend meas ".meas tran q_end find v($qn) at=[format %.6e [expr {$tstop - 1e-12}]]"
    dict set v MEASURES [join $meas \n]
    dict set v OPTIONAL [join $opt " "]
    # Capture flop output after taking the steady (unstruck) data level at the capture edge.
    set cinst [dict get $C inst]
    set cpin [dict get $C data_pin]
    set side [scathe::pathnl::side_levels $nl $cinst [list [dict get $C clock_pin] $cpin]]
    set dsteady [dict get [levels $nl $tr $qlevel] [lindex $nets end]]
    set qexp [scathe::seqdeck::captured_output [dict get $C cell] [dict merge $side [dict create $cpin $dsteady]]]
    return [list [scathe::deck::fill path_tran $v] $outnets $leads $ts $qexp]
}

# run_strike -> dict nets {net width_ps t_lead_ps lead extreme_V} list, crossed 0|1 (data pin passed 50%),
# vd_ext, vd_pre, qinj_fC, latched (with tstrike: the capture flop's output after the capture edge
# differs from the one the steady data gives; else "").
proc scathe::pathsim::run_strike {nl tr net q level wires {cs 20e-12} {tstrike ""} {period ""}} {
    lassign [strike_deck $nl $tr $net $q $level $wires $cs $tstrike $period] deck nets leads ts qexp
    set m [scathe::run::one $deck "path strike [dict get $nl module]"]
    set out {}
    set i 0
    foreach n $nets l $leads {
        set w [dict get $m w_$i]
        set t [dict get $m t_$i]
        lappend out [list $n [expr {$w eq "failed" ? 0.0 : $w * 1e12}] [expr {$t eq "failed" ? "" : ($t - $ts) * 1e12}] $l [dict get $m x_$i]]
        incr i
    }
    set vh [expr {0.5 * [scathe::corner::voltage]}]
    set ve [dict get $m vd_ext]
    set crossed [expr {[lindex $leads end] eq "fall" ? $ve < $vh : $ve > $vh}]
    # Latched: after the capture edge the flop holds the pulse's value, not the steady one.
    set flipped [expr {([dict get $m q_end] > $vh) != $qexp}]
    return [dict create nets $out crossed $crossed vd_ext $ve vd_pre [dict get $m vd_pre] qinj_fC [expr {abs([dict get $m qinj]) * 1e15}] \
        latched [expr {$tstrike eq "" ? "" : $flipped}] q_pre [dict get $m q_pre] q_end [dict get $m q_end]]
}
