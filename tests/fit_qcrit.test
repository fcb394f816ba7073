# Reference: direct char_qcrit searches (qcrit::plan / qcrit::run, p-device NBTI, DC, same decks, 0.01 fC bisection) of the same DFFHQNx1 entries at the held-out points 30 mV @ 0.735 V and 60 mV @ 0.665 V (fit::heldout_points, never in the training grid); issue 5 bound: worst error <= 5% per entry. One bisection step (0.0098 fC in [0, 10 fC]) is 0.4-0.6% of these Qcrit values, well inside the bound.
#
# Sample (fixed, small enough for CI): DFFHQNx1 node SS with the clock low (the slave latch holds),
# both stored values: SS stored 1 is held high and restored by a p-device (p-ageing lowers it:
# 2.10 -> 1.90 fC at 77 mV, 0.7 V), SS stored 0 is held low and restored by an n-device. Trained by
# fit_qcrit on fit::training_grid (12 points), ceiling 10 fC (every Qcrit of this node is below
# 3 fC at every training point; each search is then 1 ceiling deck + 10 bisection steps).
# Held-out: 30 mV @ 0.735 V and 60 mV @ 0.665 V, two of the four fit::heldout_points: each shift
# and each supply once, and among them the most aged point at the lowest supply (where the p-device
# fit errs most and the fault shows most). Measured 2026-12-16 at all four points: worst 0.34%
# (SS/1 at 60 mV 0.665 V), SS/0 worst 0.22% (30 mV 0.735 V), so the two chosen hold both worsts.
# Planted fault (issue 5): training with the shift on the n-devices, against the same p-device
# direct runs. Measured: 60 mV @ 0.665 V: SS/1 10.08%, SS/0 9.40%; 30 mV @ 0.735 V: 2.90%, 2.52%
# (60 mV @ 0.735 V: 6.93%, 6.32%; 30 mV @ 0.665 V: 4.49%, 4.54%). The n-shift leaves SS/1 flat
# (1.77 fC at 0.63 V at every shift) and lowers SS/0 (2.13 -> 1.83 fC), the opposite of p-ageing.
# Wall time (2026-12-16, `taskset -c 2,3`, SCATHE_JOBS=2, cold cache): 291 s and 270 s in two
# runs, 630 decks each (p training 132 s / 294 decks, two held-out points 48 decks, n training
# 136 s / 288 decks; the rest runs no ngspice). The file prints its own "fit_qcrit.test wall" line at the end.
# Everything is written below the test's cache (fit files, tables): build/ is never touched.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache fit_qcrit
load_cells seq_qcrit

set ::FQ(t0) [clock milliseconds]
set ::FQ(ran0) $scathe::run::stats(ran)
set ::FQ(root) [scathe::env::cache_dir]
set ::FQ(sel) {-cells DFFHQNx1 -nodes SS -phases low -max 10fC}
set ::FQ(keys) {DFFHQNx1/SS/0/low DFFHQNx1/SS/1/low}
set ::FQ(bound) 0.05
foreach k {fit fit_n out} { set ::FQ($k) [file join $::FQ(root) $k] }

# The p-device training (fit_qcrit), once per file.
proc fq_train {} {
    if {![info exists ::FQ(p)]} {
        reset_scathe
        set ::FQ(p) [fit_qcrit {*}$::FQ(sel) -fit_dir $::FQ(fit)]
        puts "fit_qcrit.test: p training [dict get $::FQ(p) wall_s] s, [dict get $::FQ(p) decks] decks"
    }
    return [dict get $::FQ(p) result]
}
# Direct searches at the two held-out points, once per file.
proc fq_direct {} {
    if {![info exists ::FQ(direct)]} {
        set r [fq_train]
        set held [scathe::fit::heldout_points [dict get $r vnom]]
        set pts [list [lindex $held 1] [lindex $held 2]]
        foreach p $pts want {{0.030 0.735} {0.060 0.665}} {
            if {abs([lindex $p 0] - [lindex $want 0]) > 1e-9 || abs([lindex $p 1] - [lindex $want 1]) > 1e-9} { error "held-out points changed: $pts" }
        }
        set ::FQ(direct) [scathe::fitq::direct $r $pts]
    }
    return $::FQ(direct)
}
# Worst error per entry of fit result R against the direct runs: dict key -> {worst where}.
proc fq_worst {r} {
    set out {}
    foreach row [scathe::fitq::compare $r [fq_direct]] {
        lassign $row k dvt vdd yf y kind e
        if {![dict exists $out $k] || $e > [lindex [dict get $out $k] 0]} {
            dict set out $k [list $e [format "%g mV %.4g V: fitted %.4f direct %.4f" [expr {$dvt*1e3}] $vdd $yf $y]]
        }
    }
    dict for {k w} $out { puts [format "fit_qcrit.test: %s worst %.2f%% at %s" $k [expr {[lindex $w 0]*100}] [lindex $w 1]] }
    return $out
}

test fit-qcrit-train-1 {fit_qcrit fits both entries and writes DFFHQNx1.qcrit.fit naming the corner, ngspice, form, training grid, stress and devices} -setup reset_scathe -body {
    set r [fq_train]
    set h [open [file join $::FQ(fit) DFFHQNx1.qcrit.fit]]
    set txt [read $h]
    close $h
    list [dict get $::FQ(p) entries] [llength [dict get $r train]] \
        [string match "*corner TT flavour R*ngspice-45*form: g(y)*Sakurai*training grid (dVth@VDD, stress dc, devices p): 0mV@0.63V*77mV@0.77V*" $txt] \
        [llength [regexp -all -inline -line {^entry .* fit ln } $txt]]
} -result {{DFFHQNx1/SS/0/low fit DFFHQNx1/SS/1/low fit} 12 1 2}

