# Single-device threshold: constant-current Vth of the flavour's pmos and nmos, in one deck,
# under the current age. Used to prove the ageing mechanism (DELVTRAND on p-devices only).
# Deck: templates/vth_device.sp.

namespace eval scathe::device {
    variable icrit 1e-7
    variable vds 0.05
}

proc scathe::device::vth_deck {{nfin 1}} {
    variable icrit
    variable vds
    set fl [string tolower [scathe::corner::vt [scathe::corner::get flavour]]]
    set v [scathe::deck::common "constant-current Vth, |Id|=$icrit A, |Vds|=$vds V" {}]
    dict unset v NETLISTS
    dict unset v VDD
    dict set v ICRIT $icrit
    dict set v VDS $vds
    dict set v PMOS pmos_$fl
    dict set v NMOS nmos_$fl
    dict set v LENGTH 2e-08
    dict set v NFIN $nfin
    dict set v VMAX [scathe::corner::voltage]
    return [scathe::deck::fill vth_device $v]
}

# Returns dict vth_p vth_n as threshold magnitudes (V).
proc scathe::device::vth {} {
    set m [scathe::run::one [vth_deck] "vth"]
    return [dict create vth_p [expr {abs([dict get $m vth_p])}] vth_n [expr {abs([dict get $m vth_n])}]]
}
