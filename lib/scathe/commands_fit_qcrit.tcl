# User side of the per-entry Qcrit fits (lib/scathe/fit_qcrit.tcl): fit_qcrit (train on
# fit::training_grid with char_qcrit's searches, fit every storage-node entry, write
# <CELL>.qcrit.fit beside the Liberty), the fitted Qcrit result that write_qcrit -fitted writes at
# the current age and supply (no ngspice), and the held-out proof section verify_fit -qcrit adds
# to reports/fit_*.md.

namespace eval scathe::fitq {
    # Bound of the held-out proof (issue 5): worst relative error per entry.
    variable bound 0.05
}

# The entry selection {nodes states phases} from -nodes / -states / -phases (array in the caller).
proc scathe::fitq::selection {keysvar} {
    upvar 1 $keysvar keys
    set nodes [expr {[info exists keys(-nodes)] ? $keys(-nodes) : {}}]
    set states [expr {[info exists keys(-states)] ? $keys(-states) : {0 1}}]
    set phases [expr {[info exists keys(-phases)] ? $keys(-phases) : {high low}}]
    if {![llength $states] || [llength [lsearch -all -inline -not -regexp $states {^[01]$}]]} { scathe_error 1910 "fit_qcrit: -states takes 0 and/or 1." }
    if {![llength $phases] || [llength [lsearch -all -inline -not -regexp $phases {^(high|low)$}]]} { scathe_error 1910 "fit_qcrit: -phases takes high and/or low." }
    return [list $nodes $states $phases]
}

define_cmd_args fit_qcrit {[-cells {CELL ...}] [-nodes {node|cell/node ...}] [-states {0 1}] [-phases {high low}] [-devices p|n] [-resolution 0.01fC] [-max 80fC] [-fit_dir dir]} \
    "Fit the critical charge of every storage-node entry (node, stored value, clock phase) over threshold shift and supply. Runs char_qcrit's searches (same decks, reference states with the storage-node mapping check at the first point, bisection to -resolution in \[0, -max\]) of the selected entries (default: every storage node, both states, both phases) for each cell (default DFFHQNx1 DHLx2 ICGx2; any cell of define_qcrit) at every point of fit::training_grid (shifts 0, 22, 41, 77 mV DC x VDD 0.9, 1.0, 1.1 x nominal), fits each entry with the response surface of lib/scathe/fit.tcl in ln, and writes <fit_dir>/<CELL>.qcrit.fit (default build/liberty/<flavour>_<corner>_fit; header: corner, ngspice version, form and source, training grid, stress, devices, searches; one line per entry). An entry with no upset up to -max at every training point is recorded as such (no fit); one that upsets at some training points and not at others is error 1903 naming it. -devices n trains with the shift on the n-devices (planted-fault mode). Read back by write_qcrit -fitted; proven against direct searches at held-out points by verify_fit -qcrit. Returns a dict {files {..} entries {key fit|no_upset|unreachable ...} wall_s s decks n result {..}}."
proc fit_qcrit {args} {
    parse_key_args fit_qcrit args keys {-cells -nodes -states -phases -devices -resolution -max -fit_dir} flags {}
    check_argc fit_qcrit $args 0 0
    set sel [scathe::fitq::selection keys]
    set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [dict keys $scathe::fitseq::spec]}]
    foreach c $cells { scathe::qcrit::config $c }
    set devices [expr {[info exists keys(-devices)] ? $keys(-devices) : "p"}]
    if {$devices ni {p n}} { scathe_error 1910 "fit_qcrit: -devices must be p or n." }
    set res [expr {[info exists keys(-resolution)] ? [scathe::units::value fit_qcrit -resolution $keys(-resolution) resolution] : $scathe::fitq::resolution}]
    set ceil [expr {[info exists keys(-max)] ? [scathe::units::value fit_qcrit -max $keys(-max) ceiling] : $scathe::fitq::ceiling}]
    if {$ceil <= $res} { scathe_error 1910 "fit_qcrit: need -resolution < -max." }
    set dir [expr {[info exists keys(-fit_dir)] ? $keys(-fit_dir) : [scathe::fittab::default_fit_dir]}]
    set r [scathe::fitq::with_search $res $ceil { scathe::fitq::train $cells $sel $devices }]
    set files [scathe::fitq::write_all $r $dir]
    set kinds [lmap {k e} [dict get $r entries] {list $k [dict get $e kind]}]
    scathe::log::msg "fit_qcrit: [llength $kinds] entries ([llength [scathe::fitq::fitted_keys [dict get $r entries]]] fitted), [llength $files] files under $dir ([dict get $r meta wall_s] s, [dict get $r meta decks_run] decks)"
    return [dict create files $files entries [concat {*}$kinds] wall_s [dict get $r meta wall_s] decks [dict get $r meta decks_run] result $r]
}

# ---- write_qcrit -fitted ------------------------------------------------------------------------

