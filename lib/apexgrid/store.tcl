# Store layer: table files. Format "raw" keeps every simulated point of the
# full grid as text (one line per point, SI units); the incomplete-grid
# binary format plugs in beside it as another -format.

namespace eval apexgrid::store {
    variable raw_version 3
    # Header keys every raw file carries, in this order.
    variable raw_keys {device model wref polarity corner section temp extrapolation
        corner_lib model_files ngspice deck_hash grid constraint}
    variable units {vgs V vds V vsb V l m wref m id A gm S gds S gmb S cgg F cgd F cdd F gmg S/V gmx S/V gdx S/V gdsb S/V}
}

# Refuse (error 509) option OPT of CMD when its PATH is an existing folder:
# before anything is written, so the folder is left as it was.
proc apexgrid::store::check_target {cmd opt path} {
    if {[file isdirectory $path]} { ::apexgrid::err 509 $cmd $opt $path }
}

# The parameters table LUT holds, in the order of lut_params (a table read
# from a file holds the file's).
proc apexgrid::store::held_params {lut} {
    lmap p $::apexgrid::lut_params { if {[dict exists $lut packed $p]} { set p } else continue }
}

# Write TEXT to PATH through a temporary file and a rename, so a failure
# never leaves a half-written table where a good one stood. A PATH that is a
# folder is refused first (the rename would move the file into it).
proc apexgrid::store::atomic_write {path text {binary 0}} {
    if {[file isdirectory $path]} { ::apexgrid::err 500 $path "it is a directory" }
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
    set params [held_params $lut]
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
    check_fields $path $lut mos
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
    dict set lut params [dict create {*}[concat {*}[lmap p $params { list $p $col($p) }]]]
    dict unset lut points
    return $lut
}

apexgrid::define_cmd_args write_lut {DEVICE -corner C -temp T -file PATH ?-format lut|raw? ?-params LIST? ?-steps {PARAM M ...}?}

# Write the table of DEVICE at CORNER/TEMP to PATH: format lut (default) is
# the incomplete-grid file under the 50 KB budget, raw every simulated point
# as text. -params (format lut) names the stored parameters: the seven
# values and gmx, gdx always, of gmg and gdsb those listed (default all; the
# query uses pchip slopes where one is absent). -steps sets the log16 step of
# each listed parameter to M times the base step (defaults: 1 for ID, gm,
# gds, gmb; 2 for the capacitances; 4 for the second derivatives).
# Writes through a temporary file; returns the size in bytes.
proc apexgrid::write_lut {args} {
    if {[bjt::owns $args]} { return [bjt::write_lut {*}$args] }
    parse_key_args write_lut args keys {-corner -temp -file -format -params -steps} flags {}
    check_required write_lut keys {-corner -temp -file}
    set dev [one_positional write_lut $args DEVICE]
    store::check_target write_lut -file $keys(-file)
    set fmt lut
    if {[info exists keys(-format)]} { set fmt [check_one_of write_lut -format $keys(-format) {lut raw}] }
    set params {}
    if {[info exists keys(-params)]} {
        foreach p $keys(-params) { check_one_of write_lut -params $p $::apexgrid::lut_params }
        foreach p $store::core_params {
            if {$p ni $keys(-params)} { err 507 $p [join $store::core_params " "] }
        }
        set params [lmap p $::apexgrid::lut_params { if {$p in $keys(-params)} { set p } else continue }]
    }
    # -steps: a coarser log16 step for some parameters, as a whole multiple
    # of the default step (the header records each parameter's step)
    set units $store::file_units
    if {[info exists keys(-steps)]} {
        if {[catch {dict size $keys(-steps)}]} { err 104 write_lut -steps "pairs of parameter and step multiple" $keys(-steps) }
        dict for {p m} $keys(-steps) {
            check_one_of write_lut -steps $p $::apexgrid::lut_params
            set m [check_int write_lut -steps $m 1 64]
            lassign [dict get $units $p] unit k
            dict set units $p [list $unit $k [list log $m]]
        }
    }
    set temp [check_temp write_lut $keys(-temp) 1 [device_get $dev model]]
    set lut [lut_get $dev $keys(-corner) $temp]
    # a device with mismatch shifts (define_device -shift): the file format
    # has no field for them, and read back it would pass for the nominal one
    if {[dict size [device_get $dev shift]]} { err 877 $dev [device_get $dev shift] }
    # by default every parameter the table holds (a table read from a file
    # holds the file's); a listed one it lacks is refused
    set held [store::held_params $lut]
    foreach p $params {
        if {$p ni $held} { err 511 $dev $p [join $held " "] }
    }
    if {![llength $params]} { set params $held }
    if {[dict exists $lut place] && [dict size [dict get $lut place]]} {
        if {$fmt eq "raw"} { err 521 $dev }
        # knee-placed VDS nodes follow gds and gmx at VDS = 0 as coded
        if {[dict exists $lut place vds codes]} {
            dict for {p c} [dict get $lut place vds codes] {
                set have [lindex [dict get $units $p] 2]
                if {$have ne $c} { err 522 $dev $p $c $have }
            }
        }
    }
    if {$fmt eq "raw"} {
        set bytes [store::raw_text $lut]
        store::atomic_write $keys(-file) $bytes
    } else {
        set bytes [store::lut_bytes $lut $params $units]
        store::check_budget $keys(-file) [string length $bytes]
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
        foreach lut [store::guarded $path { store::library_parse $path $data }] {
            lappend out [read_lut_install $lut [expr {[info exists keys(-device)] ? $keys(-device) : ""}]]
        }
        return $out
    }
    if {[string match "# apexgrid bipolar table*" $data]} {
        set lut [store::guarded $path { bjt::lut_parse $path $data }]
        return [bjt::install $lut [expr {[info exists keys(-device)] ? $keys(-device) : ""}]]
    }
    set lut [store::guarded $path {
        if {[string match "# apexgrid incomplete-grid table*" $data]} {
            store::lut_parse $path $data
        } else {
            store::raw_pack $path [store::raw_parse $path [encoding convertfrom utf-8 $data]]
        }
    }]
    return [read_lut_install $lut [expr {[info exists keys(-device)] ? $keys(-device) : ""}]]
}

