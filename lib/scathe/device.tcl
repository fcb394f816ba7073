# Single devices of the flavour under the current corner, card and age.
#  - vth: constant-current Vth of the pmos and nmos (templates/vth_device.sp); proves the ageing
#    mechanism (DELVTRAND on p-devices only).
#  - figures: per-fin Idsat, Vtsat, Vtlin of the nmos and pmos (templates/device_iv.sp), the
#    figures the ASAP7 paper tabulates (Clark et al. 2016, Tables 3-4), for the card check.

namespace eval scathe::device {
    variable icrit 1e-7
    variable vds 0.05
    # Published per-fin figures of the RVT devices (1 fin, l = 20 nm, TT, 25 C, |Vdd| 0.7 V; Vt
    # at 10 nA per fin): L. T. Clark et al., "ASAP: A 7-nm finFET predictive process design kit",
    # Microelectronics Journal 53 (2016) 105-115, Tables 3-4 (HSPICE, BSIM-CMG 107 cards).
    variable published {
        nmos_rvt {idsat 37.85e-6 vtsat 0.17 vtlin 0.19}
        pmos_rvt {idsat 32.88e-6 vtsat 0.16 vtlin 0.19}
    }
    # Bounds of issue 13: Vt within 5 mV (the paper prints two decimals), Idsat within 3%.
    variable bounds {vt_abs 0.005 idsat_rel 0.03}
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

# Per-device figures: dict idsat_n idsat_p (A per fin, magnitude), vtsat_n vtlin_n vtsat_p vtlin_p
# (V, magnitude). |Vgs| = |Vds| = vdsat for Idsat; Vt at |Id| = icrit per fin, |Vds| = vdsat
# (Vtsat) or vdlin (Vtlin). Gate swept in 0.5 mV steps (Vt moves < 0.01 mV at 0.25 mV).
proc scathe::device::figures {{vdsat 0.7} {vdlin 0.05} {icrit_per_fin 1e-8} {length 20e-9} {nfin 1}} {
    set fl [string tolower [scathe::corner::vt [scathe::corner::get flavour]]]
    set icrit [expr {$icrit_per_fin * $nfin}]
    set v [scathe::deck::common "device figures: Idsat at |Vgs|=|Vds|=$vdsat V, Vt at |Id|=$icrit_per_fin A/fin, |Vds|=$vdsat/$vdlin V" {}]
    dict unset v NETLISTS
    dict unset v VDD
    dict set v NMOS nmos_$fl
    dict set v PMOS pmos_$fl
    dict set v LENGTH [format %.6g $length]
    dict set v NFIN $nfin
    dict set v VDSAT [format %.6g $vdsat]
    dict set v VDLIN [format %.6g $vdlin]
    dict set v VGMAX [format %.6g [expr {$vdsat + 0.002}]]
    dict set v VSTEP 0.0005
    dict set v ICRIT [format %.6g $icrit]
    dict set v LOG_ICRIT [format %.9g [expr {log10($icrit)}]]
    set m [scathe::run::one [scathe::deck::fill device_iv $v] "device figures"]
    set out [dict create]
    foreach k {idsat_n idsat_p} { dict set out $k [expr {abs([dict get $m $k]) / $nfin}] }
    foreach k {vtsat_n vtlin_n vtsat_p vtlin_p} { dict set out $k [expr {abs([dict get $m $k])}] }
    return $out
}

# Gate of the card check: figures (as from `figures`) against the published table. Returns one
# row per figure: {device figure value ref error kind bound pass}; error in V (kind abs) for a
# threshold, (value - ref) / ref (kind rel) for Idsat.
proc scathe::device::compare {fig {published ""} {bounds ""}} {
    if {$published eq ""} { set published $scathe::device::published }
    if {$bounds eq ""} { set bounds $scathe::device::bounds }
    set rows {}
    foreach {dev t} {nmos_rvt n pmos_rvt p} {
        foreach q {idsat vtsat vtlin} {
            set v [dict get $fig ${q}_$t]
            set r [dict get $published $dev $q]
            if {$q eq "idsat"} {
                set e [expr {($v - $r) / $r}]
                set kind rel
                set b [dict get $bounds idsat_rel]
            } else {
                set e [expr {$v - $r}]
                set kind abs
                set b [dict get $bounds vt_abs]
            }
            lappend rows [list $dev $q $v $r $e $kind $b [expr {abs($e) <= $b}]]
        }
    }
    return $rows
}
