# Reference: direct char_timing runs of DFFHQNx1 (p-device NBTI, DC) at the held-out point 60 mV, 0.665 V (fit::heldout_points, never in the training grid) on the same table point and arcs, compared with the tables write_liberty -fitted writes there; bound 5% (issue 5), a constraint under 5 ps in magnitude in ps at 0.25 ps (5% of the 5 ps crossover, as tests/fit_seq.test). The planted fault (shift on the n-devices in training) is caught on value against the same direct runs.
#
# Sample (fixed, small enough for CI): DFFHQNx1, arcs CLK->QN rising_edge and D setup_rising, one
# table point (input slew 20 ps, load 1.44 fF; constraint slews 20 ps / 20 ps), pin capacitances;
# trained by fit_tables on fit::training_grid (12 points), constraints bisected to 0.02 ps.
# Held-out point: 60 mV at 0.95 x 0.7 V, the worst of the four held-out points of this sample
# (measured 2026-12-16: setup fall 0.096 ps, setup rise 0.55%, clk-to-Q 0.34%).
# Planted fault: measured on this sample, training with the shift on the n-devices misses the
# p-device direct runs at 60 mV, 0.665 V by 7.8% on the CLK->QN rise_transition (cell_rise 3.2%,
# D setup rise 13%, setup fall 3.9 ps); the test trains the fault on the clock arc only (the setup
# searches would double the test's time) and asserts the worst error is over 5%.
# Everything is written below the test's cache (work, fit, tables, liberty, lib): build/ is never touched.
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) scripts liberty_tools.tcl]
fresh_cache fit_tables
load_cells seq
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]

set ::FT(root) [scathe::env::cache_dir]
set ::FT(cell) DFFHQNx1
set ::FT(grid) {-slews {20ps} -loads {1.44fF}}
set ::FT(arcs) {rising_edge setup_rising}
set ::FT(ps_bound) 0.25
foreach k {work fit fit_n fit_p1 tables liberty lib} { set ::FT($k) [file join $::FT(root) $k] }

