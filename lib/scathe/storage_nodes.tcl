# Storage nodes of a sequential cell, found by procedure from the kit netlists (nothing typed in):
#  1. graph: parse a prepared netlist (schematic .cdl or extracted .sp copy) into nets and
#     devices {type nfin g sd}. In the extracted view a net is the union of the device-terminal
#     nodes that one PM_<cell>%<net> parasitic instance (or a top-level resistor) joins.
#  2. loops: in the schematic, net Y "drives" net X when a channel path runs from X to VDD or VSS
#     through devices one of which has its gate on Y (intermediate nets: stack nodes with no gate
#     connection). Both nets of every two-net drive cycle are storage nodes (cross-coupled loop).
#  3. match: schematic nets are mapped to extracted nets by colour refinement on the
#     device/net graph (device type and fin count, gate vs source/drain, port names as anchors),
#     individualising one pair at a time where the graph is symmetric. Device instance names
#     are NOT used: they differ between the views (cdl MM24 vs sp M0).
#  4. strike terminal: for each mapped net, the extracted node at the drain of an n-device
#     (strike on a node held high) and of a p-device (node held low), preferring the device
#     whose other side is the supply (the pull-down / pull-up drain).
# The mapping is checked electrically by qcrit.tcl (operating point, both views, 5% of VDD).

namespace eval scathe::snodes {
    variable colour_ids
    array set colour_ids {}
    variable max_stack 4
}

# graph PATH SUBCKT -> dict ports {..} devices {name {type n|p nfin N g net sd {net net} nodes {d node s node}}}
#                     nets {net {nodes {..}}}
proc scathe::snodes::graph {path subckt} {
    set text [scathe::cache::read_file $path]
    set in 0
    set ports {}
    set devlines {}
    set unions {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $subckt} {
            set in 1
            set ports [lrange $w 2 end]
            continue
        }
        if {!$in} continue
        if {$k eq ".ends"} break
        switch -- [string index $k 0] {
            n { lappend devlines $w }
            x {
                # x_PM_<cell>%<net> vss node ... PM_<cell>%<net>: one extracted net.
                if {[string match -nocase "pm_*" [lindex $w end]]} {
                    lappend unions [list [lindex $w end] [lrange $w 2 end-1]]
                } else {
                    scathe_error 1501 "storage nodes: unexpected subcircuit instance in $subckt: [lindex $w 0]"
                }
            }
            r { lappend unions [list "" [lrange $w 1 2]] }
        }
    }
    if {!$in} { scathe_error 1502 "storage nodes: subcircuit $subckt not found in $path" }
    # Union-find over node names (case-insensitive, as ngspice).
    array set parent {}
    set find {{parent x} {
        upvar 1 $parent p
        while {[info exists p($x)] && $p($x) ne $x} { set x $p($x) }
        return $x
    }}
    set label [dict create]
    foreach u $unions {
        lassign $u pm nodes
        set nodes [lmap n $nodes {string tolower $n}]
        set r0 [apply $find parent [lindex $nodes 0]]
        foreach n $nodes {
            if {![info exists parent($n)]} { set parent($n) $n }
            set r [apply $find parent $n]
            if {$r ne $r0} { set parent($r) $r0 }
        }
        if {![info exists parent($r0)]} { set parent($r0) $r0 }
        if {$pm ne ""} { dict set label $r0 [lindex [split $pm %] end] }
    }
    set lports [lmap p $ports {string tolower $p}]
    set netof {{parent n} {
        upvar 1 $parent p
        set n [string tolower $n]
        while {[info exists p($n)] && $p($n) ne $n} { set n $p($n) }
        return $n
    }}
    set devices [dict create]
    set nets [dict create]
    foreach w $devlines {
        lassign $w name d g s b model
        set m [string tolower $model]
        if {[string match pmos* $m]} { set type p } elseif {[string match nmos* $m]} { set type n } else {
            scathe_error 1503 "storage nodes: device $name in $subckt has unknown model $model"
        }
        set nfin 1
        foreach p [lrange $w 6 end] {
            if {[regexp -nocase {^nfin=(\S+)$} $p -> v]} { set nfin $v }
        }
        set gn [apply $netof parent $g]
        set dn [apply $netof parent $d]
        set sn [apply $netof parent $s]
        dict set devices $name [dict create type $type nfin $nfin g $gn sd [list $dn $sn] \
            nodes [list d $d s $s]]
        foreach {t n net} [list g $g $gn d $d $dn s $s $sn] {
            dict lappend nets $net $n
            if {![info exists orig([string tolower $n])]} { set orig([string tolower $n]) $n }
        }
    }
    # Net names: the port it carries, else the PM net label, else its representative node.
    set names [dict create]
    foreach net [dict keys $nets] {
        set nm $net
        set members [lsort -unique [lmap n [dict get $nets $net] {string tolower $n}]]
        foreach p $ports { if {[string tolower $p] in $members || [string tolower $p] eq $net} { set nm $p } }
        if {$nm eq $net && [dict exists $label $net]} { set nm "%[dict get $label $net]" }
        if {$nm eq $net && [info exists orig($net)]} { set nm $orig($net) }
        dict set names $net $nm
    }
    # Rename nets to their display names.
    set ndev [dict create]
    dict for {name dv} $devices {
        dict set dv g [dict get $names [dict get $dv g]]
        dict set dv sd [lmap n [dict get $dv sd] {dict get $names $n}]
        dict set ndev $name $dv
    }
    # Parallel devices (same type, gate and channel nets: the extracted view splits wide
    # output devices into fingers) become one device with the summed fin count.
    set merged [dict create]
    set seen [dict create]
    foreach name [lsort -dictionary [dict keys $ndev]] {
        set dv [dict get $ndev $name]
        set k [list [dict get $dv type] [dict get $dv g] [lsort [dict get $dv sd]]]
        if {[dict exists $seen $k]} {
            set first [dict get $seen $k]
            dict set merged $first nfin [expr {[dict get $merged $first nfin] + [dict get $dv nfin]}]
        } else {
            dict set seen $k $name
            dict set merged $name $dv
        }
    }
    set ndev $merged
    set nnets [dict create]
    dict for {net nodes} $nets { dict set nnets [dict get $names $net] [lsort -unique $nodes] }
    return [dict create ports $ports devices $ndev nets $nnets]
}

