# NBTI ageing: a threshold shift on p-devices through BSIM-CMG's instance parameter DELVTRAND
# (negative on a p-device raises |Vth|). Every prepared netlist carries delvtrand={scathe_dvtp}
# on p-devices and delvtrand={scathe_dvtn} on n-devices; a deck sets both with .param lines.
#
# Ages: -dvt is the DC-stress shift. -dnit maps interface-trap density to shift by the 14 nm
# p-FinFET table of Sill Torres et al., "Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation", Section III-B, Fig. 3: 0 -> 0, 5e11 -> 22 mV, 1e12 -> 41 mV,
# 2e12 cm^-2 -> 77 mV (piecewise linear between those points, refused outside).
#
# Stress law: the reaction-diffusion long-term model, dVth ~ (alpha * t)^n with n = 1/6
# (Bhardwaj, Wang, Vattikonda, Cao, Vrudhula, "Predictive modeling of the NBTI effect for
# reliable design", CICC 2006). At equal time, dVth_AC = dVth_DC * alpha^(1/6) with stress
# ratio alpha = 1 for DC and 0.5 for AC (0.891 x). The paper is not in shared/references;
# "Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit",
# Section 4, Fig. 4 and Fig. 5, confirms only the order, AC below DC.

namespace eval scathe::age {
    variable state
    array set state {dvt 0.0 stress dc devices p source fresh}
    variable dnit_table {0 0.0 5e11 0.022 1e12 0.041 2e12 0.077}
    variable rd_exponent [expr {1.0 / 6.0}]
    variable stress_ratio {dc 1.0 ac 0.5}
}

proc scathe::age::dnit_to_dvt {dnit} {
    variable dnit_table
    set pts $dnit_table
    if {$dnit < 0 || $dnit > [lindex $pts end-1]} {
        scathe_error 601 "set_age: -dnit $dnit is outside the table 0..2e12 cm^-2 it is mapped by (\"Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation\", Section III-B)."
    }
    for {set i 0} {$i < [llength $pts] - 2} {incr i 2} {
        lassign [lrange $pts $i [expr {$i + 3}]] x0 y0 x1 y1
        if {$dnit >= $x0 && $dnit <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($dnit - $x0) / double($x1 - $x0)}]
        }
    }
}

proc scathe::age::set_age {dvt stress devices source} {
    variable state
    if {$stress ni {ac dc}} { scathe_error 602 "set_age: -stress must be ac or dc, not '$stress'." }
    if {$devices ni {p n}} { scathe_error 603 "set_age: -devices must be p or n, not '$devices'." }
    if {$dvt < 0 || $dvt > 0.2} { scathe_error 604 "set_age: shift [expr {$dvt*1e3}] mV outside 0..200 mV." }
    set state(dvt) $dvt
    set state(stress) $stress
    set state(devices) $devices
    set state(source) $source
    scathe::log::msg "set_age: [describe] (mechanism: BSIM-CMG instance parameter DELVTRAND)"
}

# Shift applied to the devices, in V (positive magnitude), after the stress law.
proc scathe::age::applied {} {
    variable state
    variable rd_exponent
    variable stress_ratio
    return [expr {$state(dvt) * pow([dict get $stress_ratio $state(stress)], $rd_exponent)}]
}

# .param values the deck passes to delvtrand.
proc scathe::age::params {} {
    variable state
    set d [applied]
    if {$state(devices) eq "p"} {
        return [dict create scathe_dvtp [format %.6g [expr {-$d}]] scathe_dvtn 0]
    }
    # Measured (tests/core_ageing.test): in this BSIM-CMG build a negative DELVTRAND raises the
    # threshold magnitude of both n- and p-devices, so the planted n-device fault uses -d too.
    return [dict create scathe_dvtp 0 scathe_dvtn [format %.6g [expr {-$d}]]]
}

proc scathe::age::fresh {} {
    variable state
    return [expr {$state(dvt) == 0}]
}

# Age tag used in file names: fresh or dvt41mV, with the stress.
proc scathe::age::tag {} {
    variable state
    if {[fresh]} { return fresh }
    return [format "dvt%gmV" [expr {round($state(dvt) * 1e4) / 10.0}]]
}

proc scathe::age::describe {} {
    variable state
    if {[fresh]} { return "fresh (no NBTI shift)" }
    set s [format "NBTI %s: DC-equivalent shift %.1f mV, %s stress (ratio %g), law dVth_AC = dVth_DC * alpha^(1/6) (reaction-diffusion, Bhardwaj et al. CICC 2006), applied %.2f mV on %s-devices via DELVTRAND" \
        $state(source) [expr {$state(dvt)*1e3}] [string toupper $state(stress)] \
        [dict get $scathe::age::stress_ratio $state(stress)] [expr {[applied]*1e3}] $state(devices)]
    if {$state(devices) ne "p"} { append s " (NOT the physical NBTI target: planted-fault mode)" }
    return $s
}

proc scathe::age::get {key} {
    variable state
    return $state($key)
}
