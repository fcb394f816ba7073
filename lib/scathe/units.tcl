# Values with units, as users write them: 41mV, 50ps, 1.2fC, 2.88fF, 0.7V, 25C.
# Every command option that carries a physical quantity goes through parse_quantity,
# which returns the value in SI base units (V, s, C, F, A, ohm).

namespace eval scathe::units {
    variable prefix {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6 G 1e9}
}

# parse_quantity TEXT UNIT ?CMD? -> value in SI. A bare number is taken in the base unit.
proc scathe::units::parse_quantity {text unit {cmd ""}} {
    variable prefix
    set t [string trim $text]
    if {[string is double -strict $t]} { return [expr {double($t)}] }
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([afpnumkMG]?)([A-Za-z]+)$} $t -> num pre u]} {
        scathe_error 110 "${cmd}: cannot read '$text' as a value in $unit (write for example 41mV, 50ps, 1.2fC)."
    }
    # "m" alone followed by the unit letters: e.g. "mV". A unit that is only the prefix letter
    # (like "m" for metre) is not used here.
    if {$u ne $unit} {
        scathe_error 111 "${cmd}: '$text' has unit '$pre$u', expected a value in $unit."
    }
    return [expr {$num * [dict get $prefix $pre]}]
}

# fmt_si VALUE SCALE -> number in the given scale (e.g. 1e-12 for ps) with 6 significant digits.
proc scathe::units::in {value scale} {
    return [format %.6g [expr {$value / $scale}]]
}
