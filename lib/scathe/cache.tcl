# Result cache keyed by deck hash.
# key = SHA-256 of: the filled deck text, the SHA-256 of every file the deck includes
# (model card, prepared netlist, OSDI library: found from .include / .lib / pre_osdi lines),
# and the ngspice version. An entry holds the parsed .measure values and a SHA-256 of its own
# body, so a corrupted (truncated, edited) entry is detected and rerun, never trusted.
# Entries are written atomically (temporary file in the same folder, then rename).

namespace eval scathe::cache {
    variable filehash
    array set filehash {}
    variable format_tag "scathe-result-v1"
}

proc scathe::cache::read_file {path} {
    set f [open $path r]
    fconfigure $f -translation binary
    set d [read $f]
    close $f
    return $d
}

proc scathe::cache::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp "$path.tmp[pid].[expr {int(rand() * 1e9)}]"
    set f [open $tmp w]
    fconfigure $f -translation binary
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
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
    set files {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $line -> p]} { lappend files $p }
        if {[regexp -nocase {^\s*pre_osdi\s+"?([^"\s]+)"?} $line -> p]} { lappend files $p }
    }
    return $files
}

proc scathe::cache::key {deck} {
    variable format_tag
    set parts [list $format_tag [scathe::env::ngspice_version] [sha2::sha256 -hex $deck]]
    foreach p [included_files $deck] { lappend parts "$p=[file_sha $p]" }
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
    set data [read_file $p]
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
