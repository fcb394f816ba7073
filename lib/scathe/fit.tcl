# Fits of a characterised quantity y (a delay table point, a constraint, a Qcrit) over the
# threshold shift dvt and the supply VDD, so that any age and supply inside the training box
# is answered without running ngspice.
#
# Form (one per quantity): a quadratic response surface in normalised variables
#     s = dvt / 77 mV,  u = (VDD - VDD_nom) / (0.1 VDD_nom)
#     g(y) = c0 + c1 s + c2 s^2 + c3 u + c4 u^2 + c5 s u
# with g = ln for quantities that are positive at every training point (delays, transitions,
# Qcrit) and g = identity otherwise (setup/hold, which may cross zero).
# Why: the alpha-power law (Sakurai and Newton, IEEE JSSC 25(2), 1990) gives
#     t_d ~ C VDD / (VDD - Vth - dvt)^alpha,
# whose logarithm is smooth in dvt and VDD with small curvature over 0..77 mV and +-10% VDD; a
# second-order expansion of it has 6 coefficients, fewer than the 12 training points (4 shifts x
# 3 supplies), and is solved by linear least squares (tcllib math::linearalgebra, SVD).
# Quality is never assumed: verify_fit compares against direct runs at held-out points.

package require math::linearalgebra

namespace eval scathe::fit {
    variable s_scale 0.077
    variable u_scale 0.1
}

proc scathe::fit::basis {s u} {
    return [list 1.0 $s [expr {$s * $s}] $u [expr {$u * $u}] [expr {$s * $u}]]
}

proc scathe::fit::norm {dvt vdd vnom} {
    variable s_scale
    variable u_scale
    return [list [expr {$dvt / $s_scale}] [expr {($vdd - $vnom) / ($u_scale * $vnom)}]]
}

# fit SAMPLES VNOM ?FORM?: SAMPLES is a list of {dvt vdd y}. Returns dict form coefs box.
# FORM: auto (ln where every y > 0, as above), ln, or lin.
proc scathe::fit::fit {samples vnom {form auto}} {
    set log [expr {$form ne "lin"}]
    foreach smp $samples { if {[lindex $smp 2] <= 0} { set log 0 } }
    if {$form eq "ln" && !$log} { scathe_error 1508 "fit: form ln asked for a quantity that is not positive at every training point." }
    set A {}
    set b {}
    set dvts {}
    set vdds {}
    foreach smp $samples {
        lassign $smp dvt vdd y
        lassign [norm $dvt $vdd $vnom] s u
        lappend A [basis $s $u]
        lappend b [expr {$log ? log($y) : double($y)}]
        lappend dvts $dvt
        lappend vdds $vdd
    }
    if {[llength $samples] < 6} { scathe_error 1501 "fit: need at least 6 training points, got [llength $samples]." }
    set c [math::linearalgebra::leastSquaresSVD $A $b]
    return [dict create form [expr {$log ? "ln" : "lin"}] coefs $c vnom $vnom \
        box [list [tcl::mathfunc::min {*}$dvts] [tcl::mathfunc::max {*}$dvts] \
                  [tcl::mathfunc::min {*}$vdds] [tcl::mathfunc::max {*}$vdds]]]
}

proc scathe::fit::eval {f dvt vdd} {
    lassign [norm $dvt $vdd [dict get $f vnom]] s u
    set g 0.0
    foreach c [dict get $f coefs] x [basis $s $u] { set g [expr {$g + $c * $x}] }
    return [expr {[dict get $f form] eq "ln" ? exp($g) : $g}]
}

# Where (dvt, vdd) lies against the training box: "" inside, else a text with the distance.
proc scathe::fit::outside {box dvt vdd} {
    lassign $box d0 d1 v0 v1
    set out {}
    if {$dvt < $d0 - 1e-12} { lappend out [format "dvt %.1f mV below %.1f mV" [expr {$dvt*1e3}] [expr {$d0*1e3}]] }
    if {$dvt > $d1 + 1e-12} { lappend out [format "dvt %.1f mV above %.1f mV" [expr {$dvt*1e3}] [expr {$d1*1e3}]] }
    if {$vdd < $v0 - 1e-9} { lappend out [format "VDD %.3f V below %.3f V" $vdd $v0] }
    if {$vdd > $v1 + 1e-9} { lappend out [format "VDD %.3f V above %.3f V" $vdd $v1] }
    return [join $out ", "]
}

