# Ageing and voltage fits of sequential cells (issue 5): the measured quantities of a cell at one
# (shift, VDD) point, verify_fit (sweep on fit::training_grid, fit, direct runs at
# fit::heldout_points, report and .fit files) and fitted_value (answers from a .fit file, no ngspice).
#
# Quantities of a cell (units: ps, fC), all measured at the current age and supply:
#   clk-to-Q  cell_rise / cell_fall of the clock arc at one slew/load point (seqdelay or comb);
#   setup     rise / fall constraint of the cell's setup arc at one (constrained, related) slew pair,
#             by constraint::solve's bisection to `setup_res` (its bracket is checked at every
#             point: a bracket that does not hold is an error, never widened);
#   Qcrit     one storage node, state and clock phase, bisection to `qcrit_res` in [0, qcrit_max].

namespace eval scathe::fitseq {
    # Per cell: the clock arc, the setup arc (timing_type, pin) and the Qcrit node/state/phase.
    # Qcrit nodes are held high and restored by a p-device, so p-ageing lowers them
    # (reports/qcrit_R_TT.md: DFFHQNx1 SS -4.7%, DHLx2 net088 -5.9%, ICGx2 MS -5.4% at 41 mV DC).
    variable spec {
        DFFHQNx1 {clock {CLK QN} setup {setup_rising D} qcrit {node SS state 1 phase low}}
        DHLx2    {clock {CLK Q} setup {setup_falling D} qcrit {node net088 state 1 phase low}}
        ICGx2    {clock {CLK GCLK} setup {setup_rising ENA} qcrit {node MS state 1 phase high}}
    }
    # Grid indices of the single table point (delay: slew, load; setup: constrained, related slew).
    variable delay_idx {1 1}
    variable setup_idx {1 1}
    # Setup bisection resolution (s): 0.02 ps, 1% of the smallest fresh value (DFFHQNx1 fall 1.98 ps).
    variable setup_res 0.02e-12
    # Qcrit bisection resolution and ceiling (C): 10 fC holds every node above (<= 2.6 fC fresh).
    variable qcrit_res 0.01e-15
    variable qcrit_max 10e-15
}

proc scathe::fitseq::cell_spec {cell} {
    variable spec
    if {![dict exists $spec $cell]} {
        scathe_error 1701 "verify_fit: no fit quantities defined for $cell (known: [dict keys $spec])."
    }
    return [dict get $spec $cell]
}

# The point of the single delay and setup measurement, SI units.
proc scathe::fitseq::points {} {
    variable delay_idx
    variable setup_idx
    set g [scathe::chartiming::grids]
    set ts 1e-12
    set cs 1e-15
    lassign $delay_idx i j
    lassign $setup_idx a b
    return [dict create slew [expr {[lindex [dict get $g slews] $i] * $ts}] load [expr {[lindex [dict get $g loads] $j] * $cs}] \
        cslew [expr {[lindex [dict get $g cslews1] $a] * $ts}] rslew [expr {[lindex [dict get $g cslews2] $b] * $ts}]]
}

proc scathe::fitseq::find_arc {cell tt pin} {
    foreach a [scathe::cells::arcs $cell] {
        if {[dict get $a timing_type] eq $tt && [dict get $a to] eq $pin} { return $a }
    }
    scathe_error 1702 "verify_fit: $cell has no $tt arc to $pin."
}

# Clock arc delays (ps) of CELLS at the current age/supply: dict CELL -> {cell_rise cell_fall}.
proc scathe::fitseq::delays {cells} {
    set p [points]
    set pt [list [list [dict get $p slew] [dict get $p load]]]
    set out {}
    foreach cell $cells {
        lassign [dict get [cell_spec $cell] clock] from to
        set arc {}
        foreach a [scathe::cells::arcs $cell] {
            if {[dict get $a from] eq $from && [dict get $a to] eq $to} { set arc $a; break }
        }
        if {$arc eq ""} { scathe_error 1703 "verify_fit: $cell has no arc $from -> $to." }
        if {[dict get $arc timing_type] eq "combinational"} {
            set v [lindex [scathe::comb::measure $cell $from $to [dict get $arc timing_sense] [dict get $arc side] $pt] 0]
        } else {
            set v [lindex [scathe::seqdelay::measure_clock $cell [dict get $arc side] $pt] 0]
        }
        dict set out $cell [dict create cell_rise [expr {[dict get $v cell_rise] * 1e12}] cell_fall [expr {[dict get $v cell_fall] * 1e12}]]
    }
    return $out
}