# Run SCRIPT (a parser of the table file PATH) in the caller: its numbered
# errors pass, and any other error (a field or value the checks did not
# foresee) becomes error 510 naming PATH, so a damaged file is always a
# numbered error.
proc apexgrid::store::guarded {path script} {
    if {[catch {uplevel 1 $script} r o]} {
        if {[lindex [dict get $o -errorcode] 0] eq "APEXGRID"} {
            return -code error -errorcode [dict get $o -errorcode] $r
        }
        ::apexgrid::err 510 $path $r
    }
    return $r
}

# The raw table LUT (raw_parse) packed on its incomplete grid: the layout,
# and each parameter the file holds as the query's 1D vector.
proc apexgrid::store::raw_pack {path lut} {
    variable core_params
    set cons [dict get $lut constraint]
    set layout [::apexgrid::igrid::layout [dict get $lut grid] $cons [dict get $cons extra_point]]
    dict set lut layout $layout
    foreach p $core_params {
        if {![dict exists $lut params $p]} { ::apexgrid::err 503 $path "parameter '$p' missing from the header" }
    }
    foreach p [dict keys [dict get $lut params]] {
        if {$p ni $::apexgrid::lut_params} { ::apexgrid::err 503 $path "unknown parameter '$p'" }
        if {[catch {::apexgrid::igrid::pack $layout [dict get $lut params $p]} v]} { ::apexgrid::err 503 $path $v }
        dict unset lut params $p
        dict set lut packed $p $v
    }
    return $lut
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
    set luts([list $dev [dict get $lut corner] [dict get $lut temp]]) [query::prepare $lut]
    return [list $dev [dict get $lut corner] [dict get $lut temp]]
}