proc scathe::snodes::is_supply {net} { return [expr {[string toupper $net] in {VDD VSS}}] }

# Nets with only source/drain connections (no gate) that are not ports: series-stack nodes.
proc scathe::snodes::stack_nets {g} {
    set gates {}
    dict for {name dv} [dict get $g devices] { lappend gates [dict get $dv g] }
    set out {}
    foreach net [dict keys [dict get $g nets]] {
        if {$net in [dict get $g ports] || $net in $gates} continue
        lappend out $net
    }
    return $out
}

# drivers G NET -> gates of every device on a channel path from NET to a supply.
proc scathe::snodes::drivers {g net} {
    variable max_stack
    set stack [stack_nets $g]
    set out {}
    # Depth-first over channel paths: {current_net gates_so_far used_devices}.
    set todo [list [list $net {} {}]]
    while {[llength $todo]} {
        lassign [lindex $todo end] cur gates used
        set todo [lrange $todo 0 end-1]
        dict for {name dv} [dict get $g devices] {
            if {$name in $used} continue
            lassign [dict get $dv sd] a b
            if {$a eq $cur} { set other $b } elseif {$b eq $cur} { set other $a } else continue
            set gs [concat $gates [list [dict get $dv g]]]
            if {[is_supply $other]} {
                lappend out {*}$gs
            } elseif {$other in $stack && [llength $gs] < $max_stack} {
                lappend todo [list $other $gs [concat $used [list $name]]]
            }
        }
    }
    return [lsort -unique $out]
}

# loops G -> list of {X Y}: two-net drive cycles (each pair once), X < Y.
proc scathe::snodes::loops {g} {
    set drv [dict create]
    set cands {}
    foreach net [dict keys [dict get $g nets]] {
        if {[is_supply $net] || $net in [stack_nets $g]} continue
        dict set drv $net [drivers $g $net]
        lappend cands $net
    }
    set out {}
    foreach x [lsort $cands] {
        foreach y [dict get $drv $x] {
            if {$y eq $x || ![dict exists $drv $y] || [string compare $x $y] >= 0} continue
            if {$x in [dict get $drv $y]} { lappend out [list $x $y] }
        }
    }
    return $out
}

proc scathe::snodes::colour {sig} {
    variable colour_ids
    if {![info exists colour_ids($sig)]} { set colour_ids($sig) [array size colour_ids] }
    return $colour_ids($sig)
}

# One refinement pass over graph G with net colours NC (dict) -> new net colours.
proc scathe::snodes::refine_once {g nc} {
    set dc [dict create]
    set inc [dict create]
    dict for {name dv} [dict get $g devices] {
        set sd [lsort [lmap n [dict get $dv sd] {dict get $nc $n}]]
        set c [colour [list dev [dict get $dv type] [dict get $dv nfin] [dict get $nc [dict get $dv g]] $sd]]
        dict lappend inc [dict get $dv g] "g$c"
        foreach n [dict get $dv sd] { dict lappend inc $n "s$c" }
    }
    set out [dict create]
    dict for {net c} $nc {
        set l [expr {[dict exists $inc $net] ? [lsort [dict get $inc $net]] : {}}]
        dict set out $net [colour [list net $c $l]]
    }
    return $out
}

