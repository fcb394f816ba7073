# Where the kit and the tools are. Everything is read through $PDK_ROOT and $FLOW_HOME;
# no machine path is written in the code. Missing variables or files are clear errors.

namespace eval scathe::env {}

proc scathe::env::var {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        scathe_error 201 "environment variable \$$name is not set; Scathe reads the ASAP7 kit through \$PDK_ROOT and its Liberty through \$FLOW_HOME."
    }
    return $::env($name)
}

proc scathe::env::kit_file {what path} {
    if {![file readable $path]} {
        scathe_error 202 "kit file for $what not found: $path"
    }
    return $path
}

proc scathe::env::asap7 {} { return [file join [var PDK_ROOT] asap7] }

# Extracted (.sp) or schematic (.cdl) netlist of a flavour (R, L, SL).
proc scathe::env::netlist {flavour view} {
    set ext [expr {$view eq "schematic" ? "cdl" : "sp"}]
    return [kit_file "$view netlist of flavour $flavour" \
        [file join [asap7] netlist asap7sc7p5t_28_$flavour.$ext]]
}

proc scathe::env::model_card {corner} {
    return [kit_file "model card of corner $corner" [file join [asap7] models ngspice 7nm_$corner.pm]]
}

proc scathe::env::osdi {} {
    return [kit_file "BSIM-CMG OSDI library" [file join [asap7] models osdi bsimcmg.osdi]]
}

# The shipped Liberty of a cell group (SEQ, INVBUF, SIMPLE, ...). Used for its header and
# as the reference we measure against, never as a source of table values.
proc scathe::env::shipped_lib {group vt corner} {
    set dir [file join [var FLOW_HOME] platforms asap7 lib NLDM]
    set pat [file join $dir asap7sc7p5t_${group}_${vt}_${corner}_nldm_*.lib*]
    set hits [lsort [glob -nocomplain $pat]]
    # Prefer the plain .lib over .gz, and the oldest date stamp the flow uses (first in sort).
    if {![llength $hits]} { scathe_error 203 "shipped Liberty not found: $pat" }
    return [lindex $hits 0]
}

proc scathe::env::lef {flavour} {
    set dir [file join [var FLOW_HOME] platforms asap7 lef]
    set hits [lsort [glob -nocomplain [file join $dir asap7sc7p5t_28_${flavour}_1x_*.lef]]]
    if {![llength $hits]} { scathe_error 204 "LEF of flavour $flavour not found under $dir" }
    return [lindex $hits end]
}

# Build/cache folder outside git: $SCATHE_CACHE, else <repo>/build/cache (ignored by git).
proc scathe::env::cache_dir {} {
    if {[info exists ::env(SCATHE_CACHE)] && $::env(SCATHE_CACHE) ne ""} {
        set d $::env(SCATHE_CACHE)
    } else {
        set d [file join $scathe::home build cache]
    }
    file mkdir $d
    return [file normalize $d]
}

proc scathe::env::ngspice {} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} { scathe_error 205 "ngspice not found on PATH." }
    return [lindex $exe 0]
}

proc scathe::env::ngspice_version {} {
    variable ngv
    if {![info exists ngv]} {
        set out ""
        catch {set out [exec [ngspice] -v 2>@1]} out
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $out ngv]} { set ngv [string trim $out] }
    }
    return $ngv
}

proc scathe::env::ncores {} {
    if {[info exists ::env(SCATHE_JOBS)] && [string is integer -strict $::env(SCATHE_JOBS)]} {
        return $::env(SCATHE_JOBS)
    }
    # nproc honours CPU affinity (taskset) but also OMP_NUM_THREADS, which the runner sets to 1.
    set n 1
    catch {set n [exec env -u OMP_NUM_THREADS nproc]}
    return $n
}
