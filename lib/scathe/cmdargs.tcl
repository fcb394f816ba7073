# Command declaration, keyword parsing and help, after OpenSTA's Tcl layer
# (define_cmd_args / parse_key_args / help), and the user error for a mistyped command
# (bin/scathe installs it: Tcl's own "invalid command name" would end as an internal error).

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

# An input folder the user named with OPTION of CMD must be there: a mistyped path is said as
# such, not as "no tables under it" (the defaults under build/ keep their own "run ... first").
proc scathe::cmd::need_dir {cmd option path} {
    if {![file exists $path]} { scathe_error 106 "$cmd: the $option folder $path does not exist." }
    if {![file isdirectory $path]} { scathe_error 106 "$cmd: $option wants a folder; $path is a file." }
    return $path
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
        scathe_error 104 "help: unknown command '$name'.[scathe::cmd::did_you_mean $name] 'help' alone lists the commands."
    }
    puts "$name $scathe::cmd::synopsis($name)"
    if {$scathe::cmd::helptext($name) ne ""} { puts "  $scathe::cmd::helptext($name)" }
}

# Commands nearest to NAME: Scathe's own first, then Tcl's, by edit distance (at most 2, or a
# third of the name's length for long names; the nearest only), or else Scathe's commands that
# contain NAME.
proc scathe::cmd::nearest {name} {
    set known [lsort [array names scathe::cmd::synopsis]]
    set tcl [lsort [lmap c [info commands ::*] {
        set c [string trimleft $c :]
        if {[string match *::* $c] || [string match {[a-z]*} $c] == 0} continue
        set c
    }]]
    set limit [expr {max(2, [string length $name] / 3)}]
    foreach set [list $known $tcl] {
        set best {}
        foreach c $set {
            set d [edit_distance [string tolower $name] [string tolower $c]]
            if {$d <= $limit} { lappend best [list $c $d] }
        }
        if {[llength $best]} {
            set best [lsort -integer -index 1 $best]
            set dmin [lindex $best 0 1]
            return [lmap e $best { if {[lindex $e 1] > $dmin} continue; lindex $e 0 }]
        }
    }
    set parts [lmap c $known { if {[string first [string tolower $name] [string tolower $c]] < 0} continue; set c }]
    return [lrange $parts 0 4]
}

# Edit distance of two strings: insert, delete, substitute and swap of two neighbours, 1 each
# (optimal string alignment), so "pust" is one edit from "puts".
proc scathe::cmd::edit_distance {a b} {
    set a [split $a ""]
    set b [split $b ""]
    set n [llength $b]
    set pp {}
    set prev {}
    for {set j 0} {$j <= $n} {incr j} { lappend prev $j }
    for {set i 1} {$i <= [llength $a]} {incr i} {
        set ca [lindex $a [expr {$i - 1}]]
        set cur [list $i]
        for {set j 1} {$j <= $n} {incr j} {
            set cb [lindex $b [expr {$j - 1}]]
            set d [expr {min([lindex $prev $j] + 1, [lindex $cur end] + 1,
                             [lindex $prev [expr {$j - 1}]] + ($ca ne $cb))}]
            if {$i > 1 && $j > 1 && $ca eq [lindex $b [expr {$j - 2}]] && [lindex $a [expr {$i - 2}]] eq $cb} {
                set d [expr {min($d, [lindex $pp [expr {$j - 2}]] + 1)}]
            }
            lappend cur $d
        }
        set pp $prev
        set prev $cur
    }
    return [lindex $prev end]
}

# Error 105 for a command NAME that does not exist, with the nearest known ones.
proc scathe::cmd::unknown_command {name} {
    scathe_error 105 "unknown command '$name'.[did_you_mean $name] Type 'help' for the list of commands, 'help CMD' for one."
}

# " Did you mean: a, b?" for the commands nearest to NAME, or "".
proc scathe::cmd::did_you_mean {name} {
    set near [nearest $name]
    return [expr {[llength $near] ? " Did you mean: [join $near {, }]?" : ""}]
}

# Route Tcl's unknown-command failure of a command typed by the user (called from the global
# namespace: a script or the shell) to error 105. Tcl's own handler runs first, so auto-loaded
# commands still load; a command missing inside Scathe's namespaces stays an internal error.
proc scathe::cmd::catch_unknown_commands {} {
    if {[llength [info commands ::scathe::cmd::tcl_unknown]]} return
    rename ::unknown ::scathe::cmd::tcl_unknown
    proc ::unknown {args} {
        set code [catch {uplevel 1 [list ::scathe::cmd::tcl_unknown {*}$args]} res opts]
        if {$code == 1 && [lrange [dict get $opts -errorcode] 0 2] eq {TCL LOOKUP COMMAND}
                && ![string match *::* [lindex $args 0]] && [uplevel 1 {namespace current}] eq "::"} {
            ::scathe::cmd::unknown_command [lindex $args 0]
        }
        dict incr opts -level
        return -options $opts $res
    }
}
