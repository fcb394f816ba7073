# Command declaration, keyword parsing and help, after OpenSTA's Tcl layer
# (define_cmd_args / parse_key_args / help).

namespace eval scathe::cmd {
    variable synopsis
    variable helptext
    array set synopsis {}
    array set helptext {}
}

# define_cmd_args NAME SYNOPSIS ?HELP?
proc define_cmd_args {name args_synopsis {help ""}} {
    set scathe::cmd::synopsis($name) $args_synopsis
    set scathe::cmd::helptext($name) $help
}

# parse_key_args CMD ARGS_VAR KEYS_VAR KEYS FLAGS_VAR FLAGS
# Removes -key value pairs and -flag words from the caller's list; what is left are positionals.
# An unknown -word is an error naming the command.
proc parse_key_args {cmd args_var key_var keys flag_var flags} {
    upvar 1 $args_var argl $key_var kv $flag_var fv
    array set kv {}
    array set fv {}
    foreach f $flags { set fv($f) 0 }
    set rest {}
    while {[llength $argl]} {
        set a [lindex $argl 0]
        set argl [lrange $argl 1 end]
        if {$a in $keys} {
            if {![llength $argl]} { scathe_error 101 "$cmd: $a requires a value." }
            set kv($a) [lindex $argl 0]
            set argl [lrange $argl 1 end]
        } elseif {$a in $flags} {
            set fv($a) 1
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            scathe_error 102 "$cmd: unknown option $a. Usage: $cmd $scathe::cmd::synopsis($cmd)"
        } else {
            lappend rest $a
        }
    }
    set argl $rest
}

proc check_argc {cmd argl min max} {
    set n [llength $argl]
    if {$n < $min || ($max >= 0 && $n > $max)} {
        scathe_error 103 "$cmd: wrong number of arguments. Usage: $cmd $scathe::cmd::synopsis($cmd)"
    }
}

define_cmd_args help {[command|units]} "List the commands, or show one command's synopsis and help; help units: how quantities are written and their plausible ranges."
proc help {{name ""}} {
    if {$name eq ""} {
        set out ""
        foreach c [lsort [array names scathe::cmd::synopsis]] {
            append out [format "%-14s %s\n" $c $scathe::cmd::synopsis($c)]
        }
        append out "Every quantity takes its unit (20ps, 1.44fF, 41mV, 16fC, 0.7V, 25C); help units for the rule and the ranges.\n"
        puts -nonewline $out
        return
    }
    if {$name eq "units"} {
        puts -nonewline [scathe::units::help_text]
        return
    }
    if {![info exists scathe::cmd::synopsis($name)]} {
        scathe_error 104 "help: unknown command '$name'."
    }
    puts "$name $scathe::cmd::synopsis($name)"
    if {$scathe::cmd::helptext($name) ne ""} { puts "  $scathe::cmd::helptext($name)" }
}
