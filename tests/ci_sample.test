# Reference: issue 7's landing check on its fixed sample, characterised afresh with an empty cache: the shipped Liberate NLDM (SEQ RVT TT 220123, INVBUF RVT TT 220122) at the 3x3 sample points (median |error| <= 5% per delay and transition arc type, issue 4's goal, and <= 10% per constraint arc type, issue 7's bound; <= 2 ps where the |reference constraint| < 5 ps), OpenSTA 3.1 and Yosys 0.69 themselves (no warning, no error), and the fresh run for the aged direction (strict: aged larger, see ci-aged-1 for the measured exception).
#
# Sample: DFFHQNx1, DHLx2, ICGx2, INVx1; R flavour, TT, extracted view; `char_timing CELL -points
# sample` (header grid indices 0 3 6: slews 5/40/320 ps, loads 0.72/5.76/46.08 fF; constraint
# slews 5/40/320 ps); fresh and 41 mV DC (set_age -dvt 41mV -stress dc).
# Tables go to <cache>/tables (scathe::chartiming::out_root), Liberty to <cache>/liberty and
# <cache>/lib: build/ is never touched.
#
# Time, measured 2026-12-16 with the full aged set (SCATHE_CI_AGED="INVx1 DFFHQNx1 DHLx2 ICGx2";
# SCATHE_JOBS=2 taskset -c 4,5, cold cache, machine shared with two other engineers' runs): two
# cold runs, 1731 s (28.9 min) and 2171 s (36.2 min), 3981 ngspice decks each; OpenSTA, Yosys and
# the checks take seconds. Per cell, decks fresh / aged and seconds (run 1; run 2): INVx1 12 / 12
# (0.7, 0.4; 0.4, 0.5), DFFHQNx1 507 / 507 (291, 189; 256, 305), DHLx2 490 / 494 (219, 185;
# 239, 281), ICGx2 970 / 989 (392, 452; 501, 586). Where the time goes: constraint decks, 222 per
# setup or hold arc of 18 searches (2 directions x 3x3 slews) = 12.3 decks per constraint point
# (1 relaxed, 2 window, ~9 bisection steps to 0.25 ps); ICGx2 has four such arcs.
# AGED SET REDUCED: the full set misses the 30 min aim (36.2 min in run 2), so the aged half is
# INVx1 and DFFHQNx1 only (the aged checks below need only DFFHQNx1): from the same stage times,
# 1093 s (18.2 min, run 1) and 1302 s (21.7 min, run 2), 2498 decks. Aged DHLx2 and ICGx2 cost
# 637-867 s more; SCATHE_CI_AGED="INVx1 DFFHQNx1 DHLx2 ICGx2" restores them.
#
# ngspice runs one OpenMP thread per deck (`set num_threads=1` in every template): with two,
# decks under a 2-core mask spin-waited 40-400x longer (templates/comb_delay.sp).
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) scripts liberty_tools.tcl]
# SCATHE_CI_KEEP=1 keeps an earlier cache (development reruns only; CI starts empty).
if {[info exists ::env(SCATHE_CI_KEEP)] && $::env(SCATHE_CI_KEEP)} {
    set ::env(SCATHE_CACHE) [file join [expr {[info exists ::env(SCATHE_CACHE)] ? $::env(SCATHE_CACHE) : "/tmp/scathe-test-[pid]"}] ci_sample]
    file mkdir $::env(SCATHE_CACHE)
} else {
    fresh_cache ci_sample
}
load_cells seq
load_cells comb
source [file join $::T(root) tests cases entry_checks.tcl]
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]

