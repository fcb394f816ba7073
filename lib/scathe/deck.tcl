# Decks: a template file under templates/ filled by name ({{NAME}} placeholders), nothing else.
# The filled deck is a plain SPICE file that runs by hand with `ngspice -b -n deck.sp` (-n: no
# .spiceinit, as the runner runs it).

namespace eval scathe::deck {}

proc scathe::deck::template_path {name} {
    set p [file join $scathe::home templates $name.sp]
    if {![file readable $p]} { scathe_error 801 "deck template $name not found ($p)." }
    return $p
}

# fill NAME VALUES: every placeholder must be given and every given value used.
proc scathe::deck::fill {name values} {
    set text [scathe::cache::read_file [template_path $name]]
    set map {}
    dict for {k v} $values {
        if {[string first "{{$k}}" $text] < 0} {
            scathe_error 802 "template $name has no placeholder {{$k}}."
        }
        lappend map "{{$k}}" $v
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z0-9_]+)\}\}} $text -> missing]} {
        scathe_error 803 "template $name: placeholder {{$missing}} was not filled."
    }
    return $text
}

# The values every deck shares: title, model card, OSDI library, temperature, supply, ageing.
proc scathe::deck::common {title netlists} {
    set inc {}
    foreach n $netlists { lappend inc ".include $n" }
    set ages {}
    dict for {k v} [scathe::age::params] { lappend ages ".param $k=$v" }
    set t [scathe::corner::temp]
    return [dict create \
        TITLE "$title | [scathe::corner::describe] | [scathe::age::describe]" \
        MODEL_CARD [scathe::corner::model_card] \
        OSDI [scathe::env::osdi] \
        NETLISTS [join $inc \n] \
        TEMP $t \
        VDD [format %.6g [scathe::corner::voltage]] \
        AGE_PARAMS [join $ages \n]]
}
