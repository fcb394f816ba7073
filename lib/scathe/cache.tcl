# Result cache keyed by deck hash, shared by every Scathe process that uses the same folder.
# key = SHA-256 of: the entry format tag, the ngspice version, how ngspice is invoked (flags,
# environment and the SHA-256 of Scathe's start-up file: runner.tcl invocation), and the filled
# deck text with the path of every file it includes (model card, prepared netlist, OSDI library:
# .include / .lib / pre_osdi lines) replaced by the SHA-256 of the file's content. The key covers
# what the included files hold, not where they are: a cache folder copied or moved (the prepared
# netlists and cards below it come along) or a kit under another $PDK_ROOT finds its entries.
# An entry holds the parsed .measure values and a SHA-256 of its own body, so a corrupted
# (truncated, edited) entry is detected and rerun, never trusted. Entries are written atomically
# (temporary file in the same folder, then rename).
# A per-key lock file (locks/<key>.lock, created whole and exclusively, holding host, pid and the
# process's start time) is held around run and store, so two processes never run one deck at the
# same moment: the runner waits for the holder's entry, or takes the lock over from a holder that
# is gone (runner.tcl).

namespace eval scathe::cache {
    variable filehash
    array set filehash {}
    # v2: ngspice runs with -n, Scathe's own spinit and a clean environment; v1 entries were made
    # by runs that read the user's ~/.spiceinit and the system spinit, and are never reused.
    variable format_tag "scathe-result-v2"
    # A line that includes a file, the file's path as its first submatch.
    variable include_re {^\s*(?:\.(?:include|inc|lib)|pre_osdi)\s+"?([^"\s]+)"?}
}

proc scathe::cache::read_file {path} {
    set f [open $path r]
    fconfigure $f -translation binary
    set d [read $f]
    close $f
    return $d
}

# The operating system's reason of a failed file operation ("permission denied").
proc scathe::cache::os_reason {opts} {
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "POSIX"} { return [lindex $code 2] }
    return [dict get $opts -errorinfo]
}

proc scathe::cache::write_atomic {path text} {
    set tmp "$path.tmp[pid].[expr {int(rand() * 1e9)}]"
    if {[catch {
        file mkdir [file dirname $path]
        set f [open $tmp w]
        fconfigure $f -translation binary
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $path
    } err opts]} {
        catch {close $f}
        catch {file delete -force $tmp}
        scathe_error 904 "cache: cannot write $path ([os_reason $opts]); a result missing from the cache is run and stored there: make the cache folder writable (and free space on its disk), or set SCATHE_CACHE to a writable folder."
    }
}

# SHA-256 of a file's content, memoised on (path, size, mtime) within one batch only
# (forget is called at the start and end of every batch, since mtime has 1 s resolution).
proc scathe::cache::forget {} {
    variable filehash
    array unset filehash
}
proc scathe::cache::file_sha {path} {
    variable filehash
    if {![file readable $path]} { scathe_error 901 "deck includes a file that cannot be read: $path" }
    file stat $path st
    set k "$path|$st(size)|$st(mtime)"
    if {![info exists filehash($k)]} { set filehash($k) [sha2::sha256 -hex -filename $path] }
    return $filehash($k)
}

proc scathe::cache::included_files {deck} {
    variable include_re
    set files {}
    foreach line [split $deck \n] {
        if {[regexp -nocase $include_re $line -> p]} { lappend files $p }
    }
    return $files
}

# The deck as its key sees it: each included file's path replaced by sha256:<its content's SHA-256>.
proc scathe::cache::normalised {deck} {
    variable include_re
    set out {}
    foreach line [split $deck \n] {
        if {[regexp -nocase -indices $include_re $line -> r]} {
            set line [string replace $line {*}$r "sha256:[file_sha [string range $line {*}$r]]"]
        }
        lappend out $line
    }
    return [join $out \n]
}

proc scathe::cache::key {deck} {
    variable format_tag
    set parts [list $format_tag [scathe::env::ngspice_version] [scathe::run::invocation] [sha2::sha256 -hex [normalised $deck]]]
    return [sha2::sha256 -hex [join $parts \n]]
}

proc scathe::cache::path {key} {
    return [file join [scathe::env::cache_dir] results [string range $key 0 1] $key.res]
}

