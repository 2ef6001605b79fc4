# Store layer: table files. Format "raw" keeps every simulated point of the
# full grid as text (one line per point, SI units); the incomplete-grid
# binary format plugs in beside it as another -format.

namespace eval apexgrid::store {
    variable raw_version 2
    # Header keys every raw file carries, in this order.
    variable raw_keys {device model wref polarity corner section temp extrapolation
        corner_lib model_files ngspice deck_hash grid constraint}
    variable units {vgs V vds V vsb V l m wref m id A gm S gds S gmb S cgg F cgd F cdd F}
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
    set cols [lmap p $params { ::apexgrid::lut_full $lut $p }]
    lappend out [list params $params] [list points [llength [lindex $cols 0]]] data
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

apexgrid::define_cmd_args write_lut {DEVICE -corner C -temp T -file PATH ?-format lut|raw?}

# Write the table of DEVICE at CORNER/TEMP to PATH: format lut (default) is
# the incomplete-grid file under the 50 KB budget, raw every simulated point
# as text. Writes through a temporary file; returns the size in bytes.
proc apexgrid::write_lut {args} {
    parse_key_args write_lut args keys {-corner -temp -file -format} flags {}
    check_required write_lut keys {-corner -temp -file}
    set dev [one_positional write_lut $args DEVICE]
    set fmt lut
    if {[info exists keys(-format)]} { set fmt [check_one_of write_lut -format $keys(-format) {lut raw}] }
    set temp [check_temp write_lut $keys(-temp) 1]
    set lut [lut_get $dev $keys(-corner) $temp]
    # a device with mismatch shifts (define_device -shift): the file format
    # has no field for them, and read back it would pass for the nominal one
    if {[dict size [device_get $dev shift]]} { err 877 $dev [device_get $dev shift] }
    if {$fmt eq "raw"} {
        set bytes [store::raw_text $lut]
        store::atomic_write $keys(-file) $bytes
    } else {
        set bytes [store::lut_bytes $lut]
        if {[string length $bytes] > $store::budget} {
            err 504 $keys(-file) [string length $bytes] $store::budget
        }
        store::atomic_write $keys(-file) $bytes 1
    }
    return [string length $bytes]
}

apexgrid::define_cmd_args read_lut {-file PATH.lut|PATH.raw|PATH.aglib ?-device NAME?}

# Read a table file (lut, raw or a device library); its device is defined
# from the header unless it exists, and the tables become available to
# queries. Returns {device corner temp} (a list of them for a library).
proc apexgrid::read_lut {args} {
    parse_key_args read_lut args keys {-file -device} flags {}
    check_required read_lut keys {-file}
    check_no_positional read_lut $args
    set path $keys(-file)
    if {[catch {open $path rb} f]} { err 501 $path $f }
    set data [read $f]
    close $f
    if {[string match "# apexgrid library*" $data]} {
        set out {}
        foreach lut [store::library_parse $path $data] {
            lappend out [read_lut_install $lut [expr {[info exists keys(-device)] ? $keys(-device) : ""}]]
        }
        return $out
    }
    if {[string match "# apexgrid incomplete-grid table*" $data]} {
        set lut [store::lut_parse $path $data]
    } else {
        set lut [store::raw_parse $path [encoding convertfrom utf-8 $data]]
        set cons [dict get $lut constraint]
        set layout [igrid::layout [dict get $lut grid] $cons [dict get $cons extra_point]]
        dict set lut layout $layout
        foreach p $::apexgrid::lut_params {
            if {[catch {igrid::pack $layout [dict get $lut params $p]} v]} { err 503 $path $v }
            dict unset lut params $p
            dict set lut packed $p $v
        }
    }
    return [read_lut_install $lut [expr {[info exists keys(-device)] ? $keys(-device) : ""}]]
}

# Make the table LUT available under device DEV (its own name when "").
proc apexgrid::read_lut_install {lut dev} {
    if {$dev eq ""} { set dev [dict get $lut device] }
    variable devices
    if {![dict exists $devices $dev]} {
        define_device $dev -model [dict get $lut model] -wref [dict get $lut wref] \
            -ng [expr {[dict exists $lut ng] ? [dict get $lut ng] : 1}]
    }
    if {![dict exists $devices $dev grid]} { device_set $dev grid [dict get $lut grid] }
    if {![dict exists $devices $dev constraint]} { device_set $dev constraint [dict get $lut constraint] }
    dict set lut device $dev
    variable luts
    set luts([list $dev [dict get $lut corner] [dict get $lut temp]]) $lut
    return [list $dev [dict get $lut corner] [dict get $lut temp]]
}

# ---------------------------------------------------------------------------
# Format "lut": the incomplete-grid table file, one per device and corner
# (process corner x temperature), under a byte budget.
#
# A text header (one Tcl list per line) then "payload N" and N bytes of zlib
# data: the offset array OS (int32, one per (VDS, VSB) row) and, per stored
# parameter, its incomplete-grid 1D vector (N3 points per L, L outermost) as
# 16-bit log codes, coded as residuals of a planar prediction in the
# (VGS, VDS) plane and split into high and low byte planes (smooth tables
# then compress to under one byte per value).
# Code 0 is an exact zero; otherwise bit 15 is the sign and the low 15 bits q
# give |x| = 10^(LMIN + (q - 1) * STEP) in the file's units (LMIN = -40,
# STEP = 46/16382 decades: 1e-40 to 1e6 in codes 1..16383; a cold HV PMOS
# off-state ID reaches 5e-31 A), a relative quantisation error of at most
# 0.33 %. A magnitude below 1e-40 is written as zero (it lies 25 decades
# under every current floor: PSP gives gmb of order 1e-158 S in deep cut-off);
# a value above 1e6 is refused, never clamped.
# Capacitances are stored in fF.

namespace eval apexgrid::store {
    variable lut_version 2
    variable budget 51200
    variable lmin -40.0
    variable step [expr {46.0 / 16382}]
    # file unit per parameter: the factor from SI to the file's unit
    variable file_units {id {A 1.0} gm {S 1.0} gds {S 1.0} gmb {S 1.0} cgg {fF 1e15} cgd {fF 1e15} cdd {fF 1e15}}
}

# 16-bit log codes of the SI values VALS of parameter P.
proc apexgrid::store::encode {p vals} {
    variable lmin
    variable step
    variable file_units
    set k [lindex [dict get $file_units $p] 1]
    set tiny [expr {pow(10.0, $lmin)}]
    lmap x $vals {
        if {abs($x) * $k < $tiny} { expr {0} } else {
            set q [expr {int(round((log10(abs($x) * $k) - $lmin) / $step)) + 1}]
            if {$q < 1 || $q > 16383} { ::apexgrid::err 506 $p $x }
            expr {$x < 0 ? $q | 0x8000 : $q}
        }
    }
}

# SI values of the codes CODES of parameter P, read with the file's unit
# factor K for that parameter.
proc apexgrid::store::decode {codes k} {
    variable lmin
    variable step
    lmap c $codes {
        if {$c == 0} { expr {0.0} } else {
            set v [expr {pow(10.0, $lmin + (($c & 0x7fff) - 1) * $step) / $k}]
            expr {$c & 0x8000 ? -$v : $v}
        }
    }
}

# Residuals of CODES (one parameter's 1D vector on LAYOUT) against a planar
# prediction from the already-coded neighbours in the (VGS, VDS) plane:
# left + up - upper-left where all three are stored, else left, else up,
# else 0 (all mod 2^16). Returns the high and the low byte planes.
proc apexgrid::store::planes {codes layout} {
    set res [predict $codes $layout 1]
    list [binary format c* [lmap d $res { expr {$d >> 8} }]] [binary format c* [lmap d $res { expr {$d & 0xff} }]]
}

# Inverse of planes: the codes from the byte planes HI and LO.
proc apexgrid::store::unplanes {hi lo layout} {
    binary scan $hi cu* h
    binary scan $lo cu* l
    predict [lmap a $h b $l { expr {($a << 8) | $b} }] $layout 0
}

# The predictor shared by coder (FORWARD 1: codes in, residuals out) and
# decoder (FORWARD 0: residuals in, codes out).
proc apexgrid::store::predict {in layout forward} {
    set nvds [dict get $layout nvds]
    set los [dict get $layout lo]
    set his [dict get $layout hi]
    set out {}
    set i 0
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        set prow {}
        set plo -1
        set phi -1
        foreach lo $los hi $his {
            if {$r % $nvds == 0} { set plo -1; set phi -1; set prow {} }
            if {$lo < 0} { set plo -1; set phi -1; set prow {}; incr r; continue }
            set row {}
            for {set ig $lo} {$ig <= $hi} {incr ig} {
                set left [expr {$ig > $lo ? [lindex $row end] : ""}]
                set hasup [expr {$plo >= 0 && $ig >= $plo && $ig <= $phi}]
                if {$left ne "" && $hasup && $ig - 1 >= $plo} {
                    set pred [expr {($left + [lindex $prow [expr {$ig - $plo}]] - [lindex $prow [expr {$ig - 1 - $plo}]]) & 0xffff}]
                } elseif {$left ne ""} {
                    set pred $left
                } elseif {$hasup} {
                    set pred [lindex $prow [expr {$ig - $plo}]]
                } else {
                    set pred 0
                }
                set x [lindex $in $i]
                incr i
                if {$forward} {
                    lappend out [expr {($x - $pred) & 0xffff}]
                    lappend row $x
                } else {
                    set c [expr {($x + $pred) & 0xffff}]
                    lappend out $c
                    lappend row $c
                }
            }
            set prow $row
            set plo $lo
            set phi $hi
            incr r
        }
    }
    return $out
}