# Control of the fault below: the correct p-device fit.
test fit-qcrit-heldout-1 {p-device fit: worst error per entry <= 5% against direct searches at 30 mV 0.735 V and 60 mV 0.665 V} -setup reset_scathe -body {
    set bad {}
    set w [fq_worst [fq_train]]
    dict for {k x} $w { if {[lindex $x 0] > $::FQ(bound)} { lappend bad "$k [lindex $x 1]" } }
    list [lsort [dict keys $w]] $bad
} -result [list $::FQ(keys) {}]

# Reference: the same p-device direct runs. Planted fault: the training sweep puts the shift on the
# n-devices (fit_qcrit -devices n); measured over 5% on both entries at 60 mV 0.665 V (header).
test fit-qcrit-fault-ndev-1 {planted fault: the fit trained on the n-devices misses the p-device direct runs by more than 5% on each entry} -setup reset_scathe -body {
    set n [fit_qcrit {*}$::FQ(sel) -devices n -fit_dir $::FQ(fit_n)]
    puts "fit_qcrit.test: n training [dict get $n wall_s] s, [dict get $n decks] decks"
    set over {}
    dict for {k w} [fq_worst [dict get $n result]] { if {[lindex $w 0] > $::FQ(bound)} { lappend over $k } }
    lsort $over
} -result $::FQ(keys)

# Reference: fit::eval of the fits just trained (the written tables must play back the fit), and
# issue 5: between training points every output says fitted and names the training grid; outside
# the box it refuses, or with -extrapolate says extrapolated with the distance. No ngspice runs.
test fit-qcrit-fitted-1 {write_qcrit -fitted at 30 mV / 0.66 V plays back the fits, says fitted and names the grid; 90 mV is refused, and extrapolated with its distance under -extrapolate; no ngspice} -setup reset_scathe -body {
    set r [fq_train]
    set f [count_ngspice]
    set_age -dvt 30mV
    set_corner -voltage 0.66V
    set a [write_qcrit -fitted -fit_dir $::FQ(fit) -dir $::FQ(out)]
    set ok 1
    foreach row [scathe::qcrit::rows_where [dict get $a result] age dc30mV] {
        set k [scathe::fitq::key DFFHQNx1 SS [dict get $row state] low]
        set want [scathe::fit::eval [dict get $r entries $k fit] 0.030 0.66]
        if {abs([dict get $row qcrit_fC] - $want) > 1e-5 * $want || [scathe::qcrit::result_text $row] ne "fitted"} { set ok 0 }
    }
    set csv [lindex [dict get $a files] 0]
    set h [open $csv]; set txt [read $h]; close $h
    set_age -dvt 90mV
    set e [scathe_catch {write_qcrit -fitted -fit_dir $::FQ(fit) -dir $::FQ(out)}]
    set x [write_qcrit -fitted -fit_dir $::FQ(fit) -dir $::FQ(out) -extrapolate]
    set h [open [lindex [dict get $x files] 0]]; set xtxt [read $h]; close $h
    set n [ngspice_runs $f]
    unset ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT)
    list [dict get $a status] $ok [file tail $csv] \
        [string match "*FITTED (fitted*training grid (dVth@VDD, stress dc, devices p): 0mV@0.63V*77mV@0.77V*" $txt] \
        [llength [regexp -all -inline -line {,dc30mV,dc,30,.*,fitted,} $txt]] \
        [lindex $e 0] [dict get $x status] [dict get $x distance] \
        [llength [regexp -all -inline -line {,dc90mV,.*,extrapolated: dvt 90.0 mV above 77.0 mV,} $xtxt]] $n
} -cleanup reset_scathe -result {fitted 1 qcrit_R_TT_dvt30mV_dc_0p66V_fitted.csv 1 2 1909 extrapolated {dvt 90.0 mV above 77.0 mV} 2 0}

# Reference: the measured training sweep with one entry's outcome changed (a planted mutation, no
# new run): an entry with no upset at every point is recorded as such, with no fit; one that
# upsets at some training points and not at others is an error naming it, never a default value.
test fit-qcrit-kinds-1 {no upset at every training point -> recorded, no fit; no upset at some points only -> error 1903 naming the entry} -setup reset_scathe -body {
    set r [fq_train]
    set k DFFHQNx1/SS/0/low
    set all {}
    set some {}
    foreach p [dict get $r sweep] {
        lassign $p dvt vdd m
        set none [dict set m $k [dict merge [dict get $m $k] {status no_upset q ""}]]
        lappend all [list $dvt $vdd $none]
        lappend some [list $dvt $vdd [expr {$vdd < 0.65 ? $none : [lindex $p 2]}]]
    }
    set es [scathe::fitq::fit_entries $all [dict get $r vnom]]
    set e [scathe_catch {scathe::fitq::fit_entries $some [dict get $r vnom]}]
    list [dict get $es $k kind] [dict exists $es $k fit] [dict get $es DFFHQNx1/SS/1/low kind] \
        [lindex $e 0] [string match "*DFFHQNx1/SS/0/low*no_upset at 0mV@0.63V 22mV@0.63V 41mV@0.63V 77mV@0.63V*" [lindex $e 1]]
} -result {no_upset 0 fit 1903 1}

puts [format "fit_qcrit.test wall %.0f s, %d decks run" [expr {([clock milliseconds] - $::FQ(t0)) / 1000.0}] [expr {$scathe::run::stats(ran) - $::FQ(ran0)}]]
cleanupTests