# Setup plans of CELLS (rise and fall), in the order cell x {rise fall}.
proc scathe::fitseq::setup_plans {cells} {
    set p [points]
    set plans {}
    foreach cell $cells {
        lassign [dict get [cell_spec $cell] setup] tt pin
        set arc [find_arc $cell $tt $pin]
        foreach dir {rise fall} {
            lappend plans [scathe::constraint::plan $cell $arc $dir [dict get $p cslew] [dict get $p rslew]]
        }
    }
    return $plans
}

# Setup values (ps) at the current age/supply: dict CELL -> {setup_rise setup_fall}.
# Bracket: around the value measured at the nearest point already measured in this session
# (normalised distance |ds| + |du|), +-(2 ps + 15% of it); bisect checks that bracket in the run.
# Where it does not hold (error 1201), or at the first point, constraint::solve brackets the search
# in its own checked window (+-(20 ps + slews/4), constraint::narrow). Either way the result is the
# smallest passing separation to setup_res inside a bracket verified by ngspice; the guess only
# saves decks (a fixed bracket around the fresh value did not hold: DHLx2 setup rise fell from
# +2.5 ps fresh to -1.8 ps at 77 mV, 0.63 V).
namespace eval scathe::fitseq { variable seen {} }
proc scathe::fitseq::corner_tag {} {
    return [list [scathe::corner::get flavour] [scathe::corner::get corner] [scathe::corner::temp] [points] $scathe::fitseq::setup_res]
}
proc scathe::fitseq::guess {cell dir} {
    variable seen
    lassign [scathe::fit::norm [scathe::age::applied] [scathe::corner::voltage] [dict get [scathe::corner::header] nom_voltage]] s u
    set best ""
    set bd 1e9
    foreach r $seen {
        lassign $r tag c d s0 u0 x
        if {$c ne $cell || $d ne $dir || $tag ne [corner_tag]} continue
        set dist [expr {abs($s - $s0) + abs($u - $u0)}]
        if {$dist < $bd} { set bd $dist; set best $x }
    }
    return $best
}
proc scathe::fitseq::setups {cells} {
    variable setup_res
    variable seen
    set plans [setup_plans $cells]
    set guessed {}
    foreach p $plans {
        set g [guess [dict get $p cell] [dict get $p dir]]
        if {$g ne ""} {
            set w [expr {2e-12 + 0.15 * abs($g)}]
            dict set p lo [expr {max([dict get $p lo], $g - $w)}]
            dict set p hi [expr {min([dict get $p hi], $g + $w)}]
            dict set p narrowed 1
        }
        lappend guessed $p
    }
    set label "fit setup [scathe::age::tag] [format %.4gV [scathe::corner::voltage]]"
    if {[catch {scathe::constraint::solve $guessed $label $setup_res} res opts]} {
        if {[scathe_error_id $opts] ne "1201"} { return -options $opts $res }
        scathe::log::msg "$label: guessed bracket did not hold ($res); searching constraint::solve's own window"
        set res [scathe::constraint::solve $plans $label $setup_res]
    }
    lassign [scathe::fit::norm [scathe::age::applied] [scathe::corner::voltage] [dict get [scathe::corner::header] nom_voltage]] s u
    set out {}
    foreach x $res {
        lappend seen [list [corner_tag] [dict get $x cell] [dict get $x dir] $s $u [dict get $x x]]
        dict set out [dict get $x cell] setup_[dict get $x dir] [expr {[dict get $x x] * 1e12}]
    }
    return $out
}

# Qcrit reference (no-strike) runs: the full qcrit::references (both phases and data, schematic
# and extracted, with the storage-node mapping check) at the first point of each cell in a
# session; afterwards only the two extracted decks (data 0 and 1) of the phase the search uses,
# which is all qcrit::plan reads. PHASES (fit_qcrit: the entries' phases, every cell) replaces the
# spec's phase. Returns the refs dict qcrit::plan takes.
namespace eval scathe::fitseq { variable mapped {} }
proc scathe::fitseq::qcrit_refs {cells age {phases {}}} {
    variable mapped
    set full {}
    set rest {}
    foreach c $cells {
        if {[list [corner_tag] $c] in $mapped} { lappend rest $c } else { lappend full $c }
    }
    set refs [dict create]
    if {[llength $full]} {
        set refs [scathe::qcrit::references $full [list $age]]
        foreach c $full { lappend mapped [list [corner_tag] $c] }
    }
    if {[llength $rest]} {
        set keys {}
        set decks {}
        foreach c $rest {
            foreach phase [expr {[llength $phases] ? $phases : [dict get [cell_spec $c] qcrit phase]}] {
                foreach d {0 1} {
                    lappend keys [list $c $phase $d extracted $age]
                    lappend decks [scathe::qcrit::deck $c $phase $d extracted $age]
                }
            }
        }
        foreach k $keys m [scathe::run::batch $decks "fit qcrit reference states"] { dict set refs $k $m }
    }
    return $refs
}

