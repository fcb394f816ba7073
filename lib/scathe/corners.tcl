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

# Header of the shipped SEQ library of the current corner and flavour.
proc scathe::corner::header {{group SEQ}} {
    variable state
    set lib [scathe::env::shipped_lib $group [vt $state(flavour)] $state(corner)]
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

# Tag of the current supply for folder and library names: "" at the corner's nominal supply
# (so the default names stay <flavour>_<corner>_<age>_<stress>), else vdd_tag.
proc scathe::corner::supply_tag {} {
    if {[nominal_supply]} { return "" }
    return [vdd_tag [voltage]]
}

proc scathe::corner::nominal_supply {} {
    return [expr {abs([voltage] - [dict get [header] nom_voltage]) < 1e-9}]
}

proc scathe::corner::temp {} {
    variable state
    if {$state(temp) ne ""} { return $state(temp) }
    return [dict get [header] nom_temperature]
}

# "extrapolated" when the temperature lies outside the kit's -40..125 C, else "".
proc scathe::corner::temp_flag {} {
    variable temp_range
    lassign $temp_range lo hi
    set t [temp]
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
