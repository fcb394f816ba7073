# Reference: the published ASAP7 device table (tests/fixtures/asap7_paper_devices.tcl: Clark et al.
# 2016, Tables 3-4; Vt within 5 mV, Idsat within 3%, issue 13's bounds), and direct ngspice decks
# written by tests/cases/card_direct.tcl with its own card translation and its own log-Id
# interpolation (so card.tcl and templates/device_iv.sp are checked by other means).
# Bounds of the direct comparison: 0.1 mV and 0.05% (the two routes sweep the gate in 0.5 and
# 1 mV steps; measured difference 0.013 mV and < 0.001%).
source [file join [file dirname [info script]] testlib.tcl]
source [file join $::T(root) tests fixtures asap7_paper_devices.tcl]
source [file join $::T(root) tests cases card_direct.tcl]
fresh_cache card

proc kit_card {corner} { return [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_$corner.pm] }
proc figures_of {mode} {
    set_corner -corner TT -flavour R -card_compat $mode
    set f [scathe::device::figures [dict get $::PAPER(conditions) vdsat] [dict get $::PAPER(conditions) vdlin] \
        [dict get $::PAPER(conditions) icrit_per_fin] [dict get $::PAPER(conditions) length] [dict get $::PAPER(conditions) nfin]]
    reset_scathe
    return $f
}
# Figures outside the paper's bounds, as "device figure error" words.
proc misses {fig} {
    set out {}
    foreach r [scathe::device::compare $fig $::PAPER(figures) $::PAPER(bounds)] {
        lassign $r dev q v ref e kind b ok
        if {!$ok} { lappend out "$dev $q [expr {$kind eq "rel" ? [format %+.2f%% [expr {100 * $e}]] : [format %+.1fmV [expr {1e3 * $e}]]}]" }
    }
    return $out
}
proc print_figs {label fig} {
    puts [format "card %-14s nmos Idsat %.3f uA Vtsat %.2f mV Vtlin %.2f mV | pmos Idsat %.3f uA Vtsat %.2f mV Vtlin %.2f mV" $label \
        [expr {[dict get $fig idsat_n] * 1e6}] [expr {[dict get $fig vtsat_n] * 1e3}] [expr {[dict get $fig vtlin_n] * 1e3}] \
        [expr {[dict get $fig idsat_p] * 1e6}] [expr {[dict get $fig vtsat_p] * 1e3}] [expr {[dict get $fig vtlin_p] * 1e3}]]
}