# Qcrit (fC) of each cell's fit node at the current age/supply: dict CELL -> {qcrit}.
proc scathe::fitseq::qcrits {cells} {
    variable qcrit_res
    variable qcrit_max
    set age [scathe::qcrit::current_age]
    set saved $scathe::qcrit::ceiling
    set scathe::qcrit::ceiling $qcrit_max
    try {
        set refs [qcrit_refs $cells $age]
        set plans {}
        foreach cell $cells {
            set q [dict get [cell_spec $cell] qcrit]
            foreach s [scathe::qcrit::plan [list $cell] [list $age] $refs [list $cell/[dict get $q node]] \
                    [list [dict get $q state]] [list [dict get $q phase]]] {
                lappend plans $s
            }
        }
        set found [scathe::qcrit::run $plans $qcrit_res "fit qcrit"]
    } finally {
        set scathe::qcrit::ceiling $saved
    }
    set out {}
    foreach s $found {
        if {[dict get $s status] ne "upset"} {
            scathe_error 1704 "verify_fit: [dict get $s name]: no upset up to [expr {$qcrit_max * 1e15}] fC ([dict get $s status]); no Qcrit to fit."
        }
        dict set out [dict get $s cell] qcrit [expr {[dict get $s qcrit] * 1e15}]
    }
    return $out
}

# measure CELLS -> flat dict "CELL/quantity" -> value (ps or fC), for fit::sweep.
# WHAT: subset of {delay setup qcrit}.
proc scathe::fitseq::measure {cells {what {delay setup qcrit}}} {
    set parts {}
    if {"delay" in $what} { lappend parts [delays $cells] }
    if {"setup" in $what} { lappend parts [setups $cells] }
    if {"qcrit" in $what} { lappend parts [qcrits $cells] }
    set out {}
    foreach cell $cells {
        foreach p $parts {
            if {[dict exists $p $cell]} {
                dict for {k v} [dict get $p $cell] { dict set out $cell/$k $v }
            }
        }
    }
    return $out
}

# Unit of a quantity name.
proc scathe::fitseq::unit {name} { return [expr {[string match */qcrit $name] ? "fC" : "ps"}] }

# Error of a fitted value against its direct run: relative, except for a setup under
# small_setup ps in magnitude, compared in ps (see verify_fit's help and tests/fit_seq.test).
namespace eval scathe::fitseq { variable small_setup 5.0 }
proc scathe::fitseq::error_of {name fitted direct} {
    variable small_setup
    if {[string match */setup_* $name] && abs($direct) < $small_setup} {
        return [list ps [expr {abs($fitted - $direct)}]]
    }
    return [list rel [expr {abs($fitted - $direct) / abs($direct)}]]
}

# ---- verify_fit ---------------------------------------------------------------------------------

# run CELLS -> dict: vnom train heldout sweep_train fits sweep_held rows
# (rows: {name dvt vdd fitted direct kind err}). DEVICES: p, or n (planted fault) for the training
# sweep; the held-out direct runs are always on the p-devices.
proc scathe::fitseq::run {cells {devices p} {stress dc}} {
    set vnom [scathe::corner::voltage]
    set train [scathe::fit::training_grid $vnom]
    set held [scathe::fit::heldout_points $vnom]
    foreach h $held {
        if {$h in $train} { scathe_error 1705 "verify_fit: held-out point $h is in the training grid." }
    }
    set m [list scathe::fitseq::measure $cells]
    set st [scathe::fit::sweep_on $m $train $stress $devices]
    set sh [scathe::fit::sweep_on $m $held $stress p]
    set fits [scathe::fit::fit_sweep $st $vnom]
    return [dict create vnom $vnom train $train heldout $held sweep_train $st sweep_held $sh fits $fits \
        rows [compare $fits $sh] devices $devices stress $stress]
}