# Training grid and held-out points of a corner (nominal supply vnom).
proc scathe::fit::training_grid {vnom} {
    set g {}
    foreach d {0 0.022 0.041 0.077} {
        foreach k {0.9 1.0 1.1} { lappend g [list $d [expr {$k * $vnom}]] }
    }
    return $g
}
# Held out: shifts 30 and 60 mV (never trained) at supplies halfway between training supplies.
proc scathe::fit::heldout_points {vnom} {
    set g {}
    foreach d {0.030 0.060} {
        foreach k {0.95 1.05} { lappend g [list $d [expr {$k * $vnom}]] }
    }
    return $g
}

# Lines of a stored fit file; error ID with MSG when it cannot be read.
# Every stored fit file opens with "# Scathe ... fits: CELL, <corner::describe>; ...": the
# flavour, corner, view, temperature and card it was trained at must be the current ones (the
# supply is a variable of the fit), else error 1715; a file that does not state them, 1716.
proc scathe::fit::file_lines {path id msg} {
    if {![file readable $path]} { scathe_error $id $msg }
    set h [open $path]
    try { set lines [split [read $h] \n] } finally { close $h }
    set d [scathe::corner::parse_describe [lindex $lines 0]]
    if {$d eq ""} { scathe_error 1716 "$path does not state the corner and conditions it was trained at (first line); train it again." }
    set want [dict create flavour [scathe::corner::get flavour] corner [scathe::corner::get corner] {*}[dict remove [scathe::corner::conditions] vdd]]
    set diff [scathe::corner::condition_diff [dict merge [dict remove $d conditions] [dict get $d conditions]] $want]
    if {$diff ne ""} {
        scathe_error 1715 "$path was trained under other conditions: $diff; a fit answers only at the flavour, corner, view, temperature and card it was trained at. Train it under these conditions (its default folder is [file tail [scathe::fittab::default_fit_dir]])."
    }
    return $lines
}

# Serialise a fit as one line: form vnom box coefs.
proc scathe::fit::to_line {f} {
    set c [lmap x [dict get $f coefs] {format %.10g $x}]
    return "[dict get $f form] [dict get $f vnom] {[dict get $f box]} {$c}"
}
proc scathe::fit::from_line {line} {
    lassign $line form vnom box coefs
    return [dict create form $form vnom $vnom box $box coefs $coefs]
}

# Run MEASURE (a command prefix returning a dict name -> value under the current age and supply)
# at every {dvt vdd} point; returns a list of {dvt vdd values}. Age and supply are restored.
proc scathe::fit::sweep {measure points {stress dc}} {
    set saved_v $scathe::corner::state(voltage)
    set saved_age [array get scathe::age::state]
    set out {}
    try {
        foreach p $points {
            lassign $p dvt vdd
            set scathe::corner::state(voltage) $vdd
            scathe::age::set_age $dvt $stress [scathe::age::get devices] "fit sweep"
            lappend out [list $dvt $vdd [{*}$measure]]
        }
    } finally {
        set scathe::corner::state(voltage) $saved_v
        array set scathe::age::state $saved_age
    }
    return $out
}

# sweep_on MEASURE POINTS STRESS DEVICES: sweep with the shift on DEVICES (p, or n for the planted
# fault); the age is restored afterwards.
proc scathe::fit::sweep_on {measure points stress devices} {
    set saved [array get scathe::age::state]
    try {
        scathe::age::set_age 0.0 $stress $devices "fit sweep"
        return [sweep $measure $points $stress]
    } finally {
        array set scathe::age::state $saved
    }
}

# Fit every named value of a sweep; returns dict name -> fit.
proc scathe::fit::fit_sweep {sweep vnom} {
    set names [dict keys [lindex $sweep 0 2]]
    set fits {}
    foreach n $names {
        set smp {}
        foreach r $sweep { lappend smp [list [lindex $r 0] [lindex $r 1] [dict get [lindex $r 2] $n]] }
        dict set fits $n [fit $smp $vnom]
    }
    return $fits
}

# Compare fits with direct runs at held-out points. Returns a list of
# {name dvt vdd fitted direct relerr}, relerr as a fraction.
proc scathe::fit::verify {fits measure points {stress dc}} {
    set rows {}
    foreach r [sweep $measure $points $stress] {
        lassign $r dvt vdd vals
        dict for {n f} $fits {
            set y [dict get $vals $n]
            set yf [eval $f $dvt $vdd]
            lappend rows [list $n $dvt $vdd $yf $y [expr {abs($yf - $y) / abs($y)}]]
        }
    }
    return $rows
}
