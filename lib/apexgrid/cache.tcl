# Result cache: a job's output files kept under a SHA-256 key of the full deck
# text, every model file the deck reads (by content) and the ngspice version.
# A hit skips ngspice; any changed input misses. Lives outside the repository.

namespace eval apexgrid::cache {
    variable file_hashes [dict create]
}

# $APEXGRID_CACHE, else $XDG_CACHE_HOME/apexgrid, else ~/.cache/apexgrid.
proc apexgrid::cache::dir {} {
    if {[info exists ::env(APEXGRID_CACHE)] && $::env(APEXGRID_CACHE) ne ""} {
        return $::env(APEXGRID_CACHE)
    }
    if {[info exists ::env(XDG_CACHE_HOME)] && $::env(XDG_CACHE_HOME) ne ""} {
        return [file join $::env(XDG_CACHE_HOME) apexgrid]
    }
    return [file join [file normalize ~] .cache apexgrid]
}

# SHA-256 (hex) of a string, through coreutils' sha256sum (the pure-Tcl
# tcllib sha256 runs at about 0.5 MB/s, too slow for the 0.8 MB OSDI file).
proc apexgrid::cache::sha256_text {text} {
    set r [exec sha256sum << $text]
    return [lindex $r 0]
}

# SHA-256 (hex) of BYTES (a byte string): the input of a command goes out
# in the system encoding, so the bytes pass through that encoding and back
# (exact for UTF-8 text under a UTF-8 or ISO 8859-1 system encoding).
proc apexgrid::cache::sha256_bytes {bytes} {
    sha256_text [encoding convertfrom [encoding system] $bytes]
}

# SHA-256 of a file's content, remembered per path, size and mtime.
proc apexgrid::cache::sha256_file {path} {
    variable file_hashes
    file stat $path st
    set k [list $path $st(size) $st(mtime)]
    if {![dict exists $file_hashes $k]} {
        dict set file_hashes $k [lindex [exec sha256sum $path] 0]
    }
    return [dict get $file_hashes $k]
}

# Cache key of DECK reading MODEL_FILES under ngspice VERSION.
proc apexgrid::cache::key {deck model_files version} {
    set parts [list "ngspice $version" $deck]
    foreach f $model_files {
        lappend parts "[file tail $f] [sha256_file $f]"
    }
    return [sha256_text [join $parts \n]]
}

# Folder of a complete entry for KEY, or "" on a miss.
proc apexgrid::cache::lookup {key} {
    set d [file join [dir] [string range $key 0 1] $key]
    if {[file exists [file join $d COMPLETE]]} { return $d }
    return ""
}

# Move FILES (absolute paths, scratch outputs) into the entry for KEY (a
# rename where the cache shares the file system, else a copy); the COMPLETE
# marker is written last so a half-written entry never hits.
proc apexgrid::cache::store {key files} {
    set d [file join [dir] [string range $key 0 1] $key]
    set tmp $d.tmp[pid]
    file delete -force $tmp
    file mkdir $tmp
    foreach f $files {
        if {[catch {file rename -force $f $tmp}]} { file copy -force $f $tmp }
    }
    set c [open [file join $tmp COMPLETE] w]
    puts $c $key
    close $c
    # a parallel job that ran the same deck stored it first: keep that entry
    # (another job may be reading it; the content is the same by its key)
    if {[file exists [file join $d COMPLETE]]} {
        file delete -force $tmp
        return $d
    }
    # (an entry without COMPLETE is a crashed leftover: entries appear whole)
    if {[file exists $d] && ![file exists [file join $d COMPLETE]]} { file delete -force $d }
    # no -force: when a parallel job renamed its entry in meanwhile, keep that
    # (Tcl then moves tmp into it, or fails: either way drop tmp)
    if {[catch {file rename $tmp $d}]} { file delete -force $tmp }
    file delete -force [file join $d [file tail $tmp]]
    return $d
}
