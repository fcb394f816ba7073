# Errors and warnings with stable IDs, in the style of OpenSTA's sta_error / sta_warn.
# Every user-facing failure goes through scathe_error so bin/scathe can print the message
# alone (no Tcl traceback) and tests can match on the ID.

proc scathe_error {id msg} {
    return -code error -errorcode [list SCATHE $id] [scathe_error_text $id $msg]
}

# The text of error ID, for a failure recorded now and raised later (the runner's batch).
proc scathe_error_text {id msg} {
    return "Error $id: $msg"
}

proc scathe_warn {id msg} {
    scathe::log::msg "Warning $id: $msg"
}

# Is this caught error one of ours? Returns the ID or "".
proc scathe_error_id {options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "SCATHE"} { return [lindex $code 1] }
    return ""
}
