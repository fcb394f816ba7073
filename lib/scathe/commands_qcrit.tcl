# User commands of the critical-charge characterisation (issue 3): define_qcrit, char_qcrit,
# check_qcrit, write_qcrit, report_storage_nodes. The work is in qcrit.tcl, storage_nodes.tcl
# and qcrit_report.tcl.

namespace eval scathe::qcrit {
    # SER ~ exp(-Qcrit/Qs). References 000 (Eq. 6) and 001 (Eq. 2) write SERR as
    # antilog_e of the Qcrit difference in fC, i.e. Qs = 1 fC; no reference gives a measured Qs
    # for a 7 nm FinFET process, so the value is a command option.
    variable qs 1e-15
    variable qs_source "Qs = 1 fC: Soft error hardening enhancement analysis of NBTI tolerant Schmitt trigger circuit (Section 3.3, Eq. 6) and Impact of Aging on Soft Error Susceptibility in CMOS Circuits (Eq. 2) write SERR = exp(Qcrit_fresh - Qcrit_aged) with Qcrit in fC, i.e. Qs = 1 fC implied; no 7 nm value is given"
}

define_cmd_args define_qcrit {cell -clock pin -data pin -output pin [-tie {pin 0|1 ...}]} \
    "Declare how a Qcrit run holds a cell's state: the clock, the data pin that writes the stored value, the observed output, and the level of every other input."
proc define_qcrit {args} {
    parse_key_args define_qcrit args keys {-clock -data -output -tie} flags {}
    check_argc define_qcrit $args 1 1
    foreach k {-clock -data -output} {
        if {![info exists keys($k)]} { scathe_error 1610 "define_qcrit: $k is required." }
    }
    set tie [expr {[info exists keys(-tie)] ? $keys(-tie) : {}}]
    if {[catch {dict size $tie}]} { scathe_error 1611 "define_qcrit: -tie wants {pin 0|1 ...}." }
    dict for {p l} $tie { if {$l ni {0 1}} { scathe_error 1612 "define_qcrit: -tie level of $p must be 0 or 1." } }
    scathe::qcrit::define [lindex $args 0] $keys(-clock) $keys(-data) $keys(-output) $tie
    return [lindex $args 0]
}

define_cmd_args report_storage_nodes {cell} \
    "Storage nodes of a cell found from the schematic (both nets of every cross-coupled loop), with the extracted net each maps to and the n-/p-drain nodes a strike hits."
proc report_storage_nodes {args} {
    check_argc report_storage_nodes $args 1 1
    return [scathe::snodes::find [lindex $args 0]]
}

define_cmd_args char_qcrit {[-cells list] [-nodes {node|cell/node ...}] [-states {0 1}] [-phases {high low}] [-ages {0 22mV 41mV 77mV}] [-stress {ac dc}] [-devices p|n] [-resolution 0.01fC] [-max 80fC] [-qs 1fC] [-verify]} \
    "Critical charge of the storage nodes (fresh and at each NBTI age), by bisection on the extracted view; strike I(t) = Q/(tf-tr)(exp(-t/tf)-exp(-t/tr)) with set_pulse's tr/tf. Returns a dict {meta {...} rows {...}} with charges in fC and SERR = exp((Qcrit_fresh - Qcrit_aged)/Qs). -verify adds the direct runs at Qcrit +- 2 x resolution. -devices n is a planted-fault mode."
