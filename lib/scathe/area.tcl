# Cell area (um^2) from the kit's LEF: SIZE w BY h of the cell's MACRO ($FLOW_HOME/platforms/asap7/lef).

namespace eval scathe::area {
    variable sizes
    array set sizes {}
}

proc scathe::area::of {cell {flavour ""}} {
    variable sizes
    if {$flavour eq ""} { set flavour [scathe::corner::get flavour] }
    set lef [scathe::env::lef $flavour]
    if {![info exists sizes($lef)]} {
        set d {}
        set name ""
        foreach line [split [scathe::cache::read_file $lef] \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} continue
            if {$name ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]} {
                dict set d $name [list $w $h]
                set name ""
            }
        }
        set sizes($lef) $d
    }
    set full [scathe::netlist::cell_name $cell $flavour]
    if {![dict exists $sizes($lef) $full]} { scathe_error 2431 "cell $full has no MACRO SIZE in $lef." }
    lassign [dict get $sizes($lef) $full] w h
    return [expr {double(round($w * $h * 1e6)) / 1e6}]
}