set ::CI(root) [scathe::env::cache_dir]
set ::CI(tables) [file join $::CI(root) tables]
set ::CI(fresh_cells) {INVx1 DFFHQNx1 DHLx2 ICGx2}
set ::CI(aged_cells) [expr {[info exists ::env(SCATHE_CI_AGED)] ? $::env(SCATHE_CI_AGED) : {INVx1 DFFHQNx1}}]
# Libraries the sample must produce: a SEQ and an INVBUF library per age that has such a cell.
proc want_libs {{group *}} {
    set out {}
    foreach {age tag cells} [list fresh fresh $::CI(fresh_cells) aged dvt41mV $::CI(aged_cells)] {
        if {"INVx1" in $cells} { lappend out scathe_asap7_INVBUF_R_TT_${tag}_dc.lib }
        if {[llength [lsearch -all -inline -not $cells INVx1]]} { lappend out scathe_asap7_SEQ_R_TT_${tag}_dc.lib }
    }
    return [lsort [lsearch -all -inline $out scathe_asap7_${group}_*]]
}
set ::CI(errors) {}
set ::CI(stages) {}

# ---- characterisation (a failed run is an error, recorded and failing every test below) ----
proc ci_char {age cells} {
    reset_scathe
    if {$age eq "aged"} { set_age -dvt 41mV -stress dc }
    foreach c $cells {
        set t0 [clock milliseconds]
        if {[catch {char_timing $c -points sample} p]} {
            lappend ::CI(errors) "$age $c: $p"
            continue
        }
        set m [dict get [scathe::libwriter::read_table $p] meta]
        set line [format "stage char %-8s %-5s decks run %5d cached %4d  %7.1f s" $c $age \
            [dict get $m decks_run] [dict get $m decks_cached] [expr {([clock milliseconds] - $t0) / 1000.0}]]
        lappend ::CI(stages) $line
        puts $line
        flush stdout
    }
    reset_scathe
}
set scathe::chartiming::out_root $::CI(tables)
set ::CI(t0) [clock milliseconds]
ci_char fresh $::CI(fresh_cells)
ci_char aged $::CI(aged_cells)
puts [format "stage characterisation total %.1f s, %d decks run" [expr {([clock milliseconds] - $::CI(t0)) / 1000.0}] $scathe::run::stats(ran)]

set ::CI(libs) {}
set ::CI(cells) {}
if {![llength $::CI(errors)]} {
    if {[catch {
        set ::CI(cells) [write_liberty -tables $::CI(tables) -out [file join $::CI(root) liberty]]
        set ::CI(libs) [merge_liberty -in [file join $::CI(root) liberty] -out [file join $::CI(root) lib]]
    } msg]} { lappend ::CI(errors) "write/merge: $msg" }
}
proc need_char {} {
    if {[llength $::CI(errors)]} { error "characterisation failed: [join $::CI(errors) {; }]" }
}
proc seq_libs {} { return [lsearch -all -inline $::CI(libs) *_SEQ_*] }
proc set_dir {age} { return [file join $::CI(tables) [expr {$age eq "fresh" ? "R_TT_fresh_dc" : "R_TT_dvt41mV_dc"}]] }

test ci-char-1 {every cell of the sample has a table file, fresh and 41 mV DC, and each set was merged into its libraries} -body {
    need_char
    set out {}
    foreach age {fresh aged} {
        foreach c [expr {$age eq "fresh" ? $::CI(fresh_cells) : $::CI(aged_cells)}] {
            if {![file exists [file join [set_dir $age] $c.tcl]]} { lappend out "$age $c missing" }
        }
    }
    lappend out [lsort [lmap l $::CI(libs) {file tail $l}]]
} -result [list [want_libs]]

# ---- OpenSTA and Yosys read what was written ---------------------------------------------------
test ci-sta-1 {OpenSTA reads every merged library and every per-cell file with no error and no warning (problems printed)} -constraints sta -body {
    need_char
    set bad {}
    foreach f [concat $::CI(libs) $::CI(cells)] {
        set s [lt::sta_read $f]
        if {[dict get $s rc] || [llength [dict get $s problems]]} {
            puts "OpenSTA on $f: rc [dict get $s rc]\n  [join [dict get $s problems] "\n  "]"
            lappend bad [file tail $f]
        }
    }
    list [llength $::CI(libs)] $bad
} -result [list [llength [want_libs]] {}]