# compare FITS SWEEP -> rows {name dvt vdd fitted direct kind err} (kind rel or ps).
proc scathe::fitseq::compare {fits sweep} {
    set rows {}
    foreach r $sweep {
        lassign $r dvt vdd vals
        dict for {n f} $fits {
            set y [dict get $vals $n]
            set yf [scathe::fit::eval $f $dvt $vdd]
            lappend rows [list $n $dvt $vdd $yf $y {*}[error_of $n $yf $y]]
        }
    }
    return $rows
}

# Worst and median error per quantity: dict name -> {kind worst median n}.
proc scathe::fitseq::summary {rows} {
    set by [dict create]
    foreach r $rows {
        lassign $r n dvt vdd yf y kind e
        dict lappend by $n [list $kind $e]
    }
    set out {}
    dict for {n l} $by {
        set kinds [lsort -unique [lmap x $l {lindex $x 0}]]
        set es [lmap x $l {lindex $x 1}]
        set ss [lsort -real $es]
        set k [llength $ss]
        set med [expr {$k % 2 ? [lindex $ss [expr {$k/2}]] : 0.5 * ([lindex $ss [expr {$k/2-1}]] + [lindex $ss [expr {$k/2}]])}]
        dict set out $n [list [join $kinds /] [lindex $ss end] $med $k]
    }
    return $out
}

proc scathe::fitseq::fmt_err {kind e} {
    if {$kind eq "ps"} { return [format "%.3f ps" $e] }
    return [format "%.2f%%" [expr {$e * 100}]]
}

# Form text of a fit (for the report).
proc scathe::fitseq::form_text {} {
    return "g(y) = c0 + c1 s + c2 s^2 + c3 u + c4 u^2 + c5 s u, s = dVth/77 mV, u = (VDD - VDD_nom)/(0.1 VDD_nom); g = ln y where y > 0 at every training point (delays, Qcrit, positive setup), g = y otherwise; linear least squares (SVD) over the 12 training points. Source: second-order expansion of the log of the alpha-power-law delay t_d ~ C VDD/(VDD - Vth - dVth)^alpha (Sakurai and Newton, IEEE JSSC 25(2), 1990); see lib/scathe/fit.tcl."
}

# Write the .fit files: one per cell, one line per quantity ("quantity unit fit::to_line").
proc scathe::fitseq::write_fits {result dir} {
    file mkdir $dir
    set files {}
    set by [dict create]
    dict for {n f} [dict get $result fits] {
        lassign [split $n /] cell q
        dict lappend by $cell [list $q [unit $n] $f]
    }
    set grid [lmap p [dict get $result train] {format "%gmV@%gV" [expr {[lindex $p 0]*1e3}] [format %.4g [lindex $p 1]]}]
    dict for {cell l} $by {
        set f [file join $dir $cell.fit]
        set txt "# Scathe fit coefficients: $cell, [scathe::corner::describe]; ngspice [scathe::env::ngspice_version]\n"
        append txt "# form: [form_text]\n"
        append txt "# training grid (dVth@VDD, stress [dict get $result stress], devices [dict get $result devices]): $grid\n"
        append txt "# line: quantity unit form vnom {dvt_min dvt_max vdd_min vdd_max} {c0 .. c5}\n"
        foreach x $l {
            lassign $x q u fit
            append txt "$q $u [scathe::fit::to_line $fit]\n"
        }
        scathe::fitseq::write_atomic $f $txt
        lappend files $f
    }
    return $files
}

proc scathe::fitseq::write_atomic {f txt} {
    set tmp $f.tmp[pid]
    set h [open $tmp w]
    puts -nonewline $h $txt
    close $h
    file rename -force $tmp $f
}

# Read a .fit file: dict quantity -> {unit fit}; the header lines are returned under key "#".
proc scathe::fitseq::read_fits {f} {
    set lines [scathe::fit::file_lines $f 1706 "fitted_value: no fit file $f (run verify_fit first)."]
    set out [dict create]
    set head {}
    foreach l $lines {
        if {[string match "#*" $l]} { lappend head $l; continue }
        if {[string trim $l] eq ""} continue
        set q [lindex $l 0]
        dict set out $q [list [lindex $l 1] [scathe::fit::from_line [lrange $l 2 end]]]
    }
    dict set out # $head
    return $out
}

