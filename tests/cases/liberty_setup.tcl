# Shared set-up of the liberty*.test files: a REAL INVx1 table (ngspice, 3x3 grid) and the
# SYNTHETIC sequential tables (structure only) written under ROOT/tables, then write_liberty
# and merge_liberty into ROOT/liberty and ROOT/lib. Returns a dict of the paths.
source [file join [file dirname [info script]] synthetic_tables.tcl]

proc liberty_build {root} {
    file delete -force $root
    reset_scathe
    set inv [make_inv_table [file join $root tables]]
    set syn [make_synthetic_tables [file join $root tables]]
    set cells [write_liberty -tables [file join $root tables] -out [file join $root liberty]]
    set libs [merge_liberty -in [file join $root liberty] -out [file join $root lib]]
    return [dict create root $root inv_table $inv seq_tables $syn cells $cells \
        seq_lib [file join $root lib scathe_asap7_SEQ_R_TT_fresh_dc.lib] \
        inv_lib [file join $root lib scathe_asap7_INVBUF_R_TT_fresh_dc.lib] libs $libs]
}

# Read a written table file back as a dict (same reader as write_liberty).
proc table_of {path} { return [scathe::libwriter::read_table $path] }

# Parse a written Liberty file with Scathe's reader; returns the cell group.
proc lib_cell {lib cell} {
    set l [lindex [dict get [scathe::liberty::parse [scathe::liberty::read_text $lib]] groups] 0]
    return [lindex [scathe::liberty::find_groups $l cell ${cell}_ASAP7_75t_R] 0]
}