proc apexgrid::store::lut_header {lut} {
    variable lut_version
    variable file_units
    set layout [dict get $lut layout]
    set out [list "# apexgrid incomplete-grid table (../shared/seeds/000 method)" \
        "format apexgrid-lut $lut_version"]
    foreach k {device model wref polarity corner section temp corner_lib model_files ngspice deck_hash} {
        lappend out [list $k [dict get $lut $k]]
    }
    if {[dict exists $lut ng] && [dict get $lut ng] != 1} { lappend out [list ng [dict get $lut ng]] }
    lappend out [list extrapolation [dict get $lut extrapolation]]
    if {[dict get $lut extrapolation]} { lappend out [list flag "model extrapolation"] }
    lappend out [list grid [dict get $lut grid]] [list constraint [dict get $lut constraint]]
    set u {vgs V vds V vsb V l m wref m}
    foreach p $::apexgrid::lut_params { lappend u $p [lindex [dict get $file_units $p] 0] }
    lappend out [list units $u] \
        [list encoding [list log16 lmin $::apexgrid::store::lmin step $::apexgrid::store::step zero 0 sign 0x8000 predictor planar planes {hi lo}]] \
        [list params $::apexgrid::lut_params] \
        [list rows [llength [dict get $layout os]]] [list n3 [dict get $layout n3]] \
        [list nl [dict get $layout nl]] [list points [expr {[dict get $layout n3] * [dict get $layout nl]}]]
    return [join $out \n]
}