# The constraint criterion stated with the fit's setup resolution (not the table default).
proc scathe::fitseq::criterion_at_res {} {
    set saved $scathe::constraint::resolution
    set scathe::constraint::resolution $scathe::fitseq::setup_res
    try { return [scathe::constraint::criterion_text] } finally { set scathe::constraint::resolution $saved }
}

proc scathe::fitseq::write_report {result cells file elapsed {extra ""}} {
    set s [summary [dict get $result rows]]
    set vnom [dict get $result vnom]
    set p [points]
    set md "# Ageing and voltage fits, flavour [scathe::corner::get flavour], corner [scathe::corner::get corner]\n\n"
    append md "- Written by `verify_fit` ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC): [scathe::corner::describe]; ngspice [scathe::env::ngspice_version]; wall time [format %.0f $elapsed] s\n"
    append md "- Form: [form_text]\n"
    append md "- Training grid ([llength [dict get $result train]] points, NBTI [dict get $result stress] on the [dict get $result devices]-devices): shifts {0 22 41 77} mV x VDD {0.9 1.0 1.1} x [format %g $vnom] V\n"
    append md "- Held-out points, chosen by `fit::heldout_points` (never in the training grid, checked): "
    append md [join [lmap h [dict get $result heldout] {format "%g mV @ %.4g V" [expr {[lindex $h 0]*1e3}] [lindex $h 1]}] ", "]
    append md "; each verified by a direct ngspice run on the p-devices\n"
    append md [format "- Quantities: clock arc cell_rise/cell_fall at slew %g ps, load %g fF; setup rise/fall at constrained %g ps, related %g ps, bisection to %g ps (criterion: %s); Qcrit by bisection to %g fC in \[0, %g fC\], strike %s (storage-node mapping checked against the schematic at the first point of each cell)\n" \
        [expr {[dict get $p slew]*1e12}] [expr {[dict get $p load]*1e15}] [expr {[dict get $p cslew]*1e12}] [expr {[dict get $p rslew]*1e12}] \
        [expr {$scathe::fitseq::setup_res*1e12}] [criterion_at_res] [expr {$scathe::fitseq::qcrit_res*1e15}] [expr {$scathe::fitseq::qcrit_max*1e15}] [scathe::qcrit::pulse_text]]
    append md [format "- Error: |fitted - direct| / |direct|; a setup under %g ps in magnitude is compared in ps. Bounds (issue 5, asserted by tests/fit_seq.test): worst error at most 5%%; in ps at most 0.25 ps (5%% of the 5 ps crossover; the 0.02 ps bisection resolution moved a held-out setup by < 0.02 ps when rerun at 0.005 ps).\n" $scathe::fitseq::small_setup]
    append md "- Coefficients: build/liberty/<flavour>_<corner>_fit/<CELL>.fit (one line per quantity, `fit::to_line`).\n\n"
    append md "| cell | quantity | node / arc | unit | form | fresh nominal | worst error | median error | held-out points |\n|---|---|---|---|---|---|---|---|---|\n"
    set vnom_row {}
    foreach r [dict get $result sweep_train] {
        if {[lindex $r 0] == 0 && abs([lindex $r 1] - $vnom) < 1e-9} { set vnom_row [lindex $r 2] }
    }
    foreach cell $cells {
        set sp [cell_spec $cell]
        dict for {n x} $s {
            if {![string match $cell/* $n]} continue
            lassign $x kind worst med k
            set q [lindex [split $n /] 1]
            switch -glob -- $q {
                cell_* { set what "[join [dict get $sp clock] ->]" }
                setup_* { set what "[lindex [dict get $sp setup] 1] [lindex [dict get $sp setup] 0]" }
                default { set qq [dict get $sp qcrit]; set what "[dict get $qq node] stored [dict get $qq state], clock [dict get $qq phase]" }
            }
            append md [format "| %s | %s | %s | %s | %s | %.4g | %s | %s | %d |\n" $cell $q $what [unit $n] \
                [dict get [dict get $result fits] $n form] [dict get $vnom_row $n] [fmt_err $kind $worst] [fmt_err $kind $med] $k]
        }
    }
    append md "\n## Held-out rows\n\n| quantity | dVth (mV) | VDD (V) | fitted | direct | error |\n|---|---|---|---|---|---|\n"
    foreach r [dict get $result rows] {
        lassign $r n dvt vdd yf y kind e
        append md [format "| %s | %g | %.4g | %.4f | %.4f | %s |\n" $n [expr {$dvt*1e3}] $vdd $yf $y [fmt_err $kind $e]]
    }
    append md $extra
    file mkdir [file dirname $file]
    write_atomic $file $md
    return $file
}

define_cmd_args verify_fit {[-cells {CELL ...}] [-stress dc|ac] [-devices p|n] [-report file] [-fit_dir dir] [-tables [-points sample|full] [-work dir]] [-qcrit]} \
    "Fit clock-arc delay, setup and Qcrit of each cell over threshold shift and supply, and prove the fits at points they never saw. Trains on fit::training_grid (shifts 0, 22, 41, 77 mV x VDD 0.9, 1.0, 1.1 x nominal), fits the quadratic response surface of lib/scathe/fit.tcl per quantity, picks the held-out points with fit::heldout_points (30 and 60 mV x 0.95 and 1.05 x nominal; never added to training), runs ngspice directly there and writes reports/fit_<flavour>_<corner>.md (grid, form and source, held-out points, worst and median error per cell and quantity) and build/liberty/<flavour>_<corner>_fit/<CELL>.fit (one line per quantity). Cells: DFFHQNx1, DHLx2, ICGx2 (default all three). -devices n trains with the shift on the n-devices (planted-fault mode; the report then names it). With -tables it also fits whole tables (fit_tables: char_timing at every training point on the -points grid, default sample, every table point and pin capacitance fitted, <CELL>.tables.fit written to the fit folder), characterises each cell directly by char_timing at the same held-out points on the same grid, compares every table point and adds worst and median error per cell and arc type to the report (DC stress only). With -qcrit it also fits Qcrit of every storage-node entry of each cell (fit_qcrit: char_qcrit's searches of every node, stored value and clock phase at every training point, ceiling 80 fC, <CELL>.qcrit.fit written to the fit folder), searches every fitted entry directly at the same held-out points and adds worst and median error per cell and per entry to the report (DC stress only). Returns a dict {report file fits files summary {quantity {kind worst median n}} tables {..} qcrit {..}}."
proc verify_fit {args} {
    parse_key_args verify_fit args keys {-cells -stress -devices -report -fit_dir -points -work} flags {-tables -qcrit}
    check_argc verify_fit $args 0 0
    set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [dict keys $scathe::fitseq::spec]}]
    foreach c $cells { scathe::fitseq::cell_spec $c; scathe::qcrit::config $c; scathe::cells::get $c }
    set stress [expr {[info exists keys(-stress)] ? [string tolower $keys(-stress)] : "dc"}]
    if {$stress ni {ac dc}} { scathe_error 1707 "verify_fit: -stress takes ac or dc." }
    set devices [expr {[info exists keys(-devices)] ? $keys(-devices) : "p"}]
    if {$devices ni {p n}} { scathe_error 1708 "verify_fit: -devices must be p or n." }
    set report [expr {[info exists keys(-report)] ? $keys(-report) : [file join $scathe::home reports fit_[scathe::fittab::fit_tag].md]}]
    set fdir [expr {[info exists keys(-fit_dir)] ? $keys(-fit_dir) : [scathe::fittab::default_fit_dir]}]
    set t0 [clock milliseconds]
    if {!$flags(-tables) && ([info exists keys(-points)] || [info exists keys(-work)])} {
        scathe_error 1815 "verify_fit: -points and -work go with -tables."
    }
    if {$flags(-tables) && $stress ne "dc"} { scathe_error 1814 "verify_fit: -tables trains under DC stress only (the fits' axis is the applied shift)." }
    if {$flags(-qcrit) && $stress ne "dc"} { scathe_error 1915 "verify_fit: -qcrit trains under DC stress only (the fits' axis is the applied shift)." }
    set r [scathe::fitseq::run $cells $devices $stress]
    set files [scathe::fitseq::write_fits $r $fdir]
    set extra ""
    set tr {}
    if {$flags(-tables)} {
        set pts [expr {[info exists keys(-points)] ? $keys(-points) : "sample"}]
        if {$pts ni {sample full}} { scathe_error 1806 "verify_fit: -points wants sample or full, not '$pts'." }
        set work [expr {[info exists keys(-work)] ? $keys(-work) : [scathe::fittab::default_work]}]
        set tr [scathe::fittab::verify $cells [list -points $pts] * $work $devices]
        lappend files {*}[scathe::fittab::write_all $tr $fdir]
        set extra [scathe::fittab::report_section $tr $cells]
    }
    if {$flags(-qcrit)} {
        set qr [scathe::fitq::verify $cells {{} {0 1} {high low}} $devices]
        lappend files {*}[scathe::fitq::write_all $qr $fdir]
        append extra [scathe::fitq::report_section $qr $cells]
    }
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    scathe::fitseq::write_report $r $cells $report $el $extra
    scathe::log::msg "verify_fit: $report, [llength $files] fit files under $fdir ([format %.0f $el] s)"
    set out [dict create report $report fits $files summary [scathe::fitseq::summary [dict get $r rows]] result $r]
    if {$flags(-tables)} { dict set out tables [dict create summary [scathe::fittab::summary [dict get $tr rows]] result $tr] }
    if {$flags(-qcrit)} {
        dict set out qcrit [dict create cells [scathe::fitseq::summary [scathe::fitq::by_cell $qr]] entries [scathe::fitseq::summary [dict get $qr rows]] result $qr]
    }
    return $out
}

# ---- fitted_value -------------------------------------------------------------------------------

define_cmd_args fitted_value {cell quantity [-dir dir] [-extrapolate]} \
    "Answer a quantity (cell_rise, cell_fall, setup_rise, setup_fall, qcrit) of a cell at the current age (set_age) and supply (set_corner -voltage) from the stored fit file build/liberty/<flavour>_<corner>_fit/<CELL>.fit written by verify_fit, without running ngspice. The fit variable is the applied shift (the DC training grid's; an AC age uses dVth_DC * 0.5^(1/6)). Inside the training box the answer is marked 'fitted' with the training grid; outside it refuses (error 1711) unless -extrapolate is given, then it is marked 'extrapolated' with the distance outside the box. Returns a dict {value unit status fitted|extrapolated distance text grid dvt_applied vdd}."
proc fitted_value {args} {
    parse_key_args fitted_value args keys {-dir} flags {-extrapolate}
    check_argc fitted_value $args 2 2
    if {[info exists keys(-dir)]} { scathe::cmd::need_dir fitted_value -dir $keys(-dir) }
    lassign $args cell q
    if {[scathe::age::get devices] ne "p"} { scathe_error 1712 "fitted_value: the fits are of p-device NBTI; -devices n has no fit." }
    set dir [expr {[info exists keys(-dir)] ? $keys(-dir) : [scathe::fittab::default_fit_dir]}]
    set fits [scathe::fitseq::read_fits [file join $dir $cell.fit]]
    if {![dict exists $fits $q]} {
        scathe_error 1710 "fitted_value: $cell has no fit of '$q' (has: [lsearch -all -inline -not [dict keys $fits] #])."
    }
    lassign [dict get $fits $q] unit f
    set grid [string trim [string map {"# training grid" "training grid"} [lsearch -inline [dict get $fits #] "# training grid*"]]]
    if {![string match "*stress dc*" $grid]} {
        scathe_error 1714 "fitted_value: $cell.fit was not trained under DC stress ($grid); its shift axis is not the applied shift."
    }
    set dvt [scathe::age::applied]
    set vdd [scathe::corner::voltage]
    if {abs([dict get $f vnom] - [dict get [scathe::corner::header] nom_voltage]) > 1e-9} {
        scathe_error 1713 "fitted_value: $cell.fit was trained around [dict get $f vnom] V, the corner's nominal is [dict get [scathe::corner::header] nom_voltage] V."
    }
    set dist [scathe::fit::outside [dict get $f box] $dvt $vdd]
    set status fitted
    if {$dist ne ""} {
        if {!$flags(-extrapolate)} {
            scathe_error 1711 "fitted_value: $cell $q at [format %.1f [expr {$dvt*1e3}]] mV, [format %.4g $vdd] V is outside the training box ($dist); give -extrapolate to accept an extrapolated value."
        }
        set status extrapolated
    }
    set v [scathe::fit::eval $f $dvt $vdd]
    set text [format "%s %s = %.4g %s (%s%s; dVth %.1f mV applied, VDD %.4g V; %s)" $cell $q $v $unit $status \
        [expr {$dist ne "" ? ": $dist" : ""}] [expr {$dvt*1e3}] $vdd $grid]
    scathe::log::msg $text
    return [dict create value $v unit $unit status $status distance $dist text $text grid $grid dvt_applied $dvt vdd $vdd]
}
