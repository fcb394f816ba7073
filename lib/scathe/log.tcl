# Log and progress output. Messages go to stderr so a script's own output stays clean;
# every line of the run is also appended to the run log when one is open.

namespace eval scathe::log {
    variable quiet 0
    variable logfile ""
}

proc scathe::log::msg {text} {
    variable quiet
    variable logfile
    if {!$quiet} { puts stderr $text }
    if {$logfile ne ""} {
        set f [open $logfile a]
        puts $f "[clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}] $text"
        close $f
    }
}

# Progress line for a batch: done/total, rate and time left.
proc scathe::log::progress {label done total t0} {
    set dt [expr {max(1e-3, ([clock milliseconds] - $t0) / 1000.0)}]
    set rate [expr {$done / $dt}]
    set left [expr {$rate > 0 ? ($total - $done) / $rate : 0}]
    msg [format "%s: %d/%d decks, %.1f decks/s, %.0f s left" $label $done $total $rate $left]
}