proc apexgrid::store::lut_bytes {lut} {
    set his {}
    set los {}
    foreach p $::apexgrid::lut_params {
        lassign [planes [encode $p [dict get $lut packed $p]] [dict get $lut layout]] h l
        append his $h
        append los $l
    }
    set payload [zlib compress "[binary format i* [dict get $lut layout os]]$his$los" 9]
    return "[lut_header $lut]\npayload [string length $payload]\n$payload"
}

# Parse a lut file's bytes; refuses a header that disagrees with its own grid
# and constraints (offset array, point count) or a payload of the wrong size.
proc apexgrid::store::lut_parse {path data} {
    variable lut_version
    variable file_units
    set pos [string first "\npayload " $data]
    if {![string match "# apexgrid incomplete-grid table*" $data] || $pos < 0} {
        ::apexgrid::err 502 $path "no apexgrid-lut header"
    }
    set eol [string first \n $data [expr {$pos + 1}]]
    set nbytes [lindex [string range $data $pos $eol] 1]
    set lut [dict create]
    foreach line [lrange [split [string range $data 0 $pos-1] \n] 1 end] {
        if {[catch {llength $line} n] || $n < 2} { ::apexgrid::err 502 $path "bad header line" }
        dict set lut [lindex $line 0] [lindex $line 1]
    }
    if {[dict get $lut format] ne "apexgrid-lut"} { ::apexgrid::err 502 $path "format [dict get $lut format]" }
    set ver [lindex [string range $data 0 $pos] 2]
    regexp {\nformat apexgrid-lut (\S+)} $data -> ver
    if {$ver != $lut_version} { ::apexgrid::err 505 $path $ver $lut_version }
    foreach k {device model wref polarity corner temp grid constraint params rows n3 nl points units} {
        if {![dict exists $lut $k]} { ::apexgrid::err 503 $path "header lacks '$k'" }
    }
    set payload [string range $data [expr {$eol + 1}] end]
    if {![string is integer -strict $nbytes] || [string length $payload] != $nbytes} {
        ::apexgrid::err 503 $path "payload is [string length $payload] bytes, the header says $nbytes"
    }
    set cons [dict get $lut constraint]
    set layout [::apexgrid::igrid::layout [dict get $lut grid] $cons [dict get $cons extra_point]]
    set rows [llength [dict get $layout os]]
    foreach {k want} [list rows $rows n3 [dict get $layout n3] nl [dict get $layout nl] \
                          points [expr {[dict get $layout n3] * [dict get $layout nl]}]] {
        if {[dict get $lut $k] != $want} {
            ::apexgrid::err 503 $path "$k [dict get $lut $k] but the grid and constraints give $want"
        }
    }
    if {[catch {zlib decompress $payload} raw]} { ::apexgrid::err 503 $path "payload does not inflate" }
    set npts [dict get $lut points]
    set params [dict get $lut params]
    set want [expr {4 * $rows + 2 * $npts * [llength $params]}]
    if {[string length $raw] != $want} {
        ::apexgrid::err 503 $path "payload holds [string length $raw] bytes, the grid needs $want"
    }
    binary scan $raw i${rows} os
    if {$os ne [dict get $layout os]} {
        set r 0
        foreach a $os b [dict get $layout os] { if {$a != $b} break; incr r }
        ::apexgrid::err 503 $path "offset array row $r is $a where the grid and constraints give $b"
    }
    set units [dict get $lut units]
    set n [expr {$npts * [llength $params]}]
    set hi [string range $raw [expr {4 * $rows}] [expr {4 * $rows + $n - 1}]]
    set lo [string range $raw [expr {4 * $rows + $n}] end]
    set packed [dict create]
    set i 0
    foreach p $params {
        set unit [dict get $units $p]
        set k [lindex [dict get $file_units $p] 1]
        if {[lindex [dict get $file_units $p] 0] ne $unit} {
            set k [dict get {A 1.0 S 1.0 F 1.0 pF 1e12 fF 1e15 aF 1e18} $unit]
        }
        set a [expr {$i * $npts}]
        set b [expr {$a + $npts - 1}]
        dict set packed $p [decode [unplanes [string range $hi $a $b] [string range $lo $a $b] $layout] $k]
        incr i
    }
    dict set lut layout $layout
    dict set lut packed $packed
    dict unset lut points
    return $lut
}