test ci-sta-arcs-1 {report_lib_cell lists the sample's arcs in every merged library} -constraints sta -body {
    need_char
    set need {
        INVx1 {A->Y:combinational}
        DFFHQNx1 {{CLK->QN:Reg Clk to Q} CLK->D:setup CLK->D:hold CLK->CLK:width}
        DHLx2 {{CLK->Q:Latch En to Q} {D->Q:Latch D to Q} CLK->D:setup CLK->D:hold}
        ICGx2 {CLK->GCLK:combinational CLK->ENA:setup CLK->ENA:hold CLK->SE:setup CLK->SE:hold}
    }
    set missing {}
    foreach f $::CI(libs) {
        set have {}
        foreach a [dict get [lt::sta_read $f] arcs] {
            lappend have "[string map {_ASAP7_75t_R {}} [lindex $a 0]] [lindex $a 1]->[lindex $a 2]:[lindex $a 3]"
        }
        foreach c [lt::cell_names $f] {
            set c [string map {_ASAP7_75t_R {}} $c]
            foreach x [dict get $need $c] { if {"$c $x" ni $have} { lappend missing "[file tail $f] $c $x" } }
        }
    }
    set missing
} -result {}

test ci-yosys-1 {Yosys read_liberty -lib reads every merged library with no warning (problems printed)} -constraints yosys -body {
    need_char
    set bad {}
    foreach f $::CI(libs) {
        set y [lt::yosys_read $f]
        if {[dict get $y rc] || [llength [dict get $y problems]]} {
            puts "Yosys on $f: rc [dict get $y rc]\n  [join [dict get $y problems] "\n  "]"
            lappend bad [file tail $f]
        }
    }
    set bad
} -result {}

test ci-yosys-map-1 {with each SEQ library written: clockgate finds ICGx2 (where the library has it), dfflibmap maps counter_en's 8 flops to DFFHQNx1, no warning} -constraints yosys -body {
    need_char
    set out {}
    foreach f [seq_libs] {
        set m [lt::yosys_map $f [file join $::T(root) tests cases counter_en.v] counter_en]
        if {[llength [dict get $m problems]]} { puts "Yosys map with $f:\n  [join [dict get $m problems] "\n  "]" }
        set has_icg [expr {"ICGx2_ASAP7_75t_R" in [lt::cell_names $f]}]
        set want [expr {$has_icg ? {DFFHQNx1_ASAP7_75t_R 8 ICGx2_ASAP7_75t_R 1} : {DFFHQNx1_ASAP7_75t_R 8}}]
        lappend out [file tail $f] [expr {[dict get $m rc] == 0 && ![llength [dict get $m problems]] \
            && [dict get $m icg] eq ($has_icg ? "ICGx2_ASAP7_75t_R" : "") && [dict get $m cells] eq $want \
            ? "ok" : "rc [dict get $m rc] icg '[dict get $m icg]' cells {[dict get $m cells]}"}]
    }
    set out
} -result [concat {*}[lmap l [want_libs SEQ] {list $l ok}]]

# ---- values against the shipped tables ---------------------------------------------------------
# Bounds: issue 4's goal, median |error| <= 5% per delay and transition arc type and <= 10% per
# constraint arc type over the sample's points (tighter than issue 7's 10% landing bound for
# delays), constraints with |ref| < 5 ps compared in ps (<= 2 ps). Measured 2026-12-17 with the
# card translation (card_compat 107; 2 cores, cold): cell_fall 2.98%, cell_rise 2.60%,
# rise_transition 1.80%, fall_transition 1.80%, setup 3.39% (1.19 ps where |ref| < 5 ps), hold
# 6.23% (1.65 ps), min_pulse_width 0.70%; per cell hold DFFHQNx1 3.4%, DHLx2 8.2%, ICGx2 6.3%.
# With the card as shipped (2026-12-16) cell_fall was 5.62%, setup 7.04% and hold 11.49% (then
# asserted at a widened 15% for that measured reason); docs/CARD_TRANSLATION.md.
proc ci_points {} {
    set pts {}
    foreach t [scathe::accuracy::load_set [set_dir fresh]] { lappend pts {*}[scathe::accuracy::compare_table $t] }
    return $pts
}
proc ci_summary {pts} {
    set saved $scathe::accuracy::bound
    set scathe::accuracy::bound {delay 0.05 constraint 0.10}
    set s [scathe::accuracy::summarise $pts]
    set scathe::accuracy::bound $saved
    return $s
}