# fitted_result DIR CELLS EXTRAPOLATE QS QS_SOURCE -> a char_qcrit-shaped result {meta rows} at the
# current age (and fresh, for the change and SERR) and supply, from DIR/<CELL>.qcrit.fit; every row
# and the meta say fitted (or extrapolated with the distance) and name the training grid. No ngspice.
proc scathe::fitq::fitted_result {dir cells extrapolate qs qs_source} {
    if {[scathe::age::get devices] ne "p"} { scathe_error 1911 "write_qcrit -fitted: the fits are of p-device NBTI; set_age -devices n has no fit." }
    if {![llength $cells]} {
        set cells [lmap f [lsort [glob -nocomplain -directory $dir *.qcrit.fit]] {string map {.qcrit.fit ""} [file tail $f]}]
        if {![llength $cells]} { scathe_error 1907 "write_qcrit -fitted: no .qcrit.fit files under $dir (run fit_qcrit first)." }
    }
    set ages [list [list 0.0 [scathe::age::get stress] p]]
    if {![scathe::age::fresh]} { lappend ages [scathe::qcrit::current_age] }
    set t0 [clock milliseconds]
    set found {}
    set paths {}
    set m0 ""
    foreach c $cells {
        set path [file join $dir $c.qcrit.fit]
        set f [read_file $path]
        set m [dict get $f meta]
        check_meta $c $m $m0
        if {$m0 eq ""} { set m0 $m }
        foreach a $ages { lappend found {*}[evaluate $f $a $extrapolate] }
        lappend paths $path
    }
    set r [scathe::qcrit::table $found $ages [expr {[dict get $m0 resolution_fC] * 1e-15}] [expr {[dict get $m0 ceiling_fC] * 1e-15}] \
        $qs $qs_source $t0 $scathe::run::stats(ran) 0]
    set status [dict create]
    foreach s $found { dict set status [dict get $s name] [dict get $s fitted] }
    dict set r rows [lmap row [dict get $r rows] {dict set row fitted [dict get $status [dict get $row name]]}]
    set dvt [scathe::age::applied]
    set dist [scathe::fit::outside [box $m0] $dvt [scathe::corner::voltage]]
    set st [expr {$dist eq "" ? "fitted" : "extrapolated"}]
    set text [format "%s%s, no ngspice run at this point: Qcrit evaluated at dVth %.1f mV applied, VDD %.4g V from %s (ln quadratic response surface of lib/scathe/fit.tcl); training grid (dVth@VDD, stress %s, devices %s): %s; searches: %s" \
        $st [expr {$dist eq "" ? "" : " ($dist outside the training box)"}] [expr {$dvt*1e3}] [scathe::corner::voltage] [join $paths ", "] \
        [dict get $m0 stress] [dict get $m0 devices] [scathe::fittab::grid_text [dict get $m0 train]] [search_text $m0]]
    foreach k {tr_ps tf_ps} { dict set r meta $k [dict get $m0 $k] }
    dict set r meta ngspice "[dict get $m0 ngspice] (training runs)"
    dict set r meta describe "[scathe::corner::describe]; [scathe::age::describe]"
    dict set r meta fitted $text
    dict set r meta set "[scathe::chartiming::set_tag]_fitted"
    return [dict create result $r status $st distance $dist text $text]
}

# A fit file usable at this corner, consistent with the first one (M0, "" for the first).
proc scathe::fitq::check_meta {cell m m0} {
    if {[dict get $m stress] ne "dc" || [dict get $m devices] ne "p"} {
        scathe_error 1912 "write_qcrit -fitted: $cell.qcrit.fit was trained with stress [dict get $m stress] on the [dict get $m devices]-devices; only a DC p-device training has the applied shift as its axis."
    }
    if {[dict get $m flavour] ne [scathe::corner::get flavour] || [dict get $m corner] ne [scathe::corner::get corner] \
            || abs([dict get $m vnom] - [dict get [scathe::corner::header] nom_voltage]) > 1e-9} {
        scathe_error 1913 "write_qcrit -fitted: $cell.qcrit.fit is for [dict get $m flavour] [dict get $m corner] around [dict get $m vnom] V, not [scathe::corner::get flavour] [scathe::corner::get corner] around [dict get [scathe::corner::header] nom_voltage] V."
    }
    set pulse [list [format %g [expr {[scathe::qcrit::tr] * 1e12}]] [format %g [expr {[scathe::qcrit::tf] * 1e12}]]]
    if {$pulse ne [list [dict get $m tr_ps] [dict get $m tf_ps]]} {
        scathe_error 1914 "write_qcrit -fitted: $cell.qcrit.fit was trained with tr = [dict get $m tr_ps] ps, tf = [dict get $m tf_ps] ps; set_pulse is tr = [lindex $pulse 0] ps, tf = [lindex $pulse 1] ps."
    }
    foreach k {train resolution_fC ceiling_fC} {
        if {$m0 ne "" && [dict get $m $k] ne [dict get $m0 $k]} {
            scathe_error 1914 "write_qcrit -fitted: $cell.qcrit.fit differs from [dict get $m0 cell].qcrit.fit in $k; one table needs one training."
        }
    }
}

# ---- held-out proof (verify_fit -qcrit) ---------------------------------------------------------

