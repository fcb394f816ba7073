# Corners and the operating point of a run: process corner (TT/FF/SS, model card 7nm_<c>.pm),
# threshold flavour (R/L/SL), netlist view (extracted/schematic), supply, temperature and how the
# card is read (card_compat 107 or none, card.tcl).
# A corner's default supply and temperature are read from the matching shipped Liberty header.

namespace eval scathe::corner {
    variable state
    array set state {corner TT flavour R view extracted voltage "" temp "" card 107}
    variable vt_name {R RVT L LVT SL SLVT}
    variable temp_range {-40 125}
}

proc scathe::corner::vt {flavour} {
    variable vt_name
    if {![dict exists $vt_name $flavour]} {
        scathe_error 401 "unknown flavour '$flavour'; the kit has R, L and SL."
    }
    return [dict get $vt_name $flavour]
}

# Header of the shipped SEQ library of the current corner and flavour (or of FLAVOUR and CORNER).
proc scathe::corner::header {{group SEQ} {flavour ""} {corner ""}} {
    variable state
    if {$flavour eq ""} { set flavour $state(flavour) }
    if {$corner eq ""} { set corner $state(corner) }
    set lib [scathe::env::shipped_lib $group [vt $flavour] $corner]
    return [scathe::liberty::header $lib]
}

# Set corner; voltage/temp default to the shipped header's nominal values.
proc scathe::corner::set_corner {corner flavour view voltage temp card} {
    variable state
    scathe::card::check_mode $card
    if {$corner ni {TT FF SS}} { scathe_error 402 "unknown corner '$corner'; the kit has TT, FF and SS." }
    vt $flavour
    if {$view ni {extracted schematic}} { scathe_error 403 "unknown view '$view'; use extracted or schematic." }
    set state(corner) $corner
    set state(flavour) $flavour
    set state(view) $view
    set state(voltage) $voltage
    set state(temp) $temp
    set state(card) $card
    scathe::env::model_card $corner
}

proc scathe::corner::voltage {} {
    variable state
    if {$state(voltage) ne ""} { return $state(voltage) }
    return [dict get [header] nom_voltage]
}

# File-name tag of a supply: 0.63 -> 0p63V (no dot, so it is also a Liberty library name).
proc scathe::corner::vdd_tag {v} {
    return "[string map {. p} [format %.4g $v]]V"
}

# File-name tag of a temperature: 150 -> 150C, -60 -> m60C, 25.5 -> 25p5C (no dot or minus, so
# it is also part of a Liberty library name).
proc scathe::corner::temp_tag {t} {
    return "[string map {. p - m} [format %.4g $t]]C"
}

proc scathe::corner::nominal_supply {} {
    return [expr {abs([voltage] - [dict get [header] nom_voltage]) < 1e-9}]
}

# The operating point of a run beyond flavour, corner and age: netlist view, supply (V),
# temperature (C) and card mode. Every table file stores it (key `conditions`), and every reader
# of tables compares it with what it expects, so a table made at one condition is never taken
# for another.
proc scathe::corner::conditions {} {
    variable state
    return [dict create view $state(view) vdd [format %.6g [voltage]] temp [format %.6g [temp]] card_compat $state(card)]
}

# Set-name suffix of CONDITIONS (default: the current ones) at FLAVOUR and CORNER (default: the
# current ones): one part per condition that is not the corner's nominal, in this order: supply
# (_0p63V), temperature (_150C, _m60C), view (_schematic), card (_rawcard). "" at the nominal
# conditions, so the default names stay <flavour>_<corner>_<age>_<stress>. PARTS limits the
# conditions named (a fit spans the supply, so its folder leaves vdd out).
proc scathe::corner::condition_tag {{cond ""} {flavour ""} {corner ""} {parts {vdd temp view card_compat}}} {
    if {$cond eq ""} { set cond [conditions] }
    set h [header SEQ $flavour $corner]
    set tag ""
    foreach k $parts {
        if {![dict exists $cond $k]} { scathe_error 408 "conditions {$cond} do not state '$k'." }
        set v [dict get $cond $k]
        switch -- $k {
            vdd { if {abs($v - [dict get $h nom_voltage]) >= 1e-9} { append tag _[vdd_tag $v] } }
            temp { if {abs($v - [dict get $h nom_temperature]) >= 1e-9} { append tag _[temp_tag $v] } }
            view { if {$v ne "extracted"} { append tag _$v } }
            card_compat { append tag [card_tag $v] }
        }
    }
    return $tag
}