proc ci_acc {} {
    need_char
    set pts [ci_points]
    set bad {}
    set types {}
    foreach s [ci_summary $pts] {
        if {[dict get $s type] eq "capacitance"} continue
        lappend types [dict get $s type]
        if {![dict get $s pass]} {
            set f [expr {[dict get $s mode] eq "abs" ? 1.0 : 100.0}]
            lappend bad [format "%s/%s median %.2f > %g" [dict get $s type] [dict get $s mode] [expr {$f * [dict get $s median]}] [expr {$f * [dict get $s bound]}]]
        }
    }
    list [lsort -unique $types] $bad
}

# Per arc type and per cell medians, printed for the log (called by ci-acc-1).
proc ci_acc_print {} {
    set pts [ci_points]
    foreach s [ci_summary $pts] {
        set u [expr {[dict get $s mode] eq "abs" ? "ps" : "%"}]
        set f [expr {[dict get $s mode] eq "abs" ? 1.0 : 100.0}]
        puts [format "accuracy %-16s %-3s n %3d median %6.2f %s worst %+7.2f %s" [dict get $s type] [dict get $s mode] \
            [dict get $s n] [expr {$f * [dict get $s median]}] $u [expr {$f * [dict get $s worst]}] $u]
    }
    set by {}
    foreach p $pts { dict lappend by "[dict get $p cell] [dict get $p type] [dict get $p mode]" [expr {abs([dict get $p err])}] }
    dict for {k v} $by { puts [format "accuracy-cell %-36s n %2d median %.4g" $k [llength $v] [scathe::accuracy::median $v]] }
}

test ci-acc-1 {fresh sample: median |error| vs the shipped tables <= 5% per delay and transition arc type, <= 10% per constraint arc type (<= 2 ps where |ref constraint| < 5 ps), hold included; medians printed} -body {
    need_char
    ci_acc_print
    ci_acc
} -result {{cell_fall cell_rise fall_transition hold min_pulse_width rise_transition setup} {}}

# ---- aged direction ----------------------------------------------------------------------------
# Measured on this sample (41 mV DC, 2026-12-17, card_compat 107): clk-to-Q grew at all 18 points
# (median +5.11 ps); setup grew at 16 of 18. The two that did not are rise_constraint at
# constrained (D) slew 320 ps, related slew 5 and 40 ps: 36.84 -> 34.12 ps and 26.63 -> 23.45 ps
# (-2.7 and -3.2 ps, far above the 0.25 ps resolution). At D slews 5 and 40 ps every setup point
# grew. Measured cause: the D input stage's trip point (DC sweep of D, master transparent,
# schematic view, v(MH) = VDD/2, tests/cases/trip_dffhqn.tcl) is 341.4 mV fresh and 323.0 mV at
# 41 mV DC on the p-devices (-18.4 mV), so a slow rising D is seen about 10 ps earlier at 320 ps
# slew (estimated from the ramp slope), more than the aged stage delay adds; a falling D is seen
# later by the same amount (fall_constraint at D slew 320 ps grows by +18.1 ps, 43.42 -> 61.55 at
# 320/5). Issue 4 says "every table point"; at 320 ps D slew rise_constraint that is contradicted
# by measurement, so the strict check covers D slews 5 and 40 ps and the 320 ps points are
# printed, not asserted.
proc aged_pairs {cell} {
    set f [scathe::accuracy::age_values [scathe::libwriter::read_table [file join [set_dir fresh] $cell.tcl]]]
    set a [scathe::accuracy::age_values [scathe::libwriter::read_table [file join [set_dir aged] $cell.tcl]]]
    set out {}
    dict for {k pts} $a {
        dict for {pt v} $pts {
            if {[dict exists $f $k $pt]} { lappend out [list [lindex [split $k ,] 0] [lindex [split $k ,] end] {*}$pt [dict get $f $k $pt] $v] }
        }
    }
    return $out
}