# Rows of verify renamed to their cell, for per-cell summaries.
proc scathe::fitq::by_cell {r} {
    return [lmap row [dict get $r rows] {lreplace $row 0 0 [dict get $r entries [lindex $row 0] info cell]}]
}

proc scathe::fitq::training_value {r key dvt vdd} {
    foreach p [dict get $r sweep] {
        if {abs([lindex $p 0] - $dvt) < 1e-9 && abs([lindex $p 1] - $vdd) < 1e-9} { return [dict get [lindex $p 2] $key q] }
    }
}

# Markdown section of the per-entry Qcrit proof.
proc scathe::fitq::report_section {r cells} {
    variable bound
    set m [dict get $r meta]
    set vnom [dict get $r vnom]
    set held [join [lmap h [dict get $r heldout] {format "%g mV @ %.4g V" [expr {[lindex $h 0]*1e3}] [lindex $h 1]}] ", "]
    set lines [list "" "## Qcrit of every storage-node entry (fit_qcrit) against direct searches at the held-out points" ""]
    lappend lines "- Training: char_qcrit's searches of every storage node, stored value and clock phase at the [llength [dict get $r train]] training points ([scathe::fittab::grid_text [dict get $r train]], DC on the [dict get $m devices]-devices); [search_text $m]; [dict get $m wall_s] s, [dict get $m decks_run] decks run."
    lappend lines "- Fit: one ln response surface per entry ([form_text]); an entry with no upset up to the ceiling at every training point has no fit and is listed as such."
    lappend lines "- Held-out: $held (fit::heldout_points, never trained); every fitted entry searched directly there on the p-devices ([dict get $r direct_wall_s] s, [dict get $r direct_decks] decks)."
    set qmin [expr {[llength [dict get $r rows]] ? [tcl::mathfunc::min {*}[lmap row [dict get $r rows] {lindex $row 4}]] : 0}]
    lappend lines [format "- Error: |fitted - direct| / direct. Issue 5 bound: %g%% worst per entry (rows over it marked **over**); the searches' resolution (%g fC) is %s of the smallest direct Qcrit (%.3f fC)." \
        [expr {$bound * 100}] [dict get $m resolution_fC] [expr {$qmin > 0 ? [format %.2f%% [expr {100.0 * [dict get $m resolution_fC] / $qmin}]] : "-"}] $qmin]
    lappend lines "- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.qcrit.fit (`write_qcrit -fitted` reads them)." ""
    lappend lines "| cell | entries fitted | no upset up to [dict get $m ceiling_fC] fC (every training point) | state not reachable | worst error | median error | held-out comparisons |" "|---|---|---|---|---|---|---|"
    set per_cell [scathe::fitseq::summary [by_cell $r]]
    set per_entry [scathe::fitseq::summary [dict get $r rows]]
    foreach c $cells {
        set n [dict create fit 0 no_upset 0 unreachable 0]
        dict for {k e} [dict get $r entries] { if {[dict get $e info cell] eq $c} { dict incr n [dict get $e kind] } }
        set w [expr {[dict exists $per_cell $c] ? [dict get $per_cell $c] : {rel "" "" 0}}]
        lassign $w kind worst med k
        lappend lines [format "| %s | %d | %d | %d | %s | %s | %d |" $c [dict get $n fit] [dict get $n no_upset] [dict get $n unreachable] \
            [expr {$k ? [scathe::fitseq::fmt_err $kind $worst] : "-"}] [expr {$k ? [scathe::fitseq::fmt_err $kind $med] : "-"}] $k]
    }
    lappend lines "" "| cell | node | stored | clock phase | fresh Qcrit at [format %g $vnom] V (fC) | 77 mV DC at [format %g $vnom] V (fC) | worst error | median error | worst at |" "|---|---|---|---|---|---|---|---|---|"
    dict for {k e} [dict get $r entries] {
        set i [dict get $e info]
        if {[dict get $e kind] ne "fit"} {
            set what [expr {[dict get $e kind] eq "no_upset" ? "no upset up to [dict get $m ceiling_fC] fC" : "state not reachable"}]
            lappend lines "| [dict get $i cell] | [dict get $i node] | [dict get $i state] | [dict get $i phase] | $what | $what | - | - | - |"
            continue
        }
        lassign [dict get $per_entry $k] kind worst med
        set wr [lindex [lsort -real -index 6 [lsearch -all -inline -exact -index 0 [dict get $r rows] $k]] end]
        lassign $wr - dvt vdd yf y
        lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %s%s | %s | %g mV %.4g V: fitted %.3f, direct %.3f |" \
            [dict get $i cell] [dict get $i node] [dict get $i state] [dict get $i phase] \
            [training_value $r $k 0.0 $vnom] [training_value $r $k 0.077 $vnom] \
            [scathe::fitseq::fmt_err $kind $worst] [expr {$worst > $bound ? " **over**" : ""}] [scathe::fitseq::fmt_err $kind $med] \
            [expr {$dvt*1e3}] $vdd $yf $y]
    }
    return "[join $lines \n]\n"
}