# ---------------------------------------------------------------------------
# Library: the per-corner lut files of one device in one file, an index of
# members (corner, temperature, offset, size, CRC-32) then their bytes.

# Bytes of a library holding the lut files FILES (all of one device).
proc apexgrid::store::library_bytes {files} {
    set data ""
    set members {}
    set device ""
    foreach path $files {
        set f [open $path rb]
        set b [read $f]
        close $f
        set lut [lut_parse $path $b]
        if {$device eq ""} { set device [dict get $lut device] }
        if {[dict get $lut device] ne $device} { ::apexgrid::err 503 $path "device [dict get $lut device] in a library of $device" }
        lappend members [list member [dict create file [file tail $path] corner [dict get $lut corner] \
            temp [dict get $lut temp] offset [string length $data] size [string length $b] crc32 [zlib crc32 $b]]]
        append data $b
    }
    set head [list "# apexgrid library: the per-corner table files of one device" "format apexgrid-lib 1" \
        [list device $device] {*}$members "data [string length $data]"]
    return "[join $head \n]\n$data"
}

# Parse library bytes: the list of member luts (each checked by lut_parse).
proc apexgrid::store::library_parse {path data} {
    set pos [string first "\ndata " $data]
    set eol [string first \n $data [expr {$pos + 1}]]
    if {$pos < 0 || $eol < 0} { ::apexgrid::err 502 $path "no data line" }
    set body [string range $data [expr {$eol + 1}] end]
    if {[string length $body] != [lindex [string range $data $pos $eol] 1]} {
        ::apexgrid::err 503 $path "data is [string length $body] bytes, the index says [lindex [string range $data $pos $eol] 1]"
    }
    set out {}
    foreach line [split [string range $data 0 $pos-1] \n] {
        if {[lindex $line 0] ne "member"} continue
        set m [lindex $line 1]
        set b [string range $body [dict get $m offset] [expr {[dict get $m offset] + [dict get $m size] - 1}]]
        if {[string length $b] != [dict get $m size] || [zlib crc32 $b] != [dict get $m crc32]} {
            ::apexgrid::err 503 $path "member [dict get $m file] fails its size or CRC-32"
        }
        lappend out [lut_parse "$path [dict get $m file]" $b]
    }
    return $out
}