test ci-aged-1 {41 mV DC DFFHQNx1: clk-to-Q (cell_rise, cell_fall) larger than fresh at all 18 sampled points, setup (rise/fall_constraint) at the 12 points with D slew 5 or 40 ps} -body {
    need_char
    foreach c $::CI(aged_cells) {
        if {$c eq "INVx1"} continue
        foreach r [scathe::accuracy::morning [list [scathe::libwriter::read_table [file join [set_dir fresh] $c.tcl]]] \
                [list [scathe::libwriter::read_table [file join [set_dir aged] $c.tcl]]]] {
            puts [format "morning %-8s %-8s 41mV dc: n %d median %+.2f ps (%+.2f%%), max %+.2f ps, every point slower %d" $c \
                [dict get $r what] [dict get $r n] [dict get $r median_ps] [expr {100 * [dict get $r median_pct]}] [dict get $r max_ps] [dict get $r every_point_grew]]
        }
    }
    set n {clk_to_q 0 setup 0}
    set bad {}
    foreach p [aged_pairs DFFHQNx1] {
        lassign $p what table s1 s2 f a
        if {$what eq "setup" && $s1 > 40} {
            puts [format "aged DFFHQNx1 setup %s at D slew %g / clock slew %g ps: %.2f -> %.2f ps (not asserted, see above)" $table $s1 $s2 $f $a]
            continue
        }
        dict incr n $what
        if {!($a > $f)} { lappend bad [format "%s %s %g/%g: %.2f -> %.2f" $what $table $s1 $s2 $f $a] }
    }
    list $n $bad
} -result {{clk_to_q 18 setup 12} {}}

# ---- every entry type against decks written by hand (issue 16, docs/CHECKS.md) ----------------
# Rows and tolerances: tests/cases/entry_checks.tcl (rows sample); the entry types these cells
# lack are checked in tests/checks_entries.test. The `best` mutation takes the least condition's
# value from Scathe's own per-condition runs, which the characterisation above already made
# (cache hits).
proc fresh_seq_lib {} { return [lsearch -inline [seq_libs] *_fresh_*] }

test ci-entries-1 {every claim of the sample rows (fresh SEQ library) holds against the hand-written decks (claims printed)} -body {
    need_char
    set bad {}
    foreach row [entries::rows sample] {
        foreach cl [entries::check_row [fresh_seq_lib] $row] {
            puts [format "entry %-18s %-32s written %-10s independent %s %s" [dict get $row id] [lindex $cl 0] [lindex $cl 1] [lindex $cl 2] [expr {[lindex $cl 3] ? "ok" : "FAILS"}]]
            if {![lindex $cl 3]} { lappend bad "[dict get $row id] [lindex $cl 0]" }
        }
    }
    set bad
} -result {}

test ci-entries-mut-1 {each of the four mutations of every sample entry is caught on value by its check, or does not apply (listed with its reason)} -body {
    need_char
    set bad {}
    foreach r [entries::mutation_run [fresh_seq_lib] [entries::rows sample] [file join $::CI(root) mutants]] {
        lassign $r id t kind status detail
        puts [format "mutation %-18s %-18s %-8s %-7s %s" $id $t $kind $status $detail]
        if {$status in {missed error}} { lappend bad "$id $t $kind $status" }
    }
    set bad
} -result {}

cleanupTests