proc char_qcrit {args} {
    parse_key_args char_qcrit args keys {-cells -nodes -states -phases -ages -stress -devices -resolution -max -qs} flags {-verify}
    check_argc char_qcrit $args 0 0
    set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : [lsort [array names scathe::qcrit::cfg]]}]
    if {![llength $cells]} { scathe_error 1613 "char_qcrit: no cells (load cells/seq_qcrit.tcl or give -cells)." }
    foreach c $cells { scathe::qcrit::config $c }
    set nodes [expr {[info exists keys(-nodes)] ? $keys(-nodes) : {}}]
    set states [expr {[info exists keys(-states)] ? $keys(-states) : {0 1}}]
    foreach s $states { if {$s ni {0 1}} { scathe_error 1614 "char_qcrit: -states takes 0 and/or 1." } }
    set phases [expr {[info exists keys(-phases)] ? $keys(-phases) : {high low}}]
    foreach p $phases { if {$p ni {high low}} { scathe_error 1615 "char_qcrit: -phases takes high and/or low." } }
    set stresses [expr {[info exists keys(-stress)] ? [string tolower $keys(-stress)] : {ac dc}}]
    foreach s $stresses { if {$s ni {ac dc}} { scathe_error 1616 "char_qcrit: -stress takes ac and/or dc." } }
    set devices [expr {[info exists keys(-devices)] ? $keys(-devices) : "p"}]
    if {$devices ni {p n}} { scathe_error 1617 "char_qcrit: -devices must be p or n." }
    set res [expr {[info exists keys(-resolution)] ? [scathe::units::value char_qcrit -resolution $keys(-resolution) resolution] : $scathe::qcrit::resolution}]
    set ceil [expr {[info exists keys(-max)] ? [scathe::units::value char_qcrit -max $keys(-max) ceiling] : $scathe::qcrit::ceiling}]
    set qs [expr {[info exists keys(-qs)] ? [scathe::units::value char_qcrit -qs $keys(-qs) qs] : $scathe::qcrit::qs}]
    set qs_source [expr {[info exists keys(-qs)] ? "Qs = [format %g [expr {$qs * 1e15}]] fC given with -qs" : $scathe::qcrit::qs_source}]
    if {$ceil <= $res} { scathe_error 1618 "char_qcrit: need -resolution < -max." }
    # Ages: fresh once, then every shift under every stress.
    set ages [list [list 0.0 dc $devices]]
    foreach dvt [scathe::units::values char_qcrit -ages [expr {[info exists keys(-ages)] ? $keys(-ages) : {0 22mV 41mV 77mV}}] shift 1] {
        if {$dvt == 0} continue
        foreach s $stresses { lappend ages [list $dvt $s $devices] }
    }
    set t0 [clock milliseconds]
    set ran0 $scathe::run::stats(ran)
    set saved_ceiling $scathe::qcrit::ceiling
    set scathe::qcrit::ceiling $ceil
    set code [catch {
        scathe::log::msg "char_qcrit: [scathe::corner::describe]; strike [scathe::qcrit::pulse_text]; resolution [format %g [expr {$res*1e15}]] fC, ceiling [format %g [expr {$ceil*1e15}]] fC; [llength $cells] cells, [llength $ages] ages"
        set refs [scathe::qcrit::references $cells $ages]
        set plan [scathe::qcrit::plan $cells $ages $refs $nodes $states $phases]
        if {![llength $plan]} { scathe_error 1620 "char_qcrit: no storage node matches -nodes $nodes." }
        set found [scathe::qcrit::run $plan $res "qcrit [scathe::qcrit::pulse_text]"]
        set out [scathe::qcrit::table $found $ages $res $ceil $qs $qs_source $t0 $ran0 $flags(-verify)]
    } msg opts]
    set scathe::qcrit::ceiling $saved_ceiling
    if {$code} { return -options $opts $msg }
    return $out
}

define_cmd_args check_qcrit {result [-scale factor]} \
    "Independent check of a char_qcrit result: for every reported Qcrit a direct run at Qcrit + 2 x resolution must flip the output and one at Qcrit - 2 x resolution must not. Returns {ok n failures {...}}. -scale multiplies the reported values first (planted-fault tests)."
proc check_qcrit {args} {
    parse_key_args check_qcrit args keys {-scale} flags {}
    check_argc check_qcrit $args 1 1
    set scale [expr {[info exists keys(-scale)] ? $keys(-scale) : 1.0}]
    if {![string is double -strict $scale] || $scale <= 0} {
        scathe_error 1411 "check_qcrit: -scale wants a positive factor such as 1.0, not '$scale'."
    }
    return [scathe::qcrit::check [scathe::qcrit::need_result check_qcrit [lindex $args 0]] $scale]
}

