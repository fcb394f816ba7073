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
