# make device-report: reports/devices_R_TT.md. Per-fin Idsat, Vtsat and Vtlin of nmos_rvt and
# pmos_rvt (scathe::device::figures, templates/device_iv.sp) with the card translated
# (card_compat 107) and as shipped (none), against the published ASAP7 table
# (scathe::device::published, bounds scathe::device::bounds); then the same figures at FF and SS
# (no published reference). Usage: bin/scathe scripts/device_report.tcl [out.md]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $scathe::home reports devices_R_TT.md]}]
proc fmt_fig {q v} { return [expr {$q eq "idsat" ? [format "%.2f uA" [expr {$v * 1e6}]] : [format "%.1f mV" [expr {$v * 1e3}]]}] }
proc fmt_err {kind e} { return [expr {$kind eq "rel" ? [format "%+.2f%%" [expr {100 * $e}]] : [format "%+.1f mV" [expr {1e3 * $e}]]}] }
foreach mode {107 none} {
    set_corner -corner TT -flavour R -card_compat $mode
    set fig($mode) [scathe::device::figures]
    set cmp($mode) [scathe::device::compare $fig($mode)]
}
set md "# Device figures of the ASAP7 RVT cards in the BSIM-CMG 111 model\n\n"
append md "Written by `make device-report` (scripts/device_report.tcl) on [clock format [clock seconds] -format %Y-%m-%d] ([scathe::env::ngspice_version]).\n"
append md "Per fin: 1 fin, l = 20 nm, TT, 25 C. Idsat at |Vgs| = |Vds| = 0.7 V; Vtsat (|Vds| = 0.7 V) and Vtlin (|Vds| = 50 mV) at |Id| = 10 nA per fin, interpolated in log Id (templates/device_iv.sp, 0.5 mV gate steps).\n"
append md "Reference: L. T. Clark et al., \"ASAP: A 7-nm finFET predictive process design kit\", Microelectronics Journal 53 (2016) 105-115, Tables 3-4 (HSPICE, BSIM-CMG 107 cards). Bounds (issue 13): Vt within 5 mV (the paper prints two decimals), Idsat within 3%.\n"
append md "`card_compat 107`: the card with its 107 fin widths restored (GEOMOD 4, W_UFCM/ACH_UFCM/CINS_UFCM derived per model, docs/CARD_TRANSLATION.md; Scathe's default). `none`: the kit's card as shipped.\n\n"
append md "| device | figure | published | card_compat 107 | error | within bound | as shipped (none) | error | within bound |\n|---|---|---|---|---|---|---|---|---|\n"
foreach a $cmp(107) b $cmp(none) {
    lassign $a dev q v r e kind bnd ok
    lassign $b - - v2 - e2 - - ok2
    append md "| $dev | $q | [fmt_fig $q $r] | [fmt_fig $q $v] | [fmt_err $kind $e] | [expr {$ok ? "yes" : "**no**"}] | [fmt_fig $q $v2] | [fmt_err $kind $e2] | [expr {$ok2 ? "yes" : "**no**"}] |\n"
}
append md "\n## The same figures at FF and SS (no published reference; 0.7 V as above, the corner's temperature: FF 0 C, SS 100 C)\n\n"
append md "| corner | card_compat | nmos Idsat | nmos Vtsat | nmos Vtlin | pmos Idsat | pmos Vtsat | pmos Vtlin |\n|---|---|---|---|---|---|---|---|\n"
foreach co {TT FF SS} {
    foreach mode {107 none} {
        set_corner -corner $co -flavour R -card_compat $mode
        set f [scathe::device::figures]
        append md "| $co | $mode |"
        foreach k {idsat_n vtsat_n vtlin_n idsat_p vtsat_p vtlin_p} { append md " [fmt_fig [lindex [split $k _] 0] [dict get $f $k]] |" }
        append md "\n"
    }
}
append md "\nWhy Idsat stays low after the translation, and what the translation changes: docs/CARD_TRANSLATION.md.\n"
set_corner -corner TT -flavour R -card_compat 107
set h [open $out w]; puts -nonewline $h $md; close $h
puts $md