test card-default-1 {the default reads the translated card (card_compat 107), recorded in every deck title} -setup reset_scathe -body {
    set v [scathe::deck::common "t" {}]
    list [scathe::corner::get card] [string match *card_compat\ 107* [dict get $v TITLE]] \
        [expr {[dict get $v MODEL_CARD] ne [kit_card TT]}] [string match [scathe::env::cache_dir]/* [dict get $v MODEL_CARD]]
} -result {107 1 1 1}

test card-derive-1 {TT/FF/SS: every model of the generated copy has GEOMOD 4, 2*ACH/W = TFIN, W = 2*HFIN+TFIN and CINS = W*EPSROX*EPS0/EOT, read back from the file; all else as in the kit} -setup reset_scathe -body {
    set out {}
    foreach co {TT FF SS} {
        set_corner -corner $co -card_compat 107
        set gen [scathe::corner::model_card]
        set kit [scathe::cache::read_file [kit_card $co]]
        set txt [scathe::cache::read_file $gen]
        set n 0
        set bad {}
        # Parse each model of the copy independently: join continuation lines, drop comments.
        set flat [string map [list "\n+" " "] [join [lsearch -all -inline -not [split $txt \n] {\**}] \n]]
        foreach l [split $flat \n] {
            if {![regexp -nocase {^\.model\s+(\S+)} $l -> name]} continue
            incr n
            foreach k {geomod tfin hfin eot epsrox w_ufcm ach_ufcm cins_ufcm} {
                set all [regexp -all -inline -nocase "\[ \t\]$k\\s*=\\s*(\[^ \t\]+)" $l]
                set p($k) [lindex $all end]
                set cnt($k) [expr {[llength $all] / 2}]
            }
            if {$cnt(geomod) != 1 || $p(geomod) != 4} { lappend bad "$name geomod $p(geomod) x$cnt(geomod)" }
            set w [expr {2.0 * $p(hfin) + $p(tfin)}]
            if {abs($p(w_ufcm) / $w - 1) > 1e-6} { lappend bad "$name w" }
            if {abs(2.0 * $p(ach_ufcm) / $p(w_ufcm) / $p(tfin) - 1) > 1e-6} { lappend bad "$name ach" }
            if {abs($p(cins_ufcm) / ($w * $p(epsrox) * 8.8542e-12 / $p(eot)) - 1) > 1e-6} { lappend bad "$name cins" }
        }
        # Every kit line is in the copy, unchanged but for the geomod value.
        set copy_lines [split $txt \n]
        set missing 0
        foreach l [split $kit \n] {
            regsub -nocase {(\mgeomod\s*=\s*)1\M} $l {\14} l2
            if {[lsearch -exact $copy_lines $l2] < 0} { incr missing }
        }
        lappend out $co $n $bad $missing
    }
    set out
} -result {TT 8 {} 0 FF 8 {} 0 SS 8 {} 0}

# Made-up cards (model names of the nokit kind): the other fin geometries and the refusals.
test card-derive-2 {derivation by GEOMOD: 0 -> W = 2*HFIN, 2 -> 2*HFIN + 2*TFIN, absent (the model's default 0) gets geomod = 4 added; no TFIN, a trapezoidal fin or GEOMOD 3 are errors naming the model} -body {
    set out {}
    foreach {geo line} {0 "+geomod = 0 tfin = 6e-9 hfin = 30e-9 eot = 1e-9 epsrox = 3.9" 2 "+geomod = 2 tfin = 6e-9 hfin = 30e-9 eot = 1e-9" - "+tfin = 6e-9 hfin = 30e-9 eot = 1e-9"} {
        lassign [scathe::card::translate ".model nokit_n bsimcmg_va type = 1\n$line\n" nokit.pm ""] text notes
        set flat [string map [list "\n+" " "] $text]
        regexp {w_ufcm = (\S+) ach_ufcm = (\S+)} $flat -> w a
        lappend out $geo [format %.4g [expr {$w * 1e9}]] [format %.4g [expr {2 * $a / $w * 1e9}]] [llength [regexp -all -inline {geomod\s*=\s*4} $flat]]
    }
    foreach bad {"+hfin = 30e-9 eot = 1e-9" "+geomod = 1 tfin = 6e-9 tfin_top = 5e-9 hfin = 30e-9 eot = 1e-9" "+geomod = 3 tfin = 6e-9 hfin = 30e-9 eot = 1e-9"} {
        lassign [scathe_catch [list scathe::card::translate ".model nokit_p bsimcmg_va type = -1\n$bad\n" nokit.pm ""]] id msg
        lappend out $id [string match *nokit_p* $msg]
    }
    set out
} -result {0 60 6 1 2 72 6 1 - 60 6 1 405 1 406 1 407 1}

test card-kit-1 {the kit's card is never edited: its file is the same before and after a translation} -setup reset_scathe -body {
    set before [sha2::sha256 -hex -filename [kit_card TT]]
    set_corner -card_compat 107
    scathe::corner::model_card
    expr {[sha2::sha256 -hex -filename [kit_card TT]] eq $before}
} -result 1

test card-none-1 {card_compat none includes the kit's card itself, states it in every title and names its tables _rawcard} -setup reset_scathe -body {
    set_corner -card_compat none
    set v [scathe::deck::common "t" {}]
    set r [list [expr {[dict get $v MODEL_CARD] eq [kit_card TT]}] [string match *card_compat\ none* [dict get $v TITLE]] \
        [scathe::chartiming::set_tag] [scathe::libwriter::set_name {flavour R corner TT age fresh stress dc conditions {view extracted vdd 0.7 temp 25 card_compat none}}]]
    reset_scathe
    lappend r [scathe::chartiming::set_tag]
} -result {1 1 R_TT_fresh_dc_rawcard R_TT_fresh_dc_rawcard R_TT_fresh_dc}

test card-none-2 {the mode is kept by a later set_corner that does not name it, and reset_scathe restores 107} -setup reset_scathe -body {
    set_corner -card_compat none
    set_corner -corner FF
    set a [scathe::corner::get card]
    reset_scathe
    list $a [scathe::corner::get card]
} -result {none 107}

test card-error-1 {an unknown card_compat is an error naming the two modes} -setup reset_scathe -body {
    lassign [scathe_catch {set_corner -card_compat 110}] id msg
    list $id [string match "*107*none*" $msg] [scathe::corner::get card]
} -result {404 1 107}

test card-cache-1 {the same deck under the two modes has two cache keys} -setup reset_scathe -body {
    set k {}
    foreach mode {107 none} {
        set_corner -card_compat $mode
        lappend k [scathe::cache::key [scathe::device::vth_deck]]
    }
    expr {[lindex $k 0] ne [lindex $k 1]}
} -result 1

test card-direct-1 {Scathe's figures (card.tcl + templates/device_iv.sp) equal the direct route's (tests/cases/card_direct.tcl) within 0.1 mV and 0.05%, translated and as shipped} -setup reset_scathe -body {
    set osdi [scathe::env::osdi]
    set out {}
    foreach {mode tr} {107 1 none 0} {
        set s [figures_of $mode]
        set d [card_direct::figures [kit_card TT] $osdi [file join [scathe::env::cache_dir] direct] $tr]
        foreach k {idsat_n idsat_p} { lappend out [expr {[relerr [dict get $s $k] [dict get $d $k]] <= 5e-4}] }
        foreach k {vtsat_n vtlin_n vtsat_p vtlin_p} { lappend out [expr {abs([dict get $s $k] - [dict get $d $k]) <= 1e-4}] }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test card-paper-1 {translated RVT cards against the published table: every Vt within 5 mV, every Idsat within 3% (figures printed, as shipped beside them)} -setup reset_scathe -body {
    set t [figures_of 107]
    set n [figures_of none]
    print_figs "107" $t
    print_figs "none" $n
    puts "card as shipped misses: [misses $n]"
    misses $t
} -result {}

test card-fault-1 {planted fault: the translation on the p-models only fails the paper check on the n-device Vt, on value} -setup reset_scathe -body {
    set scathe::card::only p
    set f [figures_of 107]
    set scathe::card::only ""
    print_figs "p-only fault" $f
    set m [misses $f]
    list [llength [lsearch -all $m "nmos_rvt vt*"]] [llength [lsearch -all $m "pmos_rvt *"]]
} -result {2 0}

test card-fault-2 {planted fault: no translation at all (the card as shipped) fails the paper check on the n-device Vt} -setup reset_scathe -body {
    llength [lsearch -all [misses [figures_of none]] "nmos_rvt vt*"]
} -result 2

# The gate itself, on made-up figures at the published values moved just inside and just past
# each bound, on each side, for each kind (absolute mV for Vt, relative for Idsat).
proc gate_case {q dir frac} {
    set fig {}
    foreach {dev t} {nmos_rvt n pmos_rvt p} {
        foreach k {idsat vtsat vtlin} { dict set fig ${k}_$t [dict get $::PAPER(figures) $dev $k] }
    }
    set r [dict get $::PAPER(figures) nmos_rvt $q]
    if {$q eq "idsat"} {
        dict set fig idsat_n [expr {$r * (1 + $dir * $frac * [dict get $::PAPER(bounds) idsat_rel])}]
    } else {
        dict set fig ${q}_n [expr {$r + $dir * $frac * [dict get $::PAPER(bounds) vt_abs]}]
    }
    return [llength [misses $fig]]
}
test card-gate-1 {gate: just inside each bound passes, just past it on either side fails (Vt absolute, Idsat relative)} -body {
    set out {}
    foreach q {vtsat vtlin idsat} {
        foreach dir {1 -1} { lappend out [gate_case $q $dir 0.99] [gate_case $q $dir 1.01] }
    }
    set out
} -result {0 1 0 1 0 1 0 1 0 1 0 1}

test card-published-1 {Scathe's published table and bounds are the paper's (fixture transcription)} -body {
    set same 1
    dict for {dev fig} $::PAPER(figures) {
        dict for {q v} $fig { if {[dict get $scathe::device::published $dev $q] != $v} { set same 0 } }
    }
    list $same [dict size $scathe::device::published] [expr {[dict get $scathe::device::bounds vt_abs] == [dict get $::PAPER(bounds) vt_abs]}] \
        [expr {[dict get $scathe::device::bounds idsat_rel] == [dict get $::PAPER(bounds) idsat_rel]}]
} -result {1 2 1 1}

cleanupTests