proc ft_dirs {} {
    return [list -fit_dir $::FT(fit) -tables $::FT(tables) -out $::FT(liberty) -lib $::FT(lib)]
}
# The trained fit (once per file).
proc ft_train {} {
    if {![info exists ::FT(train)]} {
        reset_scathe
        set t0 [clock milliseconds]
        set ::FT(train) [fit_tables -cells $::FT(cell) {*}$::FT(grid) -arcs $::FT(arcs) -work $::FT(work) -fit_dir $::FT(fit)]
        puts "fit_tables: training ([llength [scathe::fit::training_grid 0.7]] points) in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    }
    return $::FT(train)
}
# Direct char_timing at the held-out point with ARCS: the table dict.
proc ft_direct {arcs} {
    if {![info exists ::FT(direct,$arcs)]} {
        lassign $::FT(held) dvt vdd
        set t0 [clock milliseconds]
        set s [scathe::fittab::sweep $::FT(cell) $::FT(grid) $arcs [file join $::FT(work) direct] [list $::FT(held)] p dc]
        set ::FT(direct,$arcs) [dict get [lindex $s 0 2] $::FT(cell)]
        puts "fit_tables: direct run at [expr {$dvt*1e3}] mV, $vdd V ($arcs) in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    }
    return $::FT(direct,$arcs)
}
# Rows {type where fitted direct kind err} of a fitted table dict against a direct one.
proc ft_rows {fitted direct} {
    lassign [scathe::fittab::flatten $fitted] skf itf
    lassign [scathe::fittab::flatten $direct] skd itd
    if {$skf ne $skd} { error "fitted and direct tables differ in structure" }
    set rows {}
    foreach a $itf b $itd {
        lassign $a type unit where yf
        set y [lindex $b 3]
        lappend rows [list $type $where $yf $y {*}[scathe::fittab::error_of $type $yf $y]]
    }
    return $rows
}
proc ft_over {rows} {
    set bad {}
    foreach r $rows {
        lassign $r type where yf y kind e
        if {($kind eq "rel" && $e > 0.05) || ($kind eq "ps" && $e > $::FT(ps_bound))} {
            lappend bad [format "%s %s: fitted %.4f direct %.4f" $type $where $yf $y]
        }
    }
    return $bad
}
proc ft_worst {rows} {
    set w {0 {}}
    foreach r $rows {
        lassign $r type where yf y kind e
        set x [expr {$kind eq "ps" ? $e / 5.0 : $e}]
        if {$x > [lindex $w 0]} { set w [list $x $r] }
    }
    return $w
}
proc ft_text {path} { set h [open $path]; set t [read $h]; close $h; return $t }

set ::FT(held) [lindex [scathe::fit::heldout_points 0.7] 2]

test fit-tables-held-1 {the held-out point is fit::heldout_points' 60 mV, 0.665 V and not in the training grid} -body {
    list [format %g [lindex $::FT(held) 0]] [format %.4g [lindex $::FT(held) 1]] [expr {$::FT(held) in [scathe::fit::training_grid 0.7]}]
} -result {0.06 0.665 0}

# Reference: the folder names char_timing used before (nominal supply, p-devices) must not change.
test fit-tables-tag-1 {char_timing's set name: nominal unchanged; another supply and n-device training get their own folders} -setup reset_scathe -body {
    set a [scathe::chartiming::set_tag]
    set_corner -voltage 0.7V
    set b [scathe::chartiming::set_tag]
    set_corner -voltage 0.63V
    set c [scathe::chartiming::set_tag]
    set_age -dvt 22mV -devices n
    set d [scathe::chartiming::set_tag]
    list $a $b $c $d
} -cleanup reset_scathe -result {R_TT_fresh_dc R_TT_fresh_dc R_TT_fresh_dc_0p63V R_TT_dvt22mV_dc_ndevices_0p63V}

test fit-tables-train-1 {fit_tables writes DFFHQNx1.tables.fit: one fit per table value and pin capacitance, 12 training points} -setup reset_scathe -body {
    set r [ft_train]
    set f [scathe::fittab::read_file [file join $::FT(fit) DFFHQNx1.tables.fit]]
    set types [lsort -unique [lmap it [dict get $f items] {lindex $it 0}]]
    list [llength [dict get $r files]] [llength [dict get $f meta train]] $types \
        [expr {[llength [dict get $f items]] == [llength [dict get $f fits]]}]
} -result {1 12 {{clk-to-Q delay} {clk-to-Q transition} {pin capacitance} setup} 1}

# Reference: issue 5 (fitted answers name the grid and run no ngspice); the counting wrapper.
test fit-tables-write-1 {write_liberty -fitted at 30 mV, 0.66 V: no ngspice run, names show age and supply, outputs say fitted and name the training grid, the header states 0.66 V} -setup {
    reset_scathe; ft_train
} -body {
    set cnt [count_ngspice]
    set_age -dvt 30mV
    set_corner -voltage 0.66V
    set w [write_liberty -fitted {*}[ft_dirs]]
    set n [ngspice_runs $cnt]
    set lib [lindex [dict get $w merged] 0]
    set text [ft_text $lib]
    set tab [ft_text [lindex [dict get $w tables] 0]]
    list $n [file tail $lib] [file tail [file dirname [lindex [dict get $w libs] 0]]] [dict get $w status] \
        [string match "*FITTED*no ngspice ran*training grid*0mV@0.63V*77mV@0.77V*" $text] \
        [regexp {voltage_map \(VDD, 0.66\);} $text] [regexp {nom_voltage : 0.66;} $text] \
        [string match "*FITTED*training grid*" $tab] [string match "*fitted*training grid*" [dict get $w text]]
} -cleanup { unset -nocomplain ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT); reset_scathe } \
  -result {0 scathe_asap7_SEQ_R_TT_dvt30mV_dc_0p66V_fitted.lib R_TT_dvt30mV_dc_0p66V_fitted {DFFHQNx1 {fitted {}}} 1 1 1 1 1}

# Reference: OpenSTA 3.1 and Yosys themselves (issue 5: the fitted Liberty reads without warning).
test fit-tables-read-1 {the fitted Liberty reads in OpenSTA and Yosys with no warning or error; OpenSTA sees the clock and setup arcs} -constraints {sta yosys} -setup {
    reset_scathe; ft_train
} -body {
    set_age -dvt 30mV
    set_corner -voltage 0.66V
    set lib [lindex [dict get [write_liberty -fitted {*}[ft_dirs]] merged] 0]
    set s [lt::sta_read $lib]
    set y [lt::yosys_read $lib]
    foreach p [concat [dict get $s problems] [dict get $y problems]] { puts "  $p" }
    list [dict get $s rc] [llength [dict get $s problems]] [llength [dict get $s arcs]] [dict get $y rc] [llength [dict get $y problems]]
} -cleanup reset_scathe -result {0 0 2 0 0}

test fit-tables-box-1 {outside the training box write_liberty -fitted refuses (1812); with -extrapolate every output says extrapolated with the distance; no ngspice} -setup {
    reset_scathe; ft_train
} -body {
    set cnt [count_ngspice]
    set_age -dvt 90mV
    set e [scathe_catch {write_liberty -fitted {*}[ft_dirs]}]
    set w [write_liberty -fitted -extrapolate {*}[ft_dirs]]
    set text [ft_text [lindex [dict get $w merged] 0]]
    list [lindex $e 0] [dict get $w status] [string match "*extrapolated at dVth 90.0 mV*above 77.0 mV*" $text] \
        [string match "*extrapolated*" [dict get $w text]] [ngspice_runs $cnt]
} -cleanup { unset -nocomplain ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT); reset_scathe } \
  -result {1812 {DFFHQNx1 {extrapolated {dvt 90.0 mV above 77.0 mV}}} 1 1 0}

