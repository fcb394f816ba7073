# Qcrit result table: search results -> rows in fC with the change against fresh and SERR,
# the independent check of a table (direct runs at Qcrit +- 2 x resolution), and Qs changes.
# SERR = SER_aged / SER_fresh = exp((Qcrit_fresh - Qcrit_aged) / Qs) (SER ~ exp(-Qcrit/Qs));
# it is reported and compared, never a pass mark.

namespace eval scathe::qcrit {
    variable asyncnote "The kit has no ASYNC_DFFHx1 netlist; its asynchronous flop DFFASRHQNx1 (active-low RESETN/SETN, held inactive here) stands in for it."
    variable criterion "Qcrit = smallest collected charge that leaves the output (QN, Q or GCLK) on the opposite side of VDD/2 throughout \[strike + 10 tf, strike + 12 tf\]; bisection from \[0, ceiling\]"
}

proc scathe::qcrit::fc {q} { return [expr {$q eq "" ? "" : double([format %.6g [expr {$q * 1e15}]])}] }

# Key of a row without its age: rows with the same key are one node/state/phase across ages.
proc scathe::qcrit::row_key {r} {
    return [list [dict get $r cell] [dict get $r node] [dict get $r state] [dict get $r phase]]
}

proc scathe::qcrit::add_serr {rows qs} {
    set fresh [dict create]
    foreach r $rows {
        if {[dict get $r age] eq "fresh"} { dict set fresh [row_key $r] $r }
    }
    set out {}
    foreach r $rows {
        dict set r change_pct ""
        dict set r serr ""
        if {[dict get $r age] ne "fresh" && [dict exists $fresh [row_key $r]]} {
            set f [dict get $fresh [row_key $r]]
            set qf [dict get $f qcrit_fC]
            set qa [dict get $r qcrit_fC]
            if {$qf ne "" && $qa ne ""} {
                dict set r change_pct [format %.3f [expr {100.0 * ($qa - $qf) / $qf}]]
                dict set r serr [format %.5g [expr {exp(($qf - $qa) / ($qs * 1e15))}]]
            }
        }
        lappend out $r
    }
    return $out
}

# table FOUND AGES RES CEIL QS QS_SOURCE T0 RAN0 VERIFY -> dict meta rows
proc scathe::qcrit::table {found ages res ceil qs qs_source t0 ran0 verify} {
    variable asyncnote
    variable criterion
    variable clock_slew
    variable load
    set rows {}
    set per_bisection {}
    foreach s $found {
        lassign [dict get $s age] dvt stress devices
        set applied [with_age [dict get $s age] { scathe::age::applied }]
        set r [dict create cell [dict get $s cell] node [dict get $s node] partner [dict get $s partner] \
            ext_net [dict get $s ext] strike_node [dict get $s strike_node] \
            state [dict get $s state] phase [dict get $s phase] \
            data [expr {[dict get $s data] eq "" ? "" : "[dict get [config [dict get $s cell]] data]=[dict get $s data]"}] \
            polarity [expr {[dict get $s polarity] eq "n" ? "n-drain (charge out)" : "p-drain (charge in)"}] \
            age [age_tag [dict get $s age]] stress [expr {$dvt == 0 ? "" : $stress}] \
            dvt_mV [format %g [expr {$dvt * 1e3}]] dvt_applied_mV [format %.3f [expr {$applied * 1e3}]] \
            qcrit_fC [fc [dict get $s qcrit]] status [dict get $s status] ceiling_fC [fc $ceil] \
            decks [dict get $s decks] check "" age_spec [dict get $s age] pol [dict get $s polarity] \
            data_level [dict get $s data] name [dict get $s name]]
        if {[dict get $s status] eq "upset"} { lappend per_bisection [dict get $s decks] }
        lappend rows $r
    }
    set rows [add_serr $rows $qs]
    set meta [dict create corner [scathe::corner::get corner] flavour [scathe::corner::get flavour] \
        set "[scathe::corner::get flavour]_[scathe::corner::get corner][scathe::corner::condition_tag]" \
        describe [scathe::corner::describe] vdd [scathe::corner::voltage] \
        tr_ps [format %g [expr {[tr] * 1e12}]] tf_ps [format %g [expr {[tf] * 1e12}]] \
        resolution_fC [fc $res] ceiling_fC [fc $ceil] qs_fC [fc $qs] qs_source $qs_source \
        criterion $criterion \
        stimulus [format "clock edges of %g ps slew (normalized driver waveform), data and tied inputs at DC, output load %g fF; strike on the extracted view" [expr {$clock_slew * 1e12}] [expr {$load * 1e15}]] \
        ages [lmap a $ages {age_tag $a}] stress_law "dVth_AC = dVth_DC * 0.5^(1/6) (reaction-diffusion, see ageing.tcl)" \
        ngspice [scathe::env::ngspice_version] async_note $asyncnote \
        wall_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] \
        decks_run [expr {$scathe::run::stats(ran) - $ran0}] \
        decks_per_bisection_max [expr {[llength $per_bisection] ? [tcl::mathfunc::max {*}$per_bisection] : 0}] \
        verified ""]
    set result [dict create meta $meta rows $rows]
    if {$verify} {
        set c [check $result 1.0]
        set fails [dict get $c failures]
        set out {}
        foreach r $rows {
            if {[dict get $r status] eq "upset"} {
                dict set r check [expr {[dict get $r name] in [lmap f $fails {lindex $f 0}] ? "FAIL" : "pass"}]
            }
            lappend out $r
        }
        dict set result rows $out
        dict set result meta verified "[expr {[dict get $c n] - [llength $fails]}] of [dict get $c n] Qcrit values confirmed by direct runs at Qcrit +- 2 x resolution"
    }
    return $result
}

# check RESULT SCALE -> dict ok 0|1 n N failures {{name qcrit_fC flips_above flips_below} ...}
proc scathe::qcrit::check {result scale} {
    set res [expr {[dict get $result meta resolution_fC] * 1e-15}]
    set searches {}
    foreach r [dict get $result rows] {
        if {[dict get $r status] ne "upset"} continue
        lappend searches [dict create name [dict get $r name] cell [dict get $r cell] node [dict get $r node] \
            phase [dict get $r phase] data [dict get $r data_level] age [dict get $r age_spec] \
            strike_node [dict get $r strike_node] polarity [dict get $r pol] status upset \
            qcrit [expr {[dict get $r qcrit_fC] * 1e-15 * $scale}]]
    }
    set fails {}
    foreach v [verify $searches $res] {
        lassign $v name q above below
        if {!$above || $below} { lappend fails [list $name [fc $q] $above $below] }
    }
    return [dict create ok [expr {![llength $fails]}] n [llength $searches] failures $fails]
}

proc scathe::qcrit::with_qs {result qs source} {
    dict set result rows [add_serr [dict get $result rows] $qs]
    dict set result meta qs_fC [fc $qs]
    dict set result meta qs_source $source
    return $result
}

# Rows of RESULT matching key/value pairs, e.g. rows_where $r cell DFFHQNx1 node SS age fresh
proc scathe::qcrit::rows_where {result args} {
    set out {}
    foreach r [dict get $result rows] {
        set ok 1
        foreach {k v} $args { if {[dict get $r $k] ne $v} { set ok 0; break } }
        if {$ok} { lappend out $r }
    }
    return $out
}