proc scathe::snodes::nclasses {a b} {
    return [llength [lsort -unique [concat [dict values $a] [dict values $b]]]]
}

# Refine both colourings jointly until the number of colour classes stops growing.
proc scathe::snodes::refine {ga gb ca cb} {
    set n [nclasses $ca $cb]
    while 1 {
        set ca [refine_once $ga $ca]
        set cb [refine_once $gb $cb]
        set m [nclasses $ca $cb]
        if {$m <= $n} break
        set n $m
    }
    return [list $ca $cb]
}

# match SCH EXT -> dict schematic_net -> extracted_net (every net of the schematic).
proc scathe::snodes::match {sch ext cell} {
    foreach v {sch ext} {
        set g [set $v]
        set c [dict create]
        foreach net [dict keys [dict get $g nets]] {
            set port ""
            foreach p [dict get $g ports] { if {[string equal -nocase $p $net]} { set port [string toupper $p] } }
            dict set c $net [colour [expr {$port ne "" ? [list port $port] : "internal"}]]
        }
        set c0($v) $c
    }
    set nd [list [dict size [dict get $sch devices]] [dict size [dict get $ext devices]]]
    if {[lindex $nd 0] != [lindex $nd 1]} {
        scathe_error 1504 "storage nodes: $cell has [lindex $nd 0] devices in the schematic but [lindex $nd 1] in the extracted netlist; cannot map nets."
    }
    lassign [refine $sch $ext $c0(sch) $c0(ext)] cs ce
    set map [dict create]
    while 1 {
        # Classes must have the same size in both views.
        set bys [dict create]
        set bye [dict create]
        dict for {n c} $cs { dict lappend bys $c $n }
        dict for {n c} $ce { dict lappend bye $c $n }
        set open ""
        foreach c [lsort -integer [dict keys $bys]] {
            set a [lsort [dict get $bys $c]]
            set b [expr {[dict exists $bye $c] ? [lsort [dict get $bye $c]] : {}}]
            if {[llength $a] != [llength $b]} {
                scathe_error 1505 "storage nodes: $cell schematic and extracted netlists differ around net(s) $a (extracted: [expr {[llength $b] ? $b : {none}}])."
            }
            if {[llength $a] == 1} {
                dict set map [lindex $a 0] [lindex $b 0]
            } elseif {$open eq ""} {
                set open [list [lindex $a 0] [lindex $b 0]]
            }
        }
        if {$open eq ""} break
        # Symmetric graph: individualise one pair and refine again.
        lassign $open a b
        set u [colour [list individual $cell $a $b]]
        dict set cs $a $u
        dict set ce $b $u
        lassign [refine $sch $ext $cs $ce] cs ce
        set map [dict create]
    }
    return $map
}

# Extracted node (as written in the prepared netlist) at the source/drain of a TYPE device on NET.
proc scathe::snodes::strike_node {g net type} {
    set best ""
    set fallback ""
    foreach name [lsort -dictionary [dict keys [dict get $g devices]]] {
        set dv [dict get $g devices $name]
        if {[dict get $dv type] ne $type} continue
        lassign [dict get $dv sd] a b
        foreach {t n} [dict get $dv nodes] own [list $a $b] other [list $b $a] {
            if {$own ne $net} continue
            if {$fallback eq ""} { set fallback [list $n $name] }
            if {$best eq "" && [is_supply $other]} { set best [list $n $name] }
        }
    }
    if {$best ne ""} { return $best }
    return $fallback
}

# find CELL -> list of dicts {node partner ext ext_n dev_n ext_p dev_p}: every storage node of the
# cell's schematic with its extracted net and strike terminals. Memoised per netlist pair.
proc scathe::snodes::find {cell} {
    variable memo
    set s [scathe::netlist::prepare $cell -view schematic]
    set e [scathe::netlist::prepare $cell -view extracted]
    set k [list [dict get $s path] [dict get $e path]]
    if {[info exists memo($k)]} { return $memo($k) }
    set gs [graph [dict get $s path] [dict get $s subckt]]
    set ge [graph [dict get $e path] [dict get $e subckt]]
    set loops [loops $gs]
    if {![llength $loops]} { scathe_error 1506 "storage nodes: no cross-coupled loop found in $cell." }
    set map [match $gs $ge $cell]
    set out {}
    foreach l $loops {
        foreach x $l y [lreverse $l] {
            set en [dict get $map $x]
            lassign [strike_node $ge $en n] nn dn
            lassign [strike_node $ge $en p] pn dp
            if {$nn eq "" || $pn eq ""} {
                scathe_error 1507 "storage nodes: $cell net $x (extracted $en) lacks an n- or p-device drain to strike."
            }
            lappend out [dict create node $x partner $y ext $en ext_n $nn dev_n $dn ext_p $pn dev_p $dp]
        }
    }
    set memo($k) $out
    return $out
}
