# Kit layer: the model card a deck includes. The kit's cards were written for BSIM-CMG 107; the
# only model here is BSIM-CMG 111.0.0, whose QM threshold term and core charge take the fin width
# as 2*Ach/Weff_UFCM (5.90 nm for TT's triple-gate fin) where 107 took TFIN (6.5 nm).
# card_compat 107 (default): a generated copy in the cache in which every model has GEOMOD = 4 and
# W_UFCM, ACH_UFCM, CINS_UFCM derived from its own TFIN, HFIN, EOT, EPSROX and GEOMOD so that
# 2*ACH_UFCM/W_UFCM = TFIN; nothing is fitted. card_compat none: the kit's card as shipped.
# Derivation with line references: docs/CARD_TRANSLATION.md.

namespace eval scathe::card {
    variable modes {107 none}
    variable format 1
    # `EPS0 of bsimcmg_macros.include, so CINS_UFCM equals the model's own GEOMOD value.
    variable eps0 8.8542e-12
    # Planted fault (tests only): translate the models of one type only ("p" or "n"); "" = all.
    variable only ""
    variable memo
    array set memo {}
}

proc scathe::card::check_mode {mode} {
    variable modes
    if {$mode ni $modes} {
        scathe_error 404 "unknown card_compat '$mode'; use 107 (the kit's BSIM-CMG 107 widths restored in the 111 model) or none (the card as shipped)."
    }
}

# Model blocks of a card: list of {name start end} line ranges (end exclusive).
proc scathe::card::blocks {lines} {
    set out {}
    set cur ""
    set i 0
    foreach l $lines {
        if {[regexp -nocase {^\.model\s+(\S+)} $l -> name]} {
            if {$cur ne ""} { lappend out [list {*}$cur $i] }
            set cur [list $name $i]
        }
        incr i
    }
    if {$cur ne ""} { lappend out [list {*}$cur $i] }
    return $out
}

# Parameters of one model block, lower-case names; comment lines are skipped.
proc scathe::card::params {lines} {
    set p [dict create]
    foreach l $lines {
        if {[regexp {^\s*\*} $l]} continue
        foreach {- k v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s=]+)} $l] {
            set k [string tolower $k]
            if {![dict exists $p $k]} { dict set p $k $v }
        }
    }
    return $p
}

# The unified-model values that give the 111 equations the widths 107 used, for one model:
# W_UFCM as the model's own GEOMOD gives Weff_UFCM (bsimcmg_body.include 93-128, rectangular fin),
# ACH_UFCM = TFIN * W_UFCM / 2 (so 2*Ach/Weff_UFCM = TFIN), CINS_UFCM = W_UFCM * EPSROX * EPS0 / EOT.
proc scathe::card::derive {name p card} {
    variable eps0
    foreach k {tfin hfin eot} {
        if {![dict exists $p $k]} { scathe_error 405 "model $name of $card has no $k; its 107 fin width cannot be derived." }
    }
    foreach k {tfin_top tfin_base} {
        if {[dict exists $p $k] && [scathe::netlist::spice_number [dict get $p $k]] != 0} {
            scathe_error 406 "model $name of $card has a trapezoidal fin ($k); card_compat 107 derives rectangular fins only."
        }
    }
    set geo [expr {[dict exists $p geomod] ? int([scathe::netlist::spice_number [dict get $p geomod]]) : 0}]
    set tfin [scathe::netlist::spice_number [dict get $p tfin]]
    set hfin [scathe::netlist::spice_number [dict get $p hfin]]
    set eot [scathe::netlist::spice_number [dict get $p eot]]
    set epsrox [expr {[dict exists $p epsrox] ? [scathe::netlist::spice_number [dict get $p epsrox]] : 3.9}]
    switch -- $geo {
        0 { set w [expr {2.0 * $hfin}] }
        1 { set w [expr {2.0 * $hfin + $tfin}] }
        2 { set w [expr {2.0 * $hfin + 2.0 * $tfin}] }
        default { scathe_error 407 "model $name of $card has GEOMOD $geo; card_compat 107 derives GEOMOD 0, 1 and 2 (fins) only." }
    }
    return [dict create geomod $geo w_ufcm $w ach_ufcm [expr {$tfin * $w / 2.0}] \
        cins_ufcm [expr {$w * $epsrox * $eps0 / $eot}] tfin $tfin]
}

