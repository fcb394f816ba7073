# Path netlists for calc_path: a structural Verilog module of our cells (full kit names such as
# INVx1_ASAP7_75t_R, or base names), or the same thing as a Tcl list, read into one dict:
#   module NAME inputs {PORT ..} outputs {PORT ..}
#   instances {INST {cell BASE pins {PIN NET ..}} ..}      (nets 1'b0 / 1'b1 are constants)
# and the trace of one flop-to-flop path through it (launch flop, combinational stages, capture
# flop, and the clock stages in front of each flop's clock pin, e.g. an ICG).
#
# Tcl-list form: {module NAME inputs {..} outputs {..} instances {{INST CELL {PIN NET ..}} ..}}

namespace eval scathe::pathnl {}

# Base cell name from a kit name (INVx1_ASAP7_75t_R -> INVx1); base names pass unchanged.
proc scathe::pathnl::base_name {name} {
    if {[regexp {^(.*)_ASAP7_75t_(R|L|SL)$} $name -> base]} { return $base }
    return $name
}

proc scathe::pathnl::strip_comments {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

# Port / wire names of a declaration body "a, b" or "[3:0] a" (buses are refused).
proc scathe::pathnl::decl_names {body where} {
    if {[string first {[} $body] >= 0} { scathe_error 2101 "$where: buses are not supported in path netlists ($body)." }
    set out {}
    foreach n [split $body ,] {
        set n [string trim $n]
        if {$n ne ""} { lappend out $n }
    }
    return $out
}

# read_verilog PATH -> netlist dict (one module per file).
proc scathe::pathnl::read_verilog {path} {
    if {![file readable $path]} { scathe_error 2102 "path netlist not found: $path" }
    set text [strip_comments [scathe::cache::read_file $path]]
    if {![regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\mendmodule\M} $text -> mod portlist body]} {
        scathe_error 2103 "$path: no 'module NAME (...); ... endmodule'."
    }
    set ins {}
    set outs {}
    set insts {}
    foreach stmt [split $body \;] {
        set s [string trim [regsub -all {\s+} $stmt " "]]
        if {$s eq ""} continue
        if {[regexp {^input\s+(.*)$} $s -> b]} { lappend ins {*}[decl_names $b $path]; continue }
        if {[regexp {^output\s+(.*)$} $s -> b]} { lappend outs {*}[decl_names $b $path]; continue }
        if {[regexp {^wire\s+(.*)$} $s -> b]} { decl_names $b $path; continue }
        if {[regexp {^(\w+)\s+(\\?\S+)\s*\((.*)\)$} $s -> cell inst conns]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $conns] {
                if {$net eq ""} continue
                dict set pins $pin $net
            }
            if {![dict size $pins]} { scathe_error 2104 "$path: instance $inst of $cell has no named connections (.PIN(net) only)." }
            dict set insts $inst [dict create cell [base_name $cell] pins $pins]
            continue
        }
        if {[regexp {^assign\M} $s]} { scathe_error 2105 "$path: 'assign' is not supported; connect cells directly." }
        scathe_error 2106 "$path: cannot read the statement '$s'."
    }
    return [dict create module $mod inputs $ins outputs $outs instances $insts source $path]
}

# from_list {module .. inputs .. outputs .. instances {{INST CELL {PIN NET ..}} ..}} -> netlist dict
proc scathe::pathnl::from_list {l} {
    if {[catch {dict size $l}] || ![dict exists $l instances]} {
        scathe_error 2107 "path list wants {module NAME inputs {..} outputs {..} instances {{INST CELL {PIN NET ..}} ..}}."
    }
    set insts {}
    foreach i [dict get $l instances] {
        lassign $i inst cell pins
        if {[catch {dict size $pins}]} { scathe_error 2107 "path list: instance $inst wants {PIN NET ..}." }
        dict set insts $inst [dict create cell [base_name $cell] pins $pins]
    }
    set mod [expr {[dict exists $l module] ? [dict get $l module] : "path"}]
    set ins [expr {[dict exists $l inputs] ? [dict get $l inputs] : {}}]
    set outs [expr {[dict exists $l outputs] ? [dict get $l outputs] : {}}]
    return [dict create module $mod inputs $ins outputs $outs instances $insts source list]
}

# load_spec FILE_OR_LIST: a Verilog file, else a Tcl list {module .. instances ..}. A single word,
# a string that is not a Tcl list, or a name ending in .v is a file name: a missing or unreadable
# file is an error naming it, not a list that is malformed.
proc scathe::pathnl::load_spec {spec} {
    if {[file exists $spec] || [catch {llength $spec} n] || $n == 1 || [regexp {\.s?v$} [string trim $spec]]} {
        if {![file exists $spec]} {
            scathe_error 2102 "path netlist file not found: $spec (the netlist is a Verilog file, or a Tcl list {module NAME inputs {..} outputs {..} instances {..}})."
        }
        if {![file isfile $spec]} { scathe_error 2119 "path netlist $spec is a folder, not a Verilog file." }
        if {[catch {close [open $spec r]} err opts]} {
            scathe_error 2119 "path netlist file $spec cannot be read ([scathe::cache::os_reason $opts])."
        }
        return [read_verilog $spec]
    }
    return [from_list $spec]
}