# ---------------------------------------------------------------------------
# Format "lut": the incomplete-grid table file, one per device and corner
# (process corner x temperature), under a byte budget.
#
# A text header (one Tcl list per line) then "payload N" and N bytes of zlib
# data: the offset array OS (int32, one per (VDS, VSB) row) and, per stored
# parameter, its incomplete-grid 1D vector (N3 points per L, L outermost) as
# 16-bit codes. Each code is predicted from the already-coded neighbours:
# planar in the (VGS, VDS) plane, and that plane residual again against the
# residual at the same point one L plane down (the tables change smoothly
# with L, so the second residual is small); the final residuals are coded by
# an adaptive binary range coder with contexts (rc_encode, below), one block
# per parameter. (Against zlib on varint bytes: 17 to 20 % fewer bytes,
# measured on the committed tables.)
# Code 0 is an exact zero; otherwise bit 15 is the sign and the low 15 bits q
# give |x| = 10^(LMIN + (q - 1) * STEP_p) in the file's units (LMIN = -40).
# STEP_p is per parameter: 46/16382 decades for ID, gm, gds and gmb (1e-40 to
# 1e6, a relative quantisation error of at most 0.33 %; a cold HV PMOS
# off-state ID reaches 5e-31 A); twice that for the capacitances (at most
# 0.65 %, against capacitance errors of several % from interpolation and
# finger scaling, reports/acceptance.md); four times that for the second
# derivatives gmg, gmx, gdx and gdsb, which are only Hermite slopes (1.3 %).
# A
# magnitude below 1e-40 is written as zero (25 decades under every current
# floor). A value outside the code range is refused, never clamped.
# Capacitances are stored in fF. (The codec also has linear 16-bit codes,
# {lin D}: a signed multiple of D.)

namespace eval apexgrid::store {
    # 4: the optional lbreak line (L nodes on a kink of the model)
    variable lut_version 4
    # the parameters every lut file holds (the rest of lut_params optional)
    variable core_params {id gm gds gmb cgg cgd cdd gmx gdx}
    variable lmin -40.0
    variable step [expr {46.0 / 16382}]
    # file unit per parameter: the unit, the factor from SI to it, and the
    # code: {log M} (log16, step M times STEP) or {lin D} (lin16, step D)
    variable file_units {id {A 1.0 {log 1}} gm {S 1.0 {log 1}} gds {S 1.0 {log 1}} gmb {S 1.0 {log 1}}
        cgg {fF 1e15 {log 2}} cgd {fF 1e15 {log 2}} cdd {fF 1e15 {log 2}}
        gmg {S/V 1.0 {log 4}} gmx {S/V 1.0 {log 4}} gdx {S/V 1.0 {log 4}} gdsb {S/V 1.0 {log 4}}}
}

# Refuse a table file of BYTES bytes for PATH over the byte budget (the gate
# lut.budget, gates.tcl): the one size check of write_lut, MOSFET and
# bipolar.
proc apexgrid::store::check_budget {path bytes} {
    if {![::apexgrid::gate::within lut.budget $bytes]} {
        ::apexgrid::err 504 $path $bytes [::apexgrid::gate::bound lut.budget]
    }
}

# 16-bit codes of the SI values VALS of parameter P (file units and codes
# UNITS, default file_units).
proc apexgrid::store::encode {p vals {units {}}} {
    variable lmin
    variable step
    variable file_units
    if {![llength $units]} { set units $file_units }
    lassign [dict get $units $p] - k code
    lassign $code kind m
    if {$kind eq "lin"} {
        return [lmap x $vals {
            set q [expr {int(round($x * $k / $m))}]
            if {$q < -32767 || $q > 32767} { ::apexgrid::err 506 $p $x }
            expr {$q & 0xffff}
        }]
    }
    set st [expr {$step * $m}]
    set qmax [expr {int(ceil(46.0 / $st)) + 1}]
    set tiny [expr {pow(10.0, $lmin)}]
    lmap x $vals {
        if {abs($x) * $k < $tiny} { expr {0} } else {
            set q [expr {int(round((log10(abs($x) * $k) - $lmin) / $st)) + 1}]
            if {$q < 1 || $q > $qmax} { ::apexgrid::err 506 $p $x }
            expr {$x < 0 ? $q | 0x8000 : $q}
        }
    }
}