# Translate a card's text: returns {text notes}, notes one line per model.
proc scathe::card::translate {text card only} {
    set lines [split $text \n]
    set notes {}
    # Work from the last block back so earlier line numbers stay valid.
    foreach b [lreverse [blocks $lines]] {
        lassign $b name s e
        set type [expr {[string match -nocase p* $name] ? "p" : "n"}]
        if {$only ne "" && $type ne $only} {
            set notes [linsert $notes 0 "* $name: as shipped (PLANTED FAULT: only $only-models translated)"]
            continue
        }
        set blk [lrange $lines $s [expr {$e - 1}]]
        set d [derive $name [params $blk] $card]
        set had 0
        set blk [lmap l $blk {
            if {![regexp {^\s*\*} $l] && [regsub -nocase {\mgeomod(\s*=\s*)[^\s=]+} $l {geomod\14} l]} { incr had }
            set l
        }]
        set add [format "+w_ufcm = %.6e ach_ufcm = %.6e cins_ufcm = %.6e" \
            [dict get $d w_ufcm] [dict get $d ach_ufcm] [dict get $d cins_ufcm]]
        if {!$had} { append add " geomod = 4" }
        set blk [linsert $blk 1 $add]
        set lines [lreplace $lines $s [expr {$e - 1}] {*}$blk]
        set notes [linsert $notes 0 [format "* %s: GEOMOD %d -> 4, W_UFCM %.4g nm, ACH_UFCM %.6g nm^2 (2*ACH/W = TFIN %.4g nm), CINS_UFCM %.6g F/m" \
            $name [dict get $d geomod] [expr {[dict get $d w_ufcm] * 1e9}] [expr {[dict get $d ach_ufcm] * 1e18}] \
            [expr {[dict get $d tfin] * 1e9}] [dict get $d cins_ufcm]]]
    }
    return [list [join $lines \n] $notes]
}

# Path of the card a deck includes for a corner under a card_compat mode. "none" is the kit file
# itself; "107" a generated copy below <cache>/cards/, rewritten only when its content changes.
proc scathe::card::path {corner mode} {
    variable memo
    variable only
    variable format
    check_mode $mode
    set src [scathe::env::model_card $corner]
    if {$mode eq "none"} { return $src }
    file stat $src st
    set dir [file join [scathe::env::cache_dir] cards c$mode[expr {$only ne "" ? "_fault_${only}only" : ""}]]
    set mkey [list $src $st(size) $st(mtime) $mode $only $dir]
    if {[info exists memo($mkey)]} {
        lassign $memo($mkey) p stamp
        if {[file exists $p] && [list [file size $p] [file mtime $p]] eq $stamp} { return $p }
    }
    set text [scathe::cache::read_file $src]
    lassign [translate $text [file tail $src] $only] body notes
    set hdr [list \
        "* Scathe model card (generated copy; the kit is never edited), format $format" \
        "* from [scathe::env::kit_shown $src] (sha256 [sha2::sha256 -hex $text])" \
        "* card_compat $mode: BSIM-CMG 107 fin widths restored in the 111 model (docs/CARD_TRANSLATION.md)" \
        {*}$notes]
    set out "[join $hdr \n]\n$body"
    set p [file join $dir [file tail $src]]
    if {![file exists $p] || [scathe::cache::read_file $p] ne $out} { scathe::cache::write_atomic $p $out }
    set memo($mkey) [list $p [list [file size $p] [file mtime $p]]]
    return $p
}

# One line for table meta and Liberty comments.
proc scathe::card::describe {corner mode} {
    set f [file tail [scathe::env::model_card $corner]]
    if {$mode eq "none"} { return "$f as shipped (BSIM-CMG 107 card read by the 111.0.0 model)" }
    return "$f with card_compat $mode: GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model so 2*Ach/Weff = TFIN (docs/CARD_TRANSLATION.md)"
}