proc scathe::pathnl::is_const {net} { return [expr {$net in {1'b0 1'b1}}] }
proc scathe::pathnl::const_level {net} { return [expr {$net eq "1'b1" ? 1 : 0}] }

# Check every instance against the cell registry; returns nothing, raises on a mismatch.
proc scathe::pathnl::check {nl} {
    dict for {inst d} [dict get $nl instances] {
        set c [scathe::cells::get [dict get $d cell]]
        set all [concat [dict get $c inputs] [dict get $c outputs]]
        dict for {p n} [dict get $d pins] {
            if {$p ni $all} { scathe_error 2108 "instance $inst ([dict get $d cell]): no pin $p (pins: $all)." }
        }
        foreach p [dict get $c inputs] {
            if {![dict exists $d pins $p]} { scathe_error 2109 "instance $inst ([dict get $d cell]): input $p is not connected." }
        }
    }
}

# Driver of a net: {port NAME} | {const 0|1} | {inst INST PIN}; error when none or several.
proc scathe::pathnl::driver {nl net} {
    if {[is_const $net]} { return [list const [const_level $net]] }
    if {$net in [dict get $nl inputs]} { return [list port $net] }
    set found {}
    dict for {inst d} [dict get $nl instances] {
        set outs [dict get [scathe::cells::get [dict get $d cell]] outputs]
        dict for {p n} [dict get $d pins] {
            if {$n eq $net && $p in $outs} { lappend found [list inst $inst $p] }
        }
    }
    if {[llength $found] != 1} { scathe_error 2110 "net $net has [llength $found] drivers in the path netlist." }
    return [lindex $found 0]
}

# Loads of a net: list of {INST PIN}; output ports are listed as {port NAME}.
proc scathe::pathnl::fanout {nl net} {
    set out {}
    dict for {inst d} [dict get $nl instances] {
        set ins [dict get [scathe::cells::get [dict get $d cell]] inputs]
        dict for {p n} [dict get $d pins] {
            if {$n eq $net && $p in $ins} { lappend out [list $inst $p] }
        }
    }
    if {$net in [dict get $nl outputs]} { lappend out [list port $net] }
    return $out
}

proc scathe::pathnl::kind {nl inst} {
    return [dict get [scathe::cells::get [dict get $nl instances $inst cell]] kind]
}
proc scathe::pathnl::cell {nl inst} { return [dict get $nl instances $inst cell] }
proc scathe::pathnl::net {nl inst pin} { return [dict get $nl instances $inst pins $pin] }

# Output pin of a single-output cell.
proc scathe::pathnl::out_pin {nl inst} {
    return [lindex [dict get [scathe::cells::get [cell $nl $inst]] outputs] 0]
}

# Clock stages in front of a sequential instance's clock pin, from the clock port:
# list of {inst INST cell CELL from PIN to PIN}, and the port.
proc scathe::pathnl::clock_path {nl inst} {
    set clk [dict get [scathe::cells::get [cell $nl $inst]] clock]
    set net [net $nl $inst $clk]
    set stages {}
    for {set guard 0} {$guard < 50} {incr guard} {
        set drv [driver $nl $net]
        switch -- [lindex $drv 0] {
            port { return [dict create port [lindex $drv 1] stages [lreverse $stages]] }
            const { scathe_error 2111 "clock pin of $inst is tied to a constant." }
            inst {
                set di [lindex $drv 1]
                set c [scathe::cells::get [cell $nl $di]]
                # Through an ICG: its clock pin; through a buffer/inverter: its only non-constant input.
                if {[dict get $c kind] eq "icg"} {
                    set from [dict get $c clock]
                } elseif {[dict get $c kind] eq "combinational"} {
                    set from ""
                    foreach p [dict get $c inputs] {
                        if {![is_const [net $nl $di $p]]} {
                            if {$from ne ""} { scathe_error 2112 "clock net $net: $di has more than one non-constant input." }
                            set from $p
                        }
                    }
                } else {
                    scathe_error 2113 "clock of $inst comes from the output of sequential cell $di; generated clocks are not supported."
                }
                lappend stages [dict create inst $di cell [cell $nl $di] from $from to [lindex $drv 2]]
                set net [net $nl $di $from]
            }
        }
    }
    scathe_error 2114 "clock path of $inst does not end at a port."
}

# Data input of a capture cell reached by a net (the pin that is not its clock).
proc scathe::pathnl::is_seq {nl inst} { return [expr {[kind $nl $inst] in {flop latch}}] }