test fit-tables-heldout-1 {the Liberty tables written by write_liberty -fitted at 60 mV, 0.665 V are within 5% (constraint < 5 ps: 0.25 ps) of direct char_timing there, every value} -setup {
    reset_scathe; ft_train
} -body {
    lassign $::FT(held) dvt vdd
    set cnt [count_ngspice]
    set_age -dvt [format %gmV [expr {$dvt*1e3}]]
    set_corner -voltage ${vdd}V
    set w [write_liberty -fitted {*}[ft_dirs]]
    set n [ngspice_runs $cnt]
    unset ::env(SCATHE_NGSPICE) ::env(SCATHE_NGSPICE_COUNT)
    set fitted [scathe::libwriter::read_table [lindex [dict get $w tables] 0]]
    reset_scathe
    set rows [ft_rows $fitted [ft_direct $::FT(arcs)]]
    foreach r $rows {
        lassign $r type where yf y kind e
        if {$type ne "pin capacitance"} { puts [format "  %-20s %-42s fitted %9.4f direct %9.4f %s" $type $where $yf $y [scathe::fittab::fmt_err $kind $e]] }
    }
    list $n [llength $rows] [ft_over $rows]
} -cleanup reset_scathe -result {0 20 {}}

# Reference: the correct (p-device) direct runs at 60 mV, 0.665 V; the control is the p-device fit of
# the same arcs (its decks are the training decks above, cached).
test fit-tables-fault-ndev-1 {planted fault: tables trained with the shift on the n-devices miss the direct runs by more than 5%; the control (p-devices) is within 5%} -setup {
    reset_scathe; ft_train
} -body {
    lassign $::FT(held) dvt vdd
    set direct [ft_direct rising_edge]
    set out {}
    foreach {dev dir} [list n $::FT(fit_n) p $::FT(fit_p1)] {
        set t0 [clock milliseconds]
        fit_tables -cells $::FT(cell) {*}$::FT(grid) -arcs rising_edge -devices $dev -work $::FT(work) -fit_dir $dir
        set f [scathe::fittab::read_file [file join $dir $::FT(cell).tables.fit]]
        set_age -dvt [format %gmV [expr {$dvt*1e3}]]
        set_corner -voltage ${vdd}V
        set fitted [scathe::fittab::evaluate $f $dvt $vdd fitted ""]
        reset_scathe
        set rows [ft_rows $fitted $direct]
        lassign [ft_worst $rows] x r
        puts [format "fit_tables %s-device training (%.0f s): worst %.2f%% on %s %s" $dev \
            [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {$x * 100}] [lindex $r 0] [lindex $r 1]]
        lappend out $dev [expr {$x > 0.05}]
    }
    set out
} -cleanup reset_scathe -result {n 1 p 0}

cleanupTests
