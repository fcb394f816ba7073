# Qcrit writers: reports/qcrit_<flavour>_<corner>[_<condition>...].csv (one row per node, state, phase, age) and a
# short Markdown report (one table per cell). Charges in fC, stated in every column header.

namespace eval scathe::qcrit {
    variable csv_columns {
        cell node partner extracted_net strike_node stored clock_phase data polarity age stress
        dvt_dc_mV dvt_applied_mV qcrit_fC result ceiling_fC change_vs_fresh_pct serr decks check
    }
}

proc scathe::qcrit::csv_field {v} {
    if {[regexp {[,"\n]} $v]} { return "\"[string map {\" \"\"} $v]\"" }
    return $v
}

# A row evaluated from a fit (write_qcrit -fitted) carries `fitted`: "fitted" or "extrapolated: <distance>".
proc scathe::qcrit::result_text {r} {
    set fit [expr {[dict exists $r fitted] ? [dict get $r fitted] : ""}]
    set every [expr {$fit eq "" ? "" : " at every training point ($fit)"}]
    switch -- [dict get $r status] {
        upset { return [expr {$fit eq "" ? "upset" : $fit}] }
        no_upset { return "no upset up to [dict get $r ceiling_fC] fC$every" }
        default { return "state not reachable$every" }
    }
}

proc scathe::qcrit::header_lines {meta} {
    set m $meta
    return [list \
        "Scathe critical charge, [dict get $m describe]; ngspice [dict get $m ngspice]" \
        {*}[expr {[dict exists $m fitted] ? [list "FITTED ([dict get $m fitted])"] : {}}] \
        "Strike: I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), tr = [dict get $m tr_ps] ps, tf = [dict get $m tf_ps] ps (Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit, Section 3.1); n-drain strike removes charge from a node held high, p-drain strike adds charge to a node held low" \
        "Criterion: [dict get $m criterion]; resolution [dict get $m resolution_fC] fC, ceiling [dict get $m ceiling_fC] fC" \
        "State: [dict get $m stimulus]" \
        "SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs) with [dict get $m qs_source]; reported, not a pass mark" \
        "Ages: [join [dict get $m ages] {, }]; [dict get $m stress_law]" \
        "[dict get $m async_note]"]
}

proc scathe::qcrit::write {result dir} {
    variable csv_columns
    set meta [dict get $result meta]
    file mkdir $dir
    # A result names its set: <flavour>_<corner> with one part per condition other than the
    # corner's nominal (_0p63V, _150C, _schematic, _rawcard; qcrit::table), a fitted one
    # <flavour>_<corner>_<age>_<stress>..._fitted; a result without (older) its flavour_corner.
    set base [file join $dir "qcrit_[expr {[dict exists $meta set] ? [dict get $meta set] : "[dict get $meta flavour]_[dict get $meta corner]"}]"]
    # CSV
    set lines [lmap l [header_lines $meta] { string cat "# " $l }]
    lappend lines [join $csv_columns ,]
    foreach r [dict get $result rows] {
        set v [list [dict get $r cell] [dict get $r node] [dict get $r partner] [dict get $r ext_net] \
            [dict get $r strike_node] [dict get $r state] [dict get $r phase] [dict get $r data] \
            [dict get $r polarity] [dict get $r age] [dict get $r stress] [dict get $r dvt_mV] \
            [dict get $r dvt_applied_mV] [dict get $r qcrit_fC] [result_text $r] [dict get $r ceiling_fC] \
            [dict get $r change_pct] [dict get $r serr] [dict get $r decks] [dict get $r check]]
        lappend lines [join [lmap x $v {csv_field $x}] ,]
    }
    scathe::cache::write_atomic $base.csv "[join $lines \n]\n"
    # Markdown: one table per cell; each aged column gives Qcrit (change %, SERR).
    set ages [dict get $meta ages]
    set aged [lrange $ages 1 end]
    set md [list "# Critical charge[expr {[dict exists $meta fitted] ? " (fitted, no ngspice run at this point)" : ""}], flavour [dict get $meta flavour], corner [dict get $meta corner]" ""]
    foreach l [header_lines $meta] { lappend md "- $l" }
    if {[dict get $meta verified] ne ""} { lappend md "- Independent check: [dict get $meta verified]" }
    lappend md "- Run: [dict get $meta wall_s] s wall, [dict get $meta decks_run] decks run (cache hits not counted), at most [dict get $meta decks_per_bisection_max] new decks per bisection" ""
    lappend md "Cells: Qcrit in fC; an aged cell reads \"Qcrit fC (change vs fresh %, SERR)\"; \"no upset\" means no charge up to the ceiling flips the output (the node is driven in that phase or recovers)." ""
    set bycell [dict create]
    foreach r [dict get $result rows] { dict lappend bycell [dict get $r cell] $r }
    dict for {cell rows} $bycell {
        lappend md "## $cell" ""
        set hdr [list node stored "clock phase" polarity "fresh Qcrit (fC)"]
        foreach a $aged { lappend hdr "$a Qcrit (fC) (change %, SERR)" }
        lappend md "| [join $hdr { | }] |" "|[string repeat ---| [llength $hdr]]"
        set byk [dict create]
        foreach r $rows { dict set byk [row_key $r] [dict get $r age] $r }
        dict for {k per} $byk {
            set f [dict get $per fresh]
            set cells [list [dict get $f node] [dict get $f state] [dict get $f phase] [lindex [dict get $f polarity] 0] [md_q $f]]
            foreach a $aged {
                if {![dict exists $per $a]} { lappend cells ""; continue }
                set r [dict get $per $a]
                set t [md_q $r]
                if {[dict get $r serr] ne ""} { append t " ([format %+.2f [dict get $r change_pct]]%, [format %.3f [dict get $r serr]])" }
                lappend cells $t
            }
            lappend md "| [join $cells { | }] |"
        }
        lappend md ""
    }
    scathe::cache::write_atomic $base.md "[join $md \n]\n"
    scathe::log::msg "write_qcrit: $base.csv, $base.md (tr = [dict get $meta tr_ps] ps, tf = [dict get $meta tf_ps] ps, Qs = [dict get $meta qs_fC] fC)"
    return [list $base.csv $base.md]
}

proc scathe::qcrit::md_q {r} {
    set x [expr {[dict exists $r fitted] && [string match extrapolated* [dict get $r fitted]] ? " extrapolated" : ""}]
    switch -- [dict get $r status] {
        upset { return "[format %.2f [dict get $r qcrit_fC]]$x" }
        no_upset { return "no upset <= [dict get $r ceiling_fC]" }
        default { return "n/a" }
    }
}
