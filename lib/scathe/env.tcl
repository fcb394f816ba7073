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

# A kit path as generated files name it: $PDK_ROOT/... when below $PDK_ROOT, so a prepared netlist
# or card holds the same text whichever folder the kit is installed in (cache keys cover the
# content of included files, cache.tcl).
proc scathe::env::kit_shown {path} {
    set root [file join [var PDK_ROOT]]
    if {[string first $root/ $path] == 0} { return "\$PDK_ROOT[string range $path [string length $root] end]" }
    return $path
}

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
# Scathe writes below it what a run needs (prepared netlists and cards, decks, logs, locks, run
# folders, results). The folder is checked the first time it is asked for: a path too long for
# those files or a folder that cannot be created is an error naming the folder and the fix.
# A folder that exists but cannot be written is accepted: a run whose every deck and prepared
# file is already there reads it and writes nothing; the first write a miss needs stops with
# error 904 naming the file and the fix (cache::write_atomic).
namespace eval scathe::env {
    variable cache_checked
    array set cache_checked {}
    # Linux: a path has at most PATH_MAX = 4096 bytes with its closing NUL, a name NAME_MAX = 255
    # (tried here: open() of a 4096-byte path fails with "file name too long"; ngspice 45 itself
    # ran a deck at a 4007-byte path including a card at a 4021-byte path, so its own line and
    # path buffers are not the limit).
    variable path_max 4095
    variable name_max 255
    # Bytes Scathe adds below the cache folder at most. The longest names it writes are
    # netlists/<flavour>_<view>_<clamp>_mut<8 hex>/<cell>.sp and decks/<key>.retry.log, each with
    # write_atomic's ".tmp<pid>.<9 digits>" while written: about 105 bytes with a 40-byte cell
    # name; run/<host>-<pid>/w<slot> is at most 82 with a 64-byte host name. 160 leaves room.
    variable cache_reserve 160
}

proc scathe::env::cache_dir {} {
    variable cache_checked
    if {[info exists ::env(SCATHE_CACHE)] && $::env(SCATHE_CACHE) ne ""} {
        set d $::env(SCATHE_CACHE)
    } else {
        set d [file join $scathe::home build cache]
    }
    set d [file normalize $d]
    if {![info exists cache_checked($d)]} { check_cache_path $d }
    if {[catch {file mkdir $d} err opts]} {
        scathe_error 902 "cache: the cache folder $d cannot be created ([scathe::cache::os_reason $opts]): set SCATHE_CACHE to a folder you can write."
    }
    set cache_checked($d) 1
    return $d
}

# Length of the cache path against Linux's limits, in bytes (UTF-8), before anything is written.
proc scathe::env::check_cache_path {d} {
    variable path_max
    variable name_max
    variable cache_reserve
    foreach part [file split $d] {
        set n [string length [encoding convertto utf-8 $part]]
        if {$n > $name_max} {
            scathe_error 903 "cache: a folder name in the cache path is $n bytes long ('[string range $part 0 19]...'); Linux allows $name_max bytes per name: set SCATHE_CACHE to a path with shorter folder names."
        }
    }
    set n [string length [encoding convertto utf-8 $d]]
    set limit [expr {$path_max - $cache_reserve}]
    if {$n > $limit} {
        scathe_error 903 "cache: the cache path is $n bytes long ([string range $d 0 39]...); Linux allows $path_max bytes in a path and Scathe's files below the cache add up to $cache_reserve, so the cache path may have at most $limit bytes: set SCATHE_CACHE to a shorter path."
    }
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

# Cores this process may use (the runner's default pool; $SCATHE_JOBS and set_jobs are read and
# checked by the runner, run::pool_size).
proc scathe::env::ncores {} {
    # nproc honours CPU affinity (taskset) but also OMP_NUM_THREADS, which a user may have set.
    set n 1
    catch {set n [exec env -u OMP_NUM_THREADS nproc]}
    return $n
}