# RESULT if it is what char_qcrit returns (a dict with meta and rows), else error 1412.
proc scathe::qcrit::need_result {cmd result} {
    if {[catch {dict size $result}] || ![dict exists $result meta] || ![dict exists $result rows]} {
        scathe_error 1412 "$cmd: the argument is not a char_qcrit result (a dict with meta and rows); pass what char_qcrit returned, e.g. set r \[char_qcrit ...\]; $cmd \$r."
    }
    return $result
}

define_cmd_args write_qcrit {result [-dir folder] [-qs 1fC] | -fitted [-cells {CELL ...}] [-fit_dir dir] [-dir folder] [-qs 1fC] [-extrapolate]} \
    "Write reports/qcrit_<flavour>_<corner>.csv and .md (the name grows one part per condition other than the corner's nominal: _0p63V, _150C, _schematic, _rawcard) from a char_qcrit result (fC in the headers, pulse tr/tf, resolution, ceiling and Qs stated). -qs recomputes SERR with another Qs. With -fitted (no result, no ngspice run): the Qcrit of every entry of each cell (-cells, default every <CELL>.qcrit.fit under -fit_dir, default build/liberty/<flavour>_<corner>_fit, written by fit_qcrit) is evaluated from its fit at the current age (set_age, applied shift) and supply (set_corner -voltage), with fresh at the same supply for the change and SERR, and written in the same CSV/Markdown shape to -dir (default build/qcrit)/qcrit_<flavour>_<corner>_<age>_<stress>(_<VDD>)_fitted.{csv,md}; every row and header says fitted and names the training grid. Outside the training box it refuses (error 1909) unless -extrapolate, then every row says extrapolated with the distance. Returns the two files, or with -fitted a dict {files {..} status fitted|extrapolated distance text result}."
proc write_qcrit {args} {
    parse_key_args write_qcrit args keys {-dir -qs -cells -fit_dir} flags {-fitted -extrapolate}
    check_argc write_qcrit $args [expr {!$flags(-fitted)}] [expr {!$flags(-fitted)}]
    if {!$flags(-fitted)} {
        foreach k {-cells -fit_dir} { if {[info exists keys($k)]} { scathe_error 1622 "write_qcrit: $k is an option of write_qcrit -fitted." } }
        if {$flags(-extrapolate)} { scathe_error 1622 "write_qcrit: -extrapolate is an option of write_qcrit -fitted." }
    }
    set qs $scathe::qcrit::qs
    set qs_source $scathe::qcrit::qs_source
    if {[info exists keys(-qs)]} {
        set qs [scathe::units::value write_qcrit -qs $keys(-qs) qs]
        set qs_source "Qs = [format %g [expr {$qs * 1e15}]] fC given with write_qcrit -qs"
    }
    if {$flags(-fitted)} {
        set dir [expr {[info exists keys(-dir)] ? $keys(-dir) : [file join $scathe::home build qcrit]}]
        if {[info exists keys(-fit_dir)]} { scathe::cmd::need_dir write_qcrit -fit_dir $keys(-fit_dir) }
        set fdir [expr {[info exists keys(-fit_dir)] ? $keys(-fit_dir) : [scathe::fittab::default_fit_dir]}]
        set cells [expr {[info exists keys(-cells)] ? $keys(-cells) : {}}]
        set f [scathe::fitq::fitted_result $fdir $cells $flags(-extrapolate) $qs $qs_source]
        dict set f files [scathe::qcrit::write [dict get $f result] $dir]
        scathe::log::msg "write_qcrit -fitted: [dict get $f text]"
        return $f
    }
    set dir [expr {[info exists keys(-dir)] ? $keys(-dir) : [file join $scathe::home reports]}]
    set r [scathe::qcrit::need_result write_qcrit [lindex $args 0]]
    if {[info exists keys(-qs)]} { set r [scathe::qcrit::with_qs $r $qs $qs_source] }
    return [scathe::qcrit::write $r $dir]
}