# Returns the stored measure dict, or "" on a miss. A corrupt entry is reported and removed.
proc scathe::cache::lookup {key} {
    variable format_tag
    set p [path $key]
    if {![file exists $p]} { return "" }
    # An entry is renamed into place whole; one removed between the test above and this read (a
    # corrupt one, by another process) is a miss.
    if {[catch {read_file $p} data]} { return "" }
    set nl [string first \n $data]
    set head [string range $data 0 [expr {$nl - 1}]]
    set body [string range $data [expr {$nl + 1}] end]
    if {$nl < 0 || [lindex $head 0] ne $format_tag || [lindex $head 1] ne [sha2::sha256 -hex $body]
        || [catch {dict size $body}]} {
        scathe::log::msg "cache: corrupt entry $p (checksum mismatch); it is removed and the deck rerun"
        file delete -force $p
        return ""
    }
    return $body
}

proc scathe::cache::store {key measures} {
    variable format_tag
    set body $measures
    write_atomic [path $key] "$format_tag [sha2::sha256 -hex $body]\n$body"
}

# ---- per-key locks ---------------------------------------------------------------------------

proc scathe::cache::lock_path {key} {
    return [file join [scathe::env::cache_dir] locks $key.lock]
}

# Start time of a live process (field 22 of /proc/<pid>/stat, clock ticks since boot), or "" when
# no such process runs: none, or one killed and not yet reaped by its parent (state Z or X). With
# the pid it names one process: a pid reused later has another start.
proc scathe::cache::proc_start {pid} {
    if {[catch {read_file /proc/$pid/stat} s]} { return "" }
    # The command name (field 2) is in parentheses and may hold spaces: count after the last ')'.
    set rest [string range $s [expr {[string last ")" $s] + 2}] end]
    if {[lindex $rest 0] in {Z X}} { return "" }
    return [lindex $rest 19]
}

# This process as a lock holder: {host pid start}.
proc scathe::cache::me {} {
    variable me
    if {![info exists me]} { set me [list [info hostname] [pid] [proc_start [pid]]] }
    return $me
}

# Take the lock of KEY: 1 when taken, 0 when another holds it. The lock file is written whole
# under a temporary name and then hard-linked to its name, which fails when the name exists:
# no process ever sees a lock file without its holder.
proc scathe::cache::lock_acquire {key} {
    set p [lock_path $key]
    set tmp "$p.[pid].tmp"
    write_atomic $tmp "[me]\n"
    set ok [expr {![catch {file link -hard $p $tmp} err opts]}]
    file delete -force $tmp
    # A link refused because the lock exists is a held lock, even when its holder has released it
    # since (two make tables processes on one cache met this once in ~10000 decks).
    if {!$ok && [lindex [dict get $opts -errorcode] 1] ne "EEXIST" && ![file exists $p]} {
        scathe_error 904 "cache: cannot create the lock file $p ([os_reason $opts]): make its folder writable, or set SCATHE_CACHE to another folder."
    }
    return $ok
}

# Holder of KEY's lock as {host pid start}, "none" when there is no lock file.
proc scathe::cache::lock_holder {key} {
    if {[catch {read_file [lock_path $key]} text]} { return none }
    return [string trim $text]
}

# 1 when HOLDER is a process of this host that no longer runs (killed, crashed), so its lock is
# left over; a holder on another host cannot be checked and is taken as alive.
proc scathe::cache::holder_gone {holder} {
    lassign $holder host pid start
    if {$host ne [info hostname] || ![string is integer -strict $pid]} { return 0 }
    set now [proc_start $pid]
    return [expr {$now eq "" || ($start ne "" && $now ne $start)}]
}

# Take over KEY's lock from HOLDER, who is gone: the lock file is renamed away (only one process
# can), and if what was renamed is still HOLDER's lock, the lock is taken as new. Returns 1 when
# taken. If two processes take over the same lock at once, a fresh lock may be renamed away: it
# is put back when its name is still free, else that deck may run twice, and its entry is still
# written whole.
proc scathe::cache::lock_takeover {key holder} {
    set p [lock_path $key]
    set away "$p.[pid].stale"
    if {[catch {file rename $p $away}]} { return 0 }
    set text [string trim [read_file $away]]
    if {$text ne $holder} {
        catch {file link -hard $p $away}
        file delete -force $away
        return 0
    }
    file delete -force $away
    return [lock_acquire $key]
}

# Release KEY's lock if this process holds it.
proc scathe::cache::lock_release {key} {
    if {[lock_holder $key] eq [me]} { file delete -force [lock_path $key] }
}