# The code of parameter P in the default file units ({log M} or {lin D}).
proc apexgrid::store::param_code {p} {
    variable file_units
    lindex [dict get $file_units $p] 2
}

# VALS of parameter P as a file with the default codes gives them back.
proc apexgrid::store::roundtrip {p vals} {
    variable file_units
    lassign [dict get $file_units $p] - k code
    decode [encode $p $vals] $k $code
}

# SI values of the codes CODES of a parameter read with the file's unit
# factor K and code CODE ({log M}: log16 with step M times STEP; {lin D}:
# lin16 with step D).
proc apexgrid::store::decode {codes k {code {log 1}}} {
    variable lmin
    variable step
    lassign $code kind m
    if {$kind eq "lin"} {
        return [lmap c $codes { expr {($c >= 32768 ? $c - 65536 : $c) * $m / $k} }]
    }
    set st [expr {$step * $m}]
    lmap c $codes {
        if {$c == 0} { expr {0.0} } else {
            set v [expr {pow(10.0, $lmin + (($c & 0x7fff) - 1) * $st) / $k}]
            expr {$c & 0x8000 ? -$v : $v}
        }
    }
}

# The coded block of CODES (one parameter's 1D vector on LAYOUT): plane
# residuals (predict), then each against the one N3 points earlier (the same
# point one L plane down), signed, range-coded (rc_encode); the block is its
# byte count (int32) then its bytes.
proc apexgrid::store::pack_codes {codes layout} {
    set res [predict $codes $layout 1]
    set n3 [dict get $layout n3]
    set out {}
    set i 0
    foreach r $res {
        if {$i >= $n3} { set r [expr {($r - [lindex $res $i-$n3]) & 0xffff}] }
        incr i
        lappend out [expr {$r >= 32768 ? $r - 65536 : $r}]
    }
    set b [rc_encode $out]
    return "[binary format i [string length $b]]$b"
}

# Residuals of CODES against the planar prediction, split into high and low
# byte planes (the zlib coding of format apexgrid-lut 2, which the bipolar
# tables keep, bjtstore.tcl).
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

# Inverse of pack_codes for N codes in the block at byte POS of BYTES:
# returns {codes next_pos}; "" when the block is cut short.
proc apexgrid::store::unpack_codes {bytes pos n layout} {
    if {[binary scan $bytes @${pos}i len] != 1 || $len < 0 || $pos + 4 + $len > [string length $bytes]} { return "" }
    if {[catch {rc_decode [string range $bytes $pos+4 [expr {$pos + 3 + $len}]] $n} res]} { return "" }
    set n3 [dict get $layout n3]
    set i 0
    set full {}
    foreach r $res {
        set r [expr {$r & 0xffff}]
        if {$i >= $n3} { set r [expr {($r + [lindex $full $i-$n3]) & 0xffff}] }
        lappend full $r
        incr i
    }
    list [predict $full $layout 0] [expr {$pos + 4 + $len}]
}

# The predictor shared by coder (FORWARD 1: codes in, residuals out) and
# decoder (FORWARD 0: residuals in, codes out): from the already-coded
# neighbours in the (VGS, VDS) plane, left + up - upper-left where all three
# are stored, else left, else up, else 0 (all mod 2^16).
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

