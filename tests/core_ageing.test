# Reference: direct single-device ngspice decks (templates/vth_device.sp) fresh vs aged; the shift
# must equal the requested DELVTRAND within 1 mV (issue 2), on p-devices only.
source [file join [file dirname [info script]] testlib.tcl]
fresh_cache ageing

test ageing-vth-1 {pmos constant-current Vth moves by 22, 41, 77 mV; nmos does not} -setup reset_scathe -body {
    set v0 [scathe::device::vth]
    set out {}
    foreach mv {22 41 77} {
        set_age -dvt ${mv}mV -stress dc
        set v [scathe::device::vth]
        set dp [expr {([dict get $v vth_p] - [dict get $v0 vth_p]) * 1e3}]
        set dn [expr {([dict get $v vth_n] - [dict get $v0 vth_n]) * 1e3}]
        lappend out [expr {abs($dp - $mv) <= 1.0}] [expr {abs($dn) <= 0.01}]
    }
    set out
} -result {1 1 1 1 1 1}

test ageing-ac-1 {AC stress gives a smaller applied shift than DC, by the stated law 0.5^(1/6)} -setup reset_scathe -body {
    set v0 [dict get [scathe::device::vth] vth_p]
    set_age -dvt 41mV -stress dc
    set dc [expr {[dict get [scathe::device::vth] vth_p] - $v0}]
    set_age -dvt 41mV -stress ac
    set ac [expr {[dict get [scathe::device::vth] vth_p] - $v0}]
    list [expr {$ac < $dc}] [expr {abs($ac / $dc - pow(0.5, 1.0/6)) < 0.01}]
} -result {1 1}

test ageing-dnit-1 {-dnit maps by the p-FinFET table of Impact of NBTI on Increasing the Susceptibility of FinFET to Radiation (Section III-B): 5e11 -> 22 mV, 1e12 -> 41 mV, 2e12 -> 77 mV} -setup reset_scathe -body {
    set out {}
    foreach {d mv} {5e11/cm2 22 1e12cm^-2 41 2e12cm-2 77} {
        set_age -dnit $d
        lappend out [format %.1f [expr {[scathe::age::get dvt] * 1e3}]]
    }
    set out
} -result {22.0 41.0 77.0}

test ageing-fault-1 {planted fault -devices n: the nmos moves and the pmos does not (so it is detectable)} -setup reset_scathe -body {
    set v0 [scathe::device::vth]
    set_age -dvt 41mV -devices n
    set v [scathe::device::vth]
    list [expr {abs([dict get $v vth_p] - [dict get $v0 vth_p]) < 1e-4}] \
         [expr {abs([dict get $v vth_n] - [dict get $v0 vth_n] - 0.041) < 1e-3}]
} -result {1 1}

test ageing-describe-1 {every age description names the mechanism and the law} -setup reset_scathe -body {
    set_age -dvt 41mV -stress ac
    set d [scathe::age::describe]
    list [string match *DELVTRAND* $d] [string match *alpha^(1/6)* $d] [string match *p-devices* $d]
} -result {1 1 1}

cleanupTests