# trace NL ?FROM? ?TO? -> dict
#   launch  {inst cell clock_pin out_pin clock {port .. stages ..}}
#   stages  {{inst cell from to} ..}    combinational stages, launch output to capture data pin
#   capture {inst cell data_pin clock_pin clock {port .. stages ..}}
#   nets    {net ..}                     net after the launch flop and after each stage
# The path follows the launch output through combinational cells (depth first) to a flop data
# pin; FROM/TO pick the launch and capture instances when several paths exist.
proc scathe::pathnl::trace {nl {from ""} {to ""}} {
    check $nl
    set launches {}
    dict for {inst d} [dict get $nl instances] {
        if {[is_seq $nl $inst] && ($from eq "" || $from eq $inst)} { lappend launches $inst }
    }
    set found {}
    foreach l $launches {
        set onet [net $nl $l [out_pin $nl $l]]
        foreach r [walk $nl $onet {} $to 0] { lappend found [list $l {*}$r] }
    }
    if {![llength $found]} { scathe_error 2115 "no flop-to-flop path in the netlist[expr {$from ne "" || $to ne "" ? " from '$from' to '$to'" : ""}]." }
    if {[llength $found] > 1} {
        set names [lmap f $found {list [lindex $f 0] -> [lindex $f 2 0]}]
        scathe_error 2116 "the netlist holds [llength $found] flop-to-flop paths ($names); choose one with -from/-to."
    }
    lassign [lindex $found 0] l stages cap
    lassign $cap cinst cpin
    set launch [dict create inst $l cell [cell $nl $l] \
        clock_pin [dict get [scathe::cells::get [cell $nl $l]] clock] out_pin [out_pin $nl $l] \
        clock [clock_path $nl $l]]
    set capture [dict create inst $cinst cell [cell $nl $cinst] data_pin $cpin \
        clock_pin [dict get [scathe::cells::get [cell $nl $cinst]] clock] clock [clock_path $nl $cinst]]
    set nets [list [net $nl $l [out_pin $nl $l]]]
    foreach s $stages { lappend nets [net $nl [dict get $s inst] [dict get $s to]] }
    return [dict create launch $launch stages $stages capture $capture nets $nets]
}

# Depth-first walk from a net: list of {stages {capture_inst pin}}.
proc scathe::pathnl::walk {nl net stages to depth} {
    if {$depth > 64} { scathe_error 2117 "path deeper than 64 stages (a combinational loop?)." }
    set out {}
    foreach f [fanout $nl $net] {
        lassign $f inst pin
        if {$inst eq "port"} continue
        if {[is_seq $nl $inst]} {
            set clk [dict get [scathe::cells::get [cell $nl $inst]] clock]
            if {$pin ne $clk && ($to eq "" || $to eq $inst)} { lappend out [list $stages [list $inst $pin]] }
        } elseif {[kind $nl $inst] eq "combinational"} {
            set op [out_pin $nl $inst]
            set s [dict create inst $inst cell [cell $nl $inst] from $pin to $op]
            lappend out {*}[walk $nl [net $nl $inst $op] [linsert $stages end $s] $to [expr {$depth + 1}]]
        }
    }
    return $out
}

# Levels of the inputs of an instance that are not on the path (constants only).
proc scathe::pathnl::side_levels {nl inst skip} {
    set c [scathe::cells::get [cell $nl $inst]]
    set out {}
    foreach p [dict get $c inputs] {
        if {$p in $skip} continue
        set n [net $nl $inst $p]
        if {![is_const $n]} { scathe_error 2118 "instance $inst: side input $p is on net $n; tie it to 1'b0 or 1'b1." }
        dict set out $p [const_level $n]
    }
    return $out
}

# Verilog text of a netlist dict (full kit names of the given flavour), for OpenSTA.
proc scathe::pathnl::to_verilog {nl flavour} {
    set ports [concat [dict get $nl inputs] [dict get $nl outputs]]
    set wires {}
    dict for {inst d} [dict get $nl instances] {
        dict for {p n} [dict get $d pins] {
            if {![is_const $n] && $n ni $ports && $n ni $wires} { lappend wires $n }
        }
    }
    set o "module [dict get $nl module] ([join $ports {, }]);\n"
    foreach p [dict get $nl inputs] { append o "  input $p;\n" }
    foreach p [dict get $nl outputs] { append o "  output $p;\n" }
    foreach w $wires { append o "  wire $w;\n" }
    dict for {inst d} [dict get $nl instances] {
        set conns {}
        dict for {p n} [dict get $d pins] { lappend conns ".$p\($n\)" }
        append o "  [scathe::netlist::cell_name [dict get $d cell] $flavour] $inst ([join $conns {, }]);\n"
    }
    append o "endmodule\n"
    return $o
}