proc apexgrid::store::lut_header {lut params {units {}}} {
    variable lut_version
    variable file_units
    if {![llength $units]} { set units $file_units }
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
    if {[dict exists $lut place] && [dict size [dict get $lut place]]} { lappend out [list place [dict get $lut place]] }
    if {[dict exists $lut lbreak]} {
        lappend out [list lbreak [dict get $lut lbreak]] \
            [list lbreak_provenance "L nodes on a kink of the model in L (lkinks: [::apexgrid::kit::fact_provenance [dict get $lut model] lkinks])"]
    }
    set u {vgs V vds V vsb V l m wref m}
    set codes {}
    foreach p $params {
        lappend u $p [lindex [dict get $units $p] 0]
        lassign [lindex [dict get $units $p] 2] kind m
        lappend codes $p [expr {$kind eq "log" ? [list log16 [expr {$::apexgrid::store::step * $m}]] : [list lin16 $m]}]
    }
    lappend out [list units $u] \
        [list encoding [list codes lmin $::apexgrid::store::lmin code $codes log16 {zero 0 sign 0x8000} lin16 {two's complement} predictor {planar then L} residuals {range coder, 8 contexts}]] \
        [list params $params] \
        [list rows [llength [dict get $layout os]]] [list n3 [dict get $layout n3]] \
        [list nl [dict get $layout nl]] [list points [expr {[dict get $layout n3] * [dict get $layout nl]}]]
    return [join $out \n]
}

proc apexgrid::store::lut_bytes {lut {params {}} {units {}}} {
    if {![llength $params]} { set params $::apexgrid::lut_params }
    set body [binary format i* [dict get $lut layout os]]
    foreach p $params {
        append body [pack_codes [encode $p [dict get $lut packed $p] $units] [dict get $lut layout]]
    }
    set payload [zlib compress $body 9]
    return "[lut_header $lut $params $units]\npayload [string length $payload]\n$payload"
}

# The header of a table file's bytes DATA as a dict, and its payload: the
# first line must start with "# apexgrid TITLE", a "format NAME VERSION"
# line must match, every key of KEYS must be there and the payload must have
# the size the header gives (errors 502, 503, 505 name PATH).
proc apexgrid::store::header {path data title name version keys} {
    set pos [string first "\npayload " $data]
    if {![string match "# apexgrid $title*" $data] || $pos < 0} {
        ::apexgrid::err 502 $path "no $name header"
    }
    set eol [string first \n $data [expr {$pos + 1}]]
    set nbytes [lindex [string range $data $pos $eol] 1]
    set lut [dict create]
    foreach line [lrange [split [string range $data 0 $pos-1] \n] 1 end] {
        if {[catch {llength $line} n] || $n < 2} { ::apexgrid::err 502 $path "bad header line" }
        dict set lut [lindex $line 0] [lindex $line 1]
    }
    if {![dict exists $lut format] || [dict get $lut format] ne $name} {
        ::apexgrid::err 502 $path "format [expr {[dict exists $lut format] ? [dict get $lut format] : {line missing}}]"
    }
    set ver ""
    regexp "\nformat $name (\\S+)" $data -> ver
    if {$ver != $version} { ::apexgrid::err 505 $path $ver $version }
    foreach k $keys {
        if {![dict exists $lut $k]} { ::apexgrid::err 503 $path "header lacks '$k'" }
    }
    set payload [string range $data [expr {$eol + 1}] end]
    if {![string is integer -strict $nbytes] || [string length $payload] != $nbytes} {
        ::apexgrid::err 503 $path "payload is [string length $payload] bytes, the header says $nbytes"
    }
    list $lut $payload
}

# Refuse (error 508, naming PATH and the field) a header field of table LUT
# (the header as a dict; KIND mos or hbt) that write_lut would not write: a
# kit model and corner and a temperature in -40..150 C; for a MOSFET also a
# positive wref, polarity n or p, ng a whole number and extrapolation 0 or 1;
# grid axes of strictly increasing numbers (L above 0) and a constraint dict.
proc apexgrid::store::check_fields {path lut kind} {
    set e ::apexgrid::err
    set models [lmap m [::apexgrid::kit::models] {
        if {[::apexgrid::bjt::is_bipolar $m] == ($kind eq "hbt")} { set m } else continue
    }]
    if {[dict get $lut model] ni $models} { $e 508 $path model [dict get $lut model] "one of [join $models {, }]" }
    set corners [::apexgrid::kit::corner_names $kind]
    if {[dict get $lut corner] ni $corners} { $e 508 $path corner [dict get $lut corner] "one of [join $corners {, }]" }
    set t [dict get $lut temp]
    if {![string is double -strict $t] || $t < -40 || $t > 150} { $e 508 $path temp $t "a temperature in -40..150 C" }
    if {$kind eq "mos"} {
        set w [dict get $lut wref]
        if {![string is double -strict $w] || !($w > 0)} { $e 508 $path wref $w "a width above 0 m" }
        if {[dict get $lut polarity] ni {n p}} { $e 508 $path polarity [dict get $lut polarity] "n or p" }
        if {[dict exists $lut ng] && (![string is entier -strict [dict get $lut ng]] || [dict get $lut ng] < 1)} {
            $e 508 $path ng [dict get $lut ng] "a whole number of fingers"
        }
        if {[dict exists $lut extrapolation] && [dict get $lut extrapolation] ni {0 1}} {
            $e 508 $path extrapolation [dict get $lut extrapolation] "0 or 1"
        }
        set axes {vgs vds vsb l}
    } else {
        set axes {vbe vce nx}
    }
    set g [dict get $lut grid]
    foreach a $axes {
        if {[catch {dict exists $g $a} has] || !$has} { $e 508 $path grid $g "a dict of the axes [join $axes {, }]" }
        set v [dict get $g $a]
        set ok [expr {![catch {llength $v} n] && $n > 0}]
        set prev ""
        if {$ok} {
            foreach x $v {
                if {![string is double -strict $x] || ($prev ne "" && $x <= $prev) || ($a eq "l" && $x <= 0)} { set ok 0; break }
                set prev $x
            }
        }
        if {!$ok} { $e 508 $path "grid $a" $v "strictly increasing numbers[expr {$a eq "l" ? " above 0" : ""}]" }
    }
    set c [dict get $lut constraint]
    if {[catch {dict get $c extra_point} x] || $x ni {0 1}} { $e 508 $path constraint $c "a constraint dict with extra_point 0 or 1" }
}

# Parse a lut file's bytes; refuses a header that disagrees with its own grid
# and constraints (offset array, point count) or a payload of the wrong size.
proc apexgrid::store::lut_parse {path data} {
    variable lut_version
    variable file_units
    variable core_params
    lassign [header $path $data "incomplete-grid table" apexgrid-lut $lut_version \
        {device model wref polarity corner temp grid constraint params rows n3 nl points units}] lut payload
    check_fields $path $lut mos
    set cons [dict get $lut constraint]
    set layout [::apexgrid::igrid::layout [dict get $lut grid] $cons [dict get $cons extra_point]]
    set rows [llength [dict get $layout os]]
    if {[dict exists $lut lbreak]} {
        set ls [dict get $lut grid l]
        foreach b [dict get $lut lbreak] {
            if {![string is double -strict $b] || [::apexgrid::query::lbreak_index $ls $b] < 0} {
                ::apexgrid::err 503 $path "lbreak $b is not an interior L node of the grid"
            }
        }
    }
    foreach {k want} [list rows $rows n3 [dict get $layout n3] nl [dict get $layout nl] \
                          points [expr {[dict get $layout n3] * [dict get $layout nl]}]] {
        if {[dict get $lut $k] != $want} {
            ::apexgrid::err 503 $path "$k [dict get $lut $k] but the grid and constraints give $want"
        }
    }
    if {[catch {zlib decompress $payload} raw]} { ::apexgrid::err 503 $path "payload does not inflate" }
    set npts [dict get $lut points]
    set params [dict get $lut params]
    if {[string length $raw] < 4 * $rows} {
        ::apexgrid::err 503 $path "payload holds [string length $raw] bytes, the offset array alone needs [expr {4 * $rows}]"
    }
    binary scan $raw i${rows} os
    if {$os ne [dict get $layout os]} {
        set r 0
        foreach a $os b [dict get $layout os] { if {$a != $b} break; incr r }
        ::apexgrid::err 503 $path "offset array row $r is $a where the grid and constraints give $b"
    }
    set units [dict get $lut units]
    foreach p $core_params {
        if {$p ni $params} { ::apexgrid::err 503 $path "parameter '$p' missing from the header" }
    }
    foreach p $params {
        if {$p ni $::apexgrid::lut_params} { ::apexgrid::err 503 $path "unknown parameter '$p'" }
    }
    if {![dict exists $lut encoding] || [catch {dict get [lrange [dict get $lut encoding] 1 end] code} pcodes]} {
        ::apexgrid::err 503 $path "header lacks the codes of its encoding"
    }
    set packed [dict create]
    set pos [expr {4 * $rows}]
    foreach p $params {
        if {![dict exists $units $p] || ![dict exists $pcodes $p]} { ::apexgrid::err 503 $path "no unit or code for '$p'" }
        set unit [dict get $units $p]
        if {![dict exists {A 1.0 S 1.0 S/V 1.0 F 1.0 pF 1e12 fF 1e15 aF 1e18} $unit]} { ::apexgrid::err 503 $path "unit '$unit' of '$p'" }
        set k [dict get {A 1.0 S 1.0 S/V 1.0 F 1.0 pF 1e12 fF 1e15 aF 1e18} $unit]
        lassign [dict get $pcodes $p] kind m
        set code [expr {$kind eq "log16" ? [list log [expr {$m / $::apexgrid::store::step}]] : [list lin $m]}]
        set got [unpack_codes $raw $pos $npts $layout]
        if {$got eq ""} { ::apexgrid::err 503 $path "payload ends inside parameter '$p'" }
        lassign $got codes pos
        dict set packed $p [decode $codes $k $code]
    }
    if {$pos != [string length $raw]} {
        ::apexgrid::err 503 $path "payload holds [string length $raw] bytes, the grid's [llength $params] parameters use $pos"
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

# ---------------------------------------------------------------------------
# The range coder of the lut payload (csrc/rangecode.c holds the same coder
# in C; these procs are its reference and give the same bytes). LZMA's binary
# range coder: 32-bit range, 11-bit probabilities adapted by 1/32. A
# residual r is coded as a zero flag, a sign, the bit length k of |r| in
# unary, then the k - 1 bits under the leading one; flag, sign and unary
# bits take their probability from one of 8 contexts (the bit length of
# |r1| + |r2|, the two residuals before it, capped at 7), mantissa bits from
# (k, bit position).

namespace eval apexgrid::store {
    variable rc_kmax 17
}

# Fresh model: every probability at one half (1024 of 2048).
proc apexgrid::store::rc_model {} {
    variable rc_kmax
    set m [dict create]
    for {set c 0} {$c < 8} {incr c} {
        dict set m z$c 1024
        dict set m s$c 1024
        for {set i 0} {$i < $rc_kmax} {incr i} { dict set m u$c,$i 1024 }
    }
    for {set k 0} {$k < $rc_kmax} {incr k} {
        for {set i 0} {$i < $rc_kmax} {incr i} { dict set m m$k,$i 1024 }
    }
    return $m
}

proc apexgrid::store::rc_ctx {r1 r2} {
    set s [expr {abs($r1) + abs($r2)}]
    set k 0
    while {$s && $k < 7} { incr k; set s [expr {$s >> 1}] }
    return $k
}

# The coder's byte output step (LZMA-style carry propagation through the
# cached byte and CSIZE pending 0xFF bytes), on the caller's variables.
proc apexgrid::store::rc_shift_low {lowv cachev csizev outv} {
    upvar 1 $lowv low $cachev cache $csizev csize $outv out
    if {($low & 0xFFFFFFFF) < 0xFF000000 || ($low >> 32) != 0} {
        set carry [expr {$low >> 32}]
        set temp $cache
        while 1 {
            lappend out [expr {($temp + $carry) & 0xFF}]
            set temp 0xFF
            if {[incr csize -1] == 0} break
        }
        set cache [expr {($low >> 24) & 0xFF}]
    }
    incr csize
    set low [expr {($low & 0x00FFFFFF) << 8}]
}

# Bytes of the residuals RES (integers, |r| < 2^17).
proc apexgrid::store::rc_encode {res} {
    if {[llength [info commands ::apexgrid_c::rc_encode]] && ![::apexgrid::fast_disabled]} {
        return [::apexgrid_c::rc_encode $res]
    }
    variable rc_kmax
    set m [rc_model]
    set low 0
    set range 0xFFFFFFFF
    set cache 0
    set csize 1
    set out {}
    set r1 0
    set r2 0
    foreach r $res {
        if {$r >= 131072 || $r <= -131072} { error "residual $r out of range" }
        set c [rc_ctx $r1 $r2]
        set bits [list z$c [expr {$r != 0}]]
        if {$r != 0} {
            lappend bits s$c [expr {$r < 0}]
            set a [expr {abs($r)}]
            set k 0
            for {set x $a} {$x} {set x [expr {$x >> 1}]} { incr k }
            for {set i 1} {$i < $k} {incr i} { lappend bits u$c,[expr {$i - 1}] 1 }
            if {$k < $rc_kmax} { lappend bits u$c,[expr {$k - 1}] 0 }
            set v [expr {$a - (1 << ($k - 1))}]
            for {set i [expr {$k - 2}]} {$i >= 0} {incr i -1} { lappend bits m[expr {$k - 1}],$i [expr {($v >> $i) & 1}] }
        }
        foreach {key bit} $bits {
            set p [dict get $m $key]
            set bound [expr {($range >> 11) * $p}]
            if {!$bit} {
                set range $bound
                dict set m $key [expr {$p + ((2048 - $p) >> 5)}]
            } else {
                set low [expr {$low + $bound}]
                set range [expr {$range - $bound}]
                dict set m $key [expr {$p - ($p >> 5)}]
            }
            while {$range < 0x1000000} {
                set range [expr {($range << 8) & 0xFFFFFFFF}]
                rc_shift_low low cache csize out
            }
        }
        set r2 $r1
        set r1 $r
    }
    for {set i 0} {$i < 5} {incr i} { rc_shift_low low cache csize out }
    binary format c* $out
}

# The N residuals coded in BYTES; an error when the bytes run out first.
# (The bit decoder is written into the body below in place of @BIT@, so the
# whole loop compiles as one proc.)
apply {{} {
    set bit {
        set p [dict get $m $key]
        set bound [expr {($range >> 11) * $p}]
        if {$code < $bound} {
            set range $bound
            dict set m $key [expr {$p + ((2048 - $p) >> 5)}]
            set bit 0
        } else {
            set code [expr {$code - $bound}]
            set range [expr {$range - $bound}]
            dict set m $key [expr {$p - ($p >> 5)}]
            set bit 1
        }
        while {$range < 0x1000000} {
            if {$pos >= $nb} { error "range-coded block ends early" }
            set range [expr {($range << 8) & 0xFFFFFFFF}]
            set code [expr {(($code << 8) | [lindex $in $pos]) & 0xFFFFFFFF}]
            incr pos
        }
    }
    proc ::apexgrid::store::rc_decode {bytes n} [string map [list @BIT@ $bit] {
        if {[llength [info commands ::apexgrid_c::rc_decode]] && ![::apexgrid::fast_disabled]} {
            return [::apexgrid_c::rc_decode $bytes $n]
        }
        variable rc_kmax
        set m [rc_model]
        binary scan $bytes cu* in
        set nb [llength $in]
        set pos 0
        set range 0xFFFFFFFF
        set code 0
        for {set i 0} {$i < 5} {incr i} {
            if {$pos >= $nb} { error "range-coded block ends early" }
            set code [expr {(($code << 8) | [lindex $in $pos]) & 0xFFFFFFFF}]
            incr pos
        }
        set out {}
        set r1 0
        set r2 0
        for {set j 0} {$j < $n} {incr j} {
            set c [rc_ctx $r1 $r2]
            set key z$c
            @BIT@
            if {!$bit} {
                set r 0
            } else {
                set key s$c
                @BIT@
                set neg $bit
                set k 1
                while {$k < $rc_kmax} {
                    set key u$c,[expr {$k - 1}]
                    @BIT@
                    if {!$bit} break
                    incr k
                }
                set v 0
                for {set i [expr {$k - 2}]} {$i >= 0} {incr i -1} {
                    set key m[expr {$k - 1}],$i
                    @BIT@
                    set v [expr {$v | ($bit << $i)}]
                }
                set r [expr {$v + (1 << ($k - 1))}]
                if {$neg} { set r [expr {-$r}] }
            }
            lappend out $r
            set r2 $r1
            set r1 $r
        }
        return $out
    }]
}}