# The corner, flavour and conditions stated by a describe line (the form describe writes:
# "corner TT flavour R view extracted VDD 0.7 V temp 25 C card_compat 107"), or "" when TEXT
# holds none. A line without card_compat was written before the card translation existed,
# when every deck read the card as shipped: card_compat none.
proc scathe::corner::parse_describe {text} {
    if {![regexp {corner (\S+) flavour (\S+) view (\S+) VDD (\S+) V temp (\S+) C(?: card_compat ([A-Za-z0-9_.]+))?} $text -> co fl view vdd temp card]} {
        return ""
    }
    if {$card eq ""} { set card none }
    return [dict create corner $co flavour $fl conditions [dict create view $view vdd $vdd temp $temp card_compat $card]]
}

# A condition dict in words: "view extracted, VDD 0.7 V, 150 C (extrapolated), card_compat 107".
proc scathe::corner::condition_text {cond} {
    set t [dict get $cond temp]
    return "view [dict get $cond view], VDD [dict get $cond vdd] V, $t C[expr {[temp_flag $t] ne "" ? " (extrapolated)" : ""}], card_compat [dict get $cond card_compat]"
}

# Differences of HAVE against WANT, key by key over WANT's keys (a condition dict, with any of
# flavour, corner, age, stress, devices beside): "" when equal, else "temp 150 C (expected 25 C),
# ..."; numbers are equal within 1e-9, a key HAVE lacks is "(not stated)".
proc scathe::corner::condition_diff {have want} {
    set units {vdd " V" temp " C"}
    set out {}
    dict for {k b} $want {
        set u [expr {[dict exists $units $k] ? [dict get $units $k] : ""}]
        set a [expr {[dict exists $have $k] ? [dict get $have $k] : "(not stated)"}]
        set same [expr {[string is double -strict $a] && [string is double -strict $b] ? abs($a - $b) < 1e-9 : $a eq $b}]
        if {!$same} { lappend out "$k $a$u (expected $b$u)" }
    }
    return [join $out ", "]
}

proc scathe::corner::temp {} {
    variable state
    if {$state(temp) ne ""} { return $state(temp) }
    return [dict get [header] nom_temperature]
}

# "extrapolated" when the temperature (default: the current one) lies outside the kit's
# -40..125 C, else "".
proc scathe::corner::temp_flag {{t ""}} {
    variable temp_range
    lassign $temp_range lo hi
    if {$t eq ""} { set t [temp] }
    return [expr {($t < $lo || $t > $hi) ? "extrapolated" : ""}]
}

# One-line description for every output header and log line.
proc scathe::corner::describe {} {
    variable state
    set s [format "corner %s flavour %s view %s VDD %.4g V temp %.4g C card_compat %s" \
        $state(corner) $state(flavour) $state(view) [voltage] [temp] $state(card)]
    if {[temp_flag] ne ""} { append s " ([temp_flag]: outside -40..125 C)" }
    return $s
}

# The card every deck includes (card.tcl), and its one-line description.
proc scathe::corner::model_card {} {
    variable state
    return [scathe::card::path $state(corner) $state(card)]
}
proc scathe::corner::card_text {} {
    variable state
    return [scathe::card::describe $state(corner) $state(card)]
}

# Set-name tag of a card mode (default: the current one): "" for the default (107), "_rawcard"
# for the card as shipped, so tables of the two never overwrite each other.
proc scathe::corner::card_tag {{mode ""}} {
    variable state
    if {$mode eq ""} { set mode $state(card) }
    return [expr {$mode eq "107" ? "" : "_rawcard"}]
}

proc scathe::corner::get {key} {
    variable state
    return $state($key)
}

# How much longer than at TT an output transition may take, for deck phase lengths only (never a
# measured value): 1 at TT and FF at or above their nominal supply; 2 at SS. Measured on DFFHQNx1
# CLK->QN at 5 ps / 46.08 fF: rise_transition 413 ps TT, 278 ps FF, 680 ps SS (1.65x TT); a
# phase sized for TT cut the SS fall_transition measure off ("out of interval", an error).
# Below the nominal supply it grows as (Vnom/V)^2 (fit training at 0.9 x nominal).
proc scathe::corner::slow_factor {} {
    set f [expr {[get corner] eq "SS" ? 2.0 : 1.0}]
    set vnom [dict get [header] nom_voltage]
    set v [voltage]
    if {$v < $vnom} { set f [expr {$f * ($vnom / $v) ** 2}] }
    return $f
}
