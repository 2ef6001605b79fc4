# Store layer: table files. Format "raw" keeps every simulated point of the
# full grid as text (one line per point, SI units); the incomplete-grid
# binary format plugs in beside it as another -format.

namespace eval apexgrid::store {
    variable raw_version 1
    # Header keys every raw file carries, in this order.
    variable raw_keys {device model wref polarity corner section temp extrapolation
        corner_lib model_files ngspice deck_hash grid}
    variable units {vgs V vds V vsb V l m wref m id A gm S gds S cgg F cgd F cdd F}
}

# Write TEXT to PATH through a temporary file and a rename, so a failure
# never leaves a half-written table where a good one stood.
proc apexgrid::store::atomic_write {path text {binary 0}} {
    set tmp $path.tmp[pid]
    if {[catch {
        file mkdir [file dirname $path]
        set f [open $tmp w]
        if {$binary} { fconfigure $f -translation binary }
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $path
    } msg]} {
        catch {close $f}
        file delete -force $tmp
        ::apexgrid::err 500 $path $msg
    }
}

proc apexgrid::store::raw_text {lut} {
    variable raw_version
    variable raw_keys
    variable units
    set out [list "# apexgrid raw table: every simulated point of the full grid" \
        "format apexgrid-raw $raw_version"]
    foreach k $raw_keys { lappend out [list $k [dict get $lut $k]] }
    if {[dict get $lut extrapolation]} { lappend out [list flag "model extrapolation"] }
    lappend out [list units $units]
    set params $::apexgrid::lut_params
    lappend out [list params $params] [list points [llength [dict get $lut params id]]] data
    set cols [lmap p $params { dict get $lut params $p }]
    set vars [lmap p $params { string cat v_ $p }]
    set fmt [join [lrepeat [llength $params] %.9g] " "]
    foreach {*}[concat {*}[lmap v $vars c $cols { list $v $c }]] {
        if {$v_id eq ""} {
            lappend out -
        } else {
            lappend out [format $fmt {*}[lmap v__ $vars { set $v__ }]]
        }
    }
    return "[join $out \n]\n"
}

# Parse a raw table file back into the in-memory form; refuses a file whose
# header and data disagree.
proc apexgrid::store::raw_parse {path text} {
    variable raw_version
    variable raw_keys
    set lines [split $text \n]
    if {![string match "# apexgrid raw table*" [lindex $lines 0]]} {
        ::apexgrid::err 502 $path "no apexgrid raw header"
    }
    set lut [dict create]
    set i 1
    for {} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {$line eq "data"} { incr i; break }
        if {[catch {llength $line} n] || $n < 2} { ::apexgrid::err 502 $path "bad header line [expr {$i + 1}]" }
        dict set lut [lindex $line 0] [lrange $line 1 end]
    }
    if {![dict exists $lut format] || [lindex [dict get $lut format] 0] ne "apexgrid-raw"} {
        ::apexgrid::err 502 $path "no format line"
    }
    set ver [lindex [dict get $lut format] 1]
    if {$ver != $raw_version} { ::apexgrid::err 505 $path $ver $raw_version }
    foreach k [concat $raw_keys {params points units}] {
        if {![dict exists $lut $k]} { ::apexgrid::err 503 $path "header lacks '$k'" }
        if {$k ni {format flag}} { dict set lut $k [lindex [dict get $lut $k] 0] }
    }
    set grid [dict get $lut grid]
    set n 1
    foreach g {vgs vds vsb l} {
        if {![dict exists $grid $g]} { ::apexgrid::err 503 $path "grid lacks $g" }
        set n [expr {$n * [llength [dict get $grid $g]]}]
    }
    set pts [dict get $lut points]
    if {$pts != $n} { ::apexgrid::err 503 $path "points $pts but the grid has $n" }
    set params [dict get $lut params]
    set rows [lrange $lines $i [expr {$i + $n - 1}]]
    if {[llength $rows] != $n || [string trim [join [lrange $lines [expr {$i + $n}] end] ""]] ne ""} {
        ::apexgrid::err 503 $path "[expr {[llength $lines] - $i - 1}] data lines for $n points"
    }
    foreach p $params { set col($p) {} }
    set np [llength $params]
    set r 0
    foreach row $rows {
        if {$row eq "-"} {
            foreach p $params { lappend col($p) "" }
        } else {
            if {[llength $row] != $np} { ::apexgrid::err 503 $path "data line [expr {$r + 1}] has [llength $row] values, not $np" }
            foreach p $params v $row {
                if {![string is double -strict $v]} { ::apexgrid::err 503 $path "data line [expr {$r + 1}]: '$v'" }
                lappend col($p) $v
            }
        }
        incr r
    }
    dict set lut extrapolation [expr {[dict get $lut extrapolation] ? 1 : 0}]
    dict set lut params [dict create {*}[concat {*}[lmap p $params { list $p $col($p) }]]]
    dict unset lut points
    return $lut
}

apexgrid::define_cmd_args write_lut {DEVICE -corner C -temp T -file PATH ?-format raw?}

# Write the table of DEVICE at CORNER/TEMP to PATH.
proc apexgrid::write_lut {args} {
    parse_key_args write_lut args keys {-corner -temp -file -format} flags {}
    check_required write_lut keys {-corner -temp -file}
    set dev [one_positional write_lut $args DEVICE]
    set fmt raw
    if {[info exists keys(-format)]} { set fmt [check_one_of write_lut -format $keys(-format) {raw}] }
    set temp [check_temp write_lut $keys(-temp) 1]
    set lut [lut_get $dev $keys(-corner) $temp]
    store::atomic_write $keys(-file) [store::raw_text $lut]
    return $keys(-file)
}

apexgrid::define_cmd_args read_lut {-file PATH ?-device NAME?}

# Read a table file; its device is defined (or checked) from the header and
# the table becomes available to queries. Returns {device corner temp}.
proc apexgrid::read_lut {args} {
    parse_key_args read_lut args keys {-file -device} flags {}
    check_required read_lut keys {-file}
    check_no_positional read_lut $args
    set path $keys(-file)
    if {[catch {open $path r} f]} { err 501 $path $f }
    set text [read $f]
    close $f
    set lut [store::raw_parse $path $text]
    set dev [dict get $lut device]
    if {[info exists keys(-device)]} { set dev $keys(-device) }
    variable devices
    if {![dict exists $devices $dev]} {
        define_device $dev -model [dict get $lut model] -wref [dict get $lut wref]
    }
    if {![dict exists $devices $dev grid]} { device_set $dev grid [dict get $lut grid] }
    dict set lut device $dev
    variable luts
    set luts([list $dev [dict get $lut corner] [dict get $lut temp]]) $lut
    return [list $dev [dict get $lut corner] [dict get $lut temp]]
}
