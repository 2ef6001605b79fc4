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
    # a table read from a format 5 file without its sidecar has no corner_lib
    # and model_files: written empty
    foreach k $raw_keys { lappend out [list $k [expr {[dict exists $lut $k] ? [dict get $lut $k] : {}}]] }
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
# the incomplete-grid file under the 50 KB budget (with its provenance
# sidecar PATH.prov), raw every simulated point as text. -params (format
# lut) names the stored parameters: the seven values and gmx, gdx always,
# of gmg and gdsb those listed (default all; the query uses pchip slopes
# where one is absent). -steps sets the log16 step of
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
        lassign [store::lut_bytes $lut $params $units] bytes side prov
        store::check_budget $keys(-file) [string length $bytes]
        store::sidecar_write $keys(-file) $side $prov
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
# 16-bit codes. In format 4 (read still; format 5, below, adds guided
# predictors) each code is predicted from the already-coded neighbours:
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
    # 4: the optional lbreak line (L nodes on a kink of the model); 5: the
    # provenance sidecar, the place line and the guided predictors (below)
    variable lut_version 5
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

# A format 4 block (planar residuals, each against the one N3 points
# earlier, signed, range-coded; int32 byte count then the bytes) decoded:
# {codes next_pos} of the N codes in the block at byte POS of BYTES; "" when
# the block is cut short.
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

# ---------------------------------------------------------------------------
# Format 5 of the lut file. The header is the text of format 4 less the
# provenance prose (kit model files with their hashes, the corner library,
# the constraints' and the L kinks' provenance texts), which goes to a
# sidecar PATH.prov beside the table; the header keeps the sidecar's SHA-256
# ("provenance HASH"), the constraint line its numbers, and a "place" line
# with the node placement where the table has one. The payload is the offset
# array and one range-coded block per parameter as in format 4, in the
# decode order gds, gmx, gdx, gdsb, gm, id, gmb, cgg, cgd, cdd, gmg; each
# block predicts its codes by one of the modes of modes5 (the writer keeps
# the smallest; the header's predictor line names it):
#   planar   format 4's planar prediction from this parameter's codes;
#   guide    a code computed from parameters decoded before (and from this
#            parameter one VDS row down), planar where it cannot be formed;
#   gplanar  planar on the code minus the guide;
# then the residual against the same point one VSB plane down (vsb) and one
# L plane down (l). The guides (guide5) work on decoded codes only, so coder
# and decoder compute the same ones: gmx, gdx, gdsb from 3-point
# differences of ln gds along VGS, VDS, VSB (gds times d ln gds/dV); gm by a
# VDS trapezoid with gmx; ID by a VDS trapezoid on F = ln(ID/n(VDS)) with
# gds (n = 1 - exp(-VDS/UT), implicit, ID_TRAP_ITER Newton steps); gmb
# from gm's code; gmg from 3-point differences of ln gm along VGS. A CRC-32 of every decoded code (header codes_crc32)
# catches a reader whose floating point gives another guide.

namespace eval apexgrid::store {
    # the versions read_lut reads (write_lut writes lut_version)
    variable lut_versions {4 5}
    # format 5: decode order, predictor modes per parameter (the writer
    # tries each) and the parameters each guide reads
    variable order5 {gds gmx gdx gdsb gm id gmb cgg cgd cdd gmg}
    variable modes5 {
        gds {{planar vsb l} {planar l}}
        gmx {{guide l} {guide} {planar l}}
        gdx {{guide l} {guide} {planar l}}
        gdsb {{guide} {guide l} {planar l}}
        gm {{guide l} {guide} {planar l}}
        id {{guide l} {guide} {planar l}}
        gmb {{gplanar l} {gplanar} {planar l}}
        cgg {{planar l}}
        cgd {{planar l}}
        cdd {{planar l}}
        gmg {{guide l} {guide} {planar l}}
    }
    variable sources5 {gmx {gds} gdx {gds gmx} gdsb {gds gmx} gm {gds gmx} id {gds gmx gdx} gmb {gm} gmg {gm}}
    variable id_trap_iter 3
}

# Neighbours of every stored point of LAYOUT (packed order, all L planes),
# -1 where not stored: along VGS vl/vr, along VDS dl/dr (one row down/up,
# same VSB), along VSB bl/br; ul the point left of dl (format 4's planar
# stencil); kb the VSB index. Also n3.
proc apexgrid::store::neighbours {layout} {
    set nvds [dict get $layout nvds]
    set nvsb [dict get $layout nvsb]
    set los [dict get $layout lo]
    set his [dict get $layout hi]
    # first packed index of every row in one L plane
    set start {}
    set i 0
    foreach lo $los hi $his {
        lappend start $i
        if {$lo >= 0} { incr i [expr {$hi - $lo + 1}] }
    }
    foreach k {vl vr dl dr bl br ul kb} { set $k {} }
    set r 0
    foreach lo $los hi $his {
        if {$lo < 0} { incr r; continue }
        set jd [expr {$r % $nvds}]
        set k [expr {$r / $nvds}]
        set s [lindex $start $r]
        foreach {name q ok} [list d [expr {$r - 1}] [expr {$jd > 0}] u [expr {$r + 1}] [expr {$jd < $nvds - 1}] \
                                 b [expr {$r - $nvds}] [expr {$k > 0}] t [expr {$r + $nvds}] [expr {$k < $nvsb - 1}]] {
            if {$ok && [lindex $los $q] >= 0} {
                set nlo($name) [lindex $los $q]; set nhi($name) [lindex $his $q]; set ns($name) [lindex $start $q]
            } else {
                set nlo($name) 1; set nhi($name) 0; set ns($name) 0
            }
        }
        for {set ig $lo} {$ig <= $hi} {incr ig} {
            set x [expr {$s + $ig - $lo}]
            lappend vl [expr {$ig > $lo ? $x - 1 : -1}]
            lappend vr [expr {$ig < $hi ? $x + 1 : -1}]
            foreach name {d u b t} {
                set at($name) [expr {$ig >= $nlo($name) && $ig <= $nhi($name) ? $ns($name) + $ig - $nlo($name) : -1}]
            }
            lappend dl $at(d)
            lappend dr $at(u)
            lappend bl $at(b)
            lappend br $at(t)
            lappend ul [expr {$ig > $lo && $ig - 1 >= $nlo(d) && $ig - 1 <= $nhi(d) ? $ns(d) + $ig - 1 - $nlo(d) : -1}]
            lappend kb $k
        }
        incr r
    }
    set n3 [dict get $layout n3]
    set out [dict create n3 $n3]
    foreach k {vl vr dl dr bl br ul kb} {
        set v [set $k]
        set all $v
        if {$k ne "kb"} {
            for {set ml 1} {$ml < [dict get $layout nl]} {incr ml} {
                set off [expr {$ml * $n3}]
                lappend all {*}[lmap x $v { expr {$x < 0 ? -1 : $x + $off} }]
            }
        } else {
            set all [concat {*}[lrepeat [dict get $layout nl] $v]]
        }
        dict set out $k $all
    }
    return $out
}

# The value (file units) of log code C with step ST, and the log code of
# value V with step ST ("" when V is not a finite number); the guides'
# arithmetic, the same in coder and decoder.
proc apexgrid::store::cval {c st} {
    variable lmin
    if {$c == 0} { return 0.0 }
    set v [expr {pow(10.0, $lmin + (($c & 0x7fff) - 1) * $st)}]
    expr {$c & 0x8000 ? -$v : $v}
}
proc apexgrid::store::ccode {v st} {
    variable lmin
    if {![string is double -strict $v]} { return "" }
    if {$v == 0} { return 0 }
    if {[catch { expr {int(round((log10(abs($v)) - $lmin) / $st)) + 1} } q]} { return "" }
    if {$q < 1} { return 0 }
    if {$q > 0x7fff} { set q 0x7fff }
    expr {$v < 0 ? $q | 0x8000 : $q}
}

# Guide codes (step SP) of a derivative of gds: gds times d ln gds/dx, from
# the gds codes CG (step SG) at coordinates X along the axis whose
# neighbours are PREV and NEXT: the 3-point central difference, else the
# 3-point one-sided ones, else the 2-point ones; "" where none can be formed
# (a gds not above zero on the stencil) or the difference is zero.
proc apexgrid::store::lnd_guide {cg x prev next sg sp} {
    set y [lmap c $cg { if {$c > 0 && $c < 0x8000} { expr {$c - 1} } else { string cat "" } }]
    set k [expr {log(10.0) * $sg}]
    set out {}
    set i -1
    foreach yi $y xi $x p $prev q $next {
        incr i
        if {$yi eq ""} { lappend out ""; continue }
        set d ""
        set yp [expr {$p >= 0 ? [lindex $y $p] : ""}]
        set yq [expr {$q >= 0 ? [lindex $y $q] : ""}]
        if {[catch {
            if {$yp ne "" && $yq ne ""} {
                set h0 [expr {$xi - [lindex $x $p]}]
                set h1 [expr {[lindex $x $q] - $xi}]
                set d [expr {(($yi - $yp) / $h0 * $h1 + ($yq - $yi) / $h1 * $h0) / ($h0 + $h1)}]
            }
            if {$d eq "" && $yq ne ""} {
                set qq [lindex $next $q]
                if {$qq >= 0 && [lindex $y $qq] ne ""} {
                    set h0 [expr {[lindex $x $q] - $xi}]
                    set h1 [expr {[lindex $x $qq] - [lindex $x $q]}]
                    set d [expr {-(2 * $h0 + $h1) / ($h0 * ($h0 + $h1)) * $yi + ($h0 + $h1) / ($h0 * $h1) * $yq
                                 - $h0 / ($h1 * ($h0 + $h1)) * [lindex $y $qq]}]
                }
            }
            if {$d eq "" && $yp ne ""} {
                set pp [lindex $prev $p]
                if {$pp >= 0 && [lindex $y $pp] ne ""} {
                    set h0 [expr {[lindex $x $p] - [lindex $x $pp]}]
                    set h1 [expr {$xi - [lindex $x $p]}]
                    set d [expr {$h1 / ($h0 * ($h0 + $h1)) * [lindex $y $pp] - ($h0 + $h1) / ($h0 * $h1) * $yp
                                 + (2 * $h1 + $h0) / ($h1 * ($h0 + $h1)) * $yi}]
                }
            }
            if {$d eq "" && $yq ne ""} { set d [expr {($yq - $yi) / ([lindex $x $q] - $xi)}] }
            if {$d eq "" && $yp ne ""} { set d [expr {($yi - $yp) / ($xi - [lindex $x $p])}] }
        }]} { set d "" }
        if {$d eq "" || $d == 0} { lappend out ""; continue }
        if {[catch { expr {int(round(($yi * $sg + log10($k * abs($d))) / $sp)) + 1} } q] || $q < 1} {
            lappend out ""
            continue
        }
        if {$q > 0x7fff} { set q 0x7fff }
        lappend out [expr {$d < 0 ? $q | 0x8000 : $q}]
    }
    return $out
}

# Guide of gm at point I (code step ST) from gm's code CP one VDS row down
# (point U): gm(U) + h (gmx(U) + gmx(I)) / 2; "" at VDS = 0.
proc apexgrid::store::gm_guide {vds gmx st i u cp} {
    set v [lindex $vds $i]
    if {$v == 0} { return "" }
    set g [expr {[cval $cp $st] + ($v - [lindex $vds $u]) * 0.5 * ([lindex $gmx $u] + [lindex $gmx $i])}]
    ccode $g $st
}

# Guide of ID at point I (code step ST) from ID's code CP one VDS row down
# (point U): the trapezoid on F = ln(ID/n) with dF/dVDS = gds/ID - e/(UT n)
# (n = 1 - e, e = exp(-VDS/UT)), implicit in F(I), solved by ITER Newton
# steps from the Euler step; at VDS(U) = 0 F and its slope are the limits
# ln(gds UT) and gdx/(2 gds) + 1/(2 UT). "" at VDS = 0 and where a value
# the formula divides by or takes the log of is not above zero.
proc apexgrid::store::id_guide {vds nv ev gds gdx ut iter st i u cp} {
    set v [lindex $vds $i]
    if {$v == 0} { return "" }
    set vp [lindex $vds $u]
    set gp [lindex $gds $u]
    set ip [cval $cp $st]
    if {($vp > 0 && $ip <= 0) || ($vp == 0 && $gp <= 0)} { return "" }
    if {[catch {
        set h [expr {$v - $vp}]
        if {$vp > 0} {
            set f1 [expr {log($ip / [lindex $nv $u])}]
            set s1 [expr {$gp / $ip - [lindex $ev $u] / ($ut * [lindex $nv $u])}]
        } else {
            set f1 [expr {log($gp * $ut)}]
            set s1 [expr {0.5 * [lindex $gdx $u] / $gp + 0.5 / $ut}]
        }
        set ni [lindex $nv $i]
        set y1 [expr {$f1 - 0.5 * $h * [lindex $ev $i] / ($ut * $ni)}]
        set g [expr {[lindex $gds $i] / $ni}]
        set y [expr {$y1 + $h * $s1}]
        if {$g > 0} {
            for {set k 0} {$k < $iter} {incr k} {
                set x [expr {$g * exp(-$y)}]
                set y [expr {$y - ($y - $y1 - 0.5 * $h * ($s1 + $x)) / (1.0 + 0.5 * $h * $x)}]
            }
        }
        set l [expr {$ni * exp($y)}]
    }]} { return "" }
    ccode $l $st
}

# Guide of parameter P for coder and decoder alike: {G LIST} (one code or ""
# per point) or {self PREFIX} (a command that, given point I, its neighbour
# U one VDS row down and P's code there, returns the guide) for gm and ID,
# which read their own codes one row down. CTXV names the caller's context
# dict: nb (neighbours), lut (header fields and layout), st (code step per
# parameter), ut (the thermal voltage of the ID guide), codes (per
# parameter decoded so far); the node coordinates are kept there once
# asked for.
proc apexgrid::store::guide5 {p ctxv} {
    upvar 1 $ctxv ctx
    variable id_trap_iter
    set nb [dict get $ctx nb]
    set st [dict get $ctx st]
    set cd [dict get $ctx codes]
    switch $p {
        gmx {
            set x [::apexgrid::place::vgs_coords [dict get $ctx lut]]
            return [list G [lnd_guide [dict get $cd gds] $x [dict get $nb vl] [dict get $nb vr] [dict get $st gds] [dict get $st gmx]]]
        }
        gdx {
            set x [dict get [coords5 ctx] vds]
            return [list G [lnd_guide [dict get $cd gds] $x [dict get $nb dl] [dict get $nb dr] [dict get $st gds] [dict get $st gdx]]]
        }
        gdsb {
            set vsb [dict get $ctx lut grid vsb]
            set x [lmap k [dict get $nb kb] { lindex $vsb $k }]
            return [list G [lnd_guide [dict get $cd gds] $x [dict get $nb bl] [dict get $nb br] [dict get $st gds] [dict get $st gdsb]]]
        }
        gm {
            set sx [dict get $st gmx]
            set gmx [lmap c [dict get $cd gmx] { cval $c $sx }]
            return [list self [list gm_guide [dict get [coords5 ctx] vds] $gmx [dict get $st gm]]]
        }
        id {
            set ut [dict get $ctx ut]
            set vds [dict get [coords5 ctx] vds]
            set ev [lmap v $vds { expr {exp(-$v / $ut)} }]
            set nv [lmap e $ev { expr {1.0 - $e} }]
            set sg [dict get $st gds]
            set sx [dict get $st gdx]
            set gds [lmap c [dict get $cd gds] { cval $c $sg }]
            set gdx [lmap c [dict get $cd gdx] { cval $c $sx }]
            return [list self [list id_guide $vds $nv $ev $gds $gdx $ut $id_trap_iter [dict get $st id]]]
        }
        gmg {
            set x [::apexgrid::place::vgs_coords [dict get $ctx lut]]
            return [list G [lnd_guide [dict get $cd gm] $x [dict get $nb vl] [dict get $nb vr] [dict get $st gm] [dict get $st gmg]]]
        }
        gmb {
            set a [dict get $st gm]
            set b [dict get $st gmb]
            if {$a == $b} { return [list G [dict get $cd gm]] }
            return [list G [lmap c [dict get $cd gm] { ccode [cval $c $a] $b }]]
        }
    }
    error "no guide for $p"
}

# The node coordinates of the context's table (place::coords on its header,
# layout and the decoded gds and gmx), asked for once.
proc apexgrid::store::coords5 {ctxv} {
    upvar 1 $ctxv ctx
    if {![dict exists $ctx coords]} {
        set lut [dict get $ctx lut]
        set packed [dict create]
        foreach p {gds gmx} {
            dict set packed $p [decode [dict get $ctx codes $p] 1.0 [list log [expr {[dict get $ctx st $p] / $::apexgrid::store::step}]]]
        }
        dict set lut packed $packed
        set c [::apexgrid::place::coords $lut]
        set n [llength [dict get $ctx codes gds]]
        foreach a {vgs vds} {
            if {[llength [dict get $c $a]] != $n} { error "place::coords gives [llength [dict get $c $a]] $a values for $n points" }
        }
        dict set ctx coords $c
    }
    dict get $ctx coords
}

# The guides of a {self PREFIX} guide at every point at once, from all the
# codes CODES (the coder knows them): "" where DL (the point one VDS row
# down) is -1.
proc apexgrid::store::guide_all {gv codes dl} {
    set G {}
    set i 0
    foreach u $dl {
        lappend G [expr {$u >= 0 ? [{*}$gv $i $u [lindex $codes $u]] : ""}]
        incr i
    }
    return $G
}

# Format 5's predictor of one parameter, shared by coder (FORWARD 1: codes IN
# to signed residuals) and decoder (FORWARD 0: residuals IN to codes), in
# packed order: MODE (a predictor of modes5 and its stages), neighbours NB,
# guide GUIDE ({G LIST} or {self PREFIX}, or {} for planar). All mod 2^16.
proc apexgrid::store::predict5 {forward in mode nb guide} {
    set pk [lindex $mode 0]
    set vsb [expr {"vsb" in $mode}]
    set ls [expr {"l" in $mode}]
    set n3 [dict get $nb n3]
    set vl [dict get $nb vl]
    set dl [dict get $nb dl]
    set ul [dict get $nb ul]
    set bl [dict get $nb bl]
    lassign $guide gk gv
    set self [expr {$gk eq "self"}]
    set G [expr {$gk eq "G" ? $gv : {}}]
    if {$self && $forward} {
        set G [guide_all $gv $in $dl]
        set self 0
    }
    set c {}
    set x {}
    set e {}
    set w {}
    set out {}
    set n [llength $in]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $vl $i]
        set u [lindex $dl $i]
        set d [lindex $ul $i]
        set g ""
        if {$pk ne "planar"} {
            if {$self} {
                if {$u >= 0} { set g [{*}$gv $i $u [lindex $c $u]] }
            } else {
                set g [lindex $G $i]
            }
        }
        if {$pk eq "gplanar"} {
            if {$g eq ""} { set g 0 }
            if {$a >= 0 && $u >= 0 && $d >= 0} {
                set p [expr {([lindex $x $a] + [lindex $x $u] - [lindex $x $d] + $g) & 0xffff}]
            } elseif {$a >= 0} {
                set p [expr {([lindex $x $a] + $g) & 0xffff}]
            } elseif {$u >= 0} {
                set p [expr {([lindex $x $u] + $g) & 0xffff}]
            } else {
                set p $g
            }
        } elseif {$g ne ""} {
            set p $g
        } elseif {$a >= 0 && $u >= 0 && $d >= 0} {
            set p [expr {([lindex $c $a] + [lindex $c $u] - [lindex $c $d]) & 0xffff}]
        } elseif {$a >= 0} {
            set p [lindex $c $a]
        } elseif {$u >= 0} {
            set p [lindex $c $u]
        } else {
            set p 0
        }
        set b [expr {$vsb ? [lindex $bl $i] : -1}]
        if {$forward} {
            set ci [lindex $in $i]
            set ei [expr {($ci - $p) & 0xffff}]
            set wi [expr {$b >= 0 ? ($ei - [lindex $e $b]) & 0xffff : $ei}]
            set zi [expr {$ls && $i >= $n3 ? ($wi - [lindex $w $i-$n3]) & 0xffff : $wi}]
            lappend out [expr {$zi >= 32768 ? $zi - 65536 : $zi}]
        } else {
            set zi [expr {[lindex $in $i] & 0xffff}]
            set wi [expr {$ls && $i >= $n3 ? ($zi + [lindex $w $i-$n3]) & 0xffff : $zi}]
            set ei [expr {$b >= 0 ? ($wi + [lindex $e $b]) & 0xffff : $wi}]
            set ci [expr {($p + $ei) & 0xffff}]
            lappend out $ci
        }
        lappend c $ci
        lappend e $ei
        lappend w $wi
        if {$pk eq "gplanar"} { lappend x [expr {($ci - $g) & 0xffff}] }
    }
    return $out
}

# The modes of modes5 open to parameter P under code steps ST (a dict of
# steps; "" for a parameter with linear codes): the guides need log codes
# of P and of the parameters they read.
proc apexgrid::store::modes_open {p st} {
    variable modes5
    variable sources5
    set out {}
    foreach m [dict get $modes5 $p] {
        if {[lindex $m 0] ne "planar"} {
            if {[dict get $st $p] eq ""} continue
            if {[lmap s [dict get $sources5 $p] { if {[dict get $st $s] eq ""} { set s } else continue }] ne ""} continue
        }
        lappend out $m
    }
    return $out
}

# The context dict of guide5 for table LUT (its header fields and layout)
# with code steps ST and thermal voltage UT (the one the header's encoding
# line gives, so the payload does not depend on the temp line).
proc apexgrid::store::context5 {lut st ut} {
    set head [dict create]
    foreach k {grid temp layout place constraint} {
        if {[dict exists $lut $k]} { dict set head $k [dict get $lut $k] }
    }
    dict create nb [neighbours [dict get $lut layout]] lut $head st $st ut $ut codes [dict create]
}

# The sidecar text of table LUT: its provenance prose, one Tcl list per
# line; "" when the table holds none (read from a format 5 file without its
# sidecar).
proc apexgrid::store::prov_text {lut} {
    if {![dict exists $lut model_files] || ![dict exists $lut corner_lib]} { return "" }
    set out [list "# apexgrid table provenance: the sidecar of a table file, whose header holds this file's SHA-256"]
    foreach k {device corner temp corner_lib model_files} { lappend out [list $k [dict get $lut $k]] }
    if {[dict exists $lut constraint provenance]} {
        lappend out [list constraint_provenance [dict get $lut constraint provenance]]
    }
    if {[dict exists $lut lbreak]} {
        lappend out [list lbreak_provenance "L nodes on a kink of the model in L (lkinks: [::apexgrid::kit::fact_provenance [dict get $lut model] lkinks])"]
    }
    return "[join $out \n]\n"
}

# Header text of format 5 for table LUT: PARAMS in decode order, code steps
# per parameter CODES ({log M} or {lin D}), the predictor mode per
# parameter MODES, the sidecar's hash PROV, the codes' CRC-32 and the
# thermal voltage UT of the ID guide.
proc apexgrid::store::lut_header {lut params codes units modes prov crc ut} {
    variable lut_version
    set layout [dict get $lut layout]
    set out [list "# apexgrid incomplete-grid table (../shared/seeds/000 method)" \
        "format apexgrid-lut $lut_version"]
    foreach k {device model wref polarity corner section temp ngspice deck_hash} {
        lappend out [list $k [dict get $lut $k]]
    }
    if {[dict exists $lut ng] && [dict get $lut ng] != 1} { lappend out [list ng [dict get $lut ng]] }
    lappend out [list extrapolation [dict get $lut extrapolation]]
    if {[dict get $lut extrapolation]} { lappend out [list flag "model extrapolation"] }
    set cons [dict get $lut constraint]
    dict unset cons provenance
    lappend out [list grid [dict get $lut grid]] [list constraint $cons]
    if {[dict exists $lut lbreak]} { lappend out [list lbreak [dict get $lut lbreak]] }
    if {[dict exists $lut place] && [dict size [dict get $lut place]]} { lappend out [list place [dict get $lut place]] }
    lappend out [list provenance $prov]
    set u {vgs V vds V vsb V l m wref m}
    foreach p $params { lappend u $p [dict get $units $p] }
    lappend out [list units $u] \
        [list encoding [list lmin $::apexgrid::store::lmin step $::apexgrid::store::step code $codes ut $ut \
            log {zero 0 sign 0x8000} lin {two's complement} residuals {range coder, 8 contexts}]] \
        [list predictor $modes] [list params $params] [list codes_crc32 $crc] \
        [list rows [llength [dict get $layout os]]] [list n3 [dict get $layout n3]] \
        [list nl [dict get $layout nl]] [list points [expr {[dict get $layout n3] * [dict get $layout nl]}]]
    return [join $out \n]
}

# Format 5 bytes of table LUT holding PARAMS (default all) with file units
# and codes UNITS (default file_units): {table_bytes sidecar_bytes hash}, the
# sidecar "" when the table holds no provenance prose (its header then
# keeps the hash the table was read with).
proc apexgrid::store::lut_bytes {lut {params {}} {units {}}} {
    variable order5
    variable file_units
    variable step
    if {![llength $params]} { set params $::apexgrid::lut_params }
    if {![llength $units]} { set units $file_units }
    set params [lmap p $order5 { if {$p in $params} { set p } else continue }]
    set st [dict create]
    set codes [dict create]
    set funits [dict create]
    foreach p $params {
        lassign [dict get $units $p] unit k code
        lassign $code kind m
        dict set st $p [expr {$kind eq "log" ? $step * $m : ""}]
        dict set codes $p $code
        dict set funits $p $unit
    }
    # the thermal voltage of the ID guide, at the table's temperature
    set ut [expr {$::apexgrid::query::k_over_q * ([dict get $lut temp] + 273.15)}]
    set ctx [context5 $lut $st $ut]
    set body [binary format i* [dict get $lut layout os]]
    set modes [dict create]
    set all ""
    foreach p $params {
        set c [encode $p [dict get $lut packed $p] $units]
        set best ""
        set g {}
        foreach m [modes_open $p $st] {
            if {[lindex $m 0] ne "planar" && ![llength $g]} {
                set g [guide5 $p ctx]
                if {[lindex $g 0] eq "self"} { set g [list G [guide_all [lindex $g 1] $c [dict get $ctx nb dl]]] }
            }
            set guide [expr {[lindex $m 0] eq "planar" ? {} : $g}]
            set b [rc_encode [predict5 1 $c $m [dict get $ctx nb] $guide]]
            if {$best eq "" || [string length $b] < [string length $best]} {
                set best $b
                dict set modes $p $m
            }
        }
        dict set ctx codes $p $c
        append body "[binary format i [string length $best]]$best"
        append all [binary format su* $c]
    }
    set side [prov_text $lut]
    if {$side ne ""} {
        set side [encoding convertto utf-8 $side]
        set prov [::apexgrid::cache::sha256_bytes $side]
    } elseif {[dict exists $lut provenance]} {
        set prov [dict get $lut provenance]
    } else {
        set prov none
    }
    set payload [zlib compress $body 9]
    set head [lut_header $lut $params $codes $funits $modes $prov [zlib crc32 $all] $ut]
    list "$head\npayload [string length $payload]\n$payload" $side $prov
}

# Write the sidecar BYTES of table file PATH to PATH.prov. Without a sidecar
# (a table read without its own) a PATH.prov whose SHA-256 is not HASH is
# removed: it belonged to the table the new file replaces.
proc apexgrid::store::sidecar_write {path bytes hash} {
    if {$bytes ne ""} {
        atomic_write $path.prov $bytes 1
    } elseif {[file isfile $path.prov]} {
        set f [open $path.prov rb]
        set old [read $f]
        close $f
        if {[::apexgrid::cache::sha256_bytes $old] ne $hash} { file delete $path.prov }
    }
}

# The header of a table file's bytes DATA as a dict, and its payload: the
# first line must start with "# apexgrid TITLE", a "format NAME VERSION"
# line must give one of VERSIONS, every key of KEYS must be there and the payload must have
# the size the header gives (errors 502, 503, 505 name PATH).
proc apexgrid::store::header {path data title name versions keys} {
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
    if {$ver ni $versions} { ::apexgrid::err 505 $path $ver [join $versions " or "] }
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

# Parse a lut file's bytes (format 4 or 5); refuses a header that disagrees
# with its own grid and constraints (offset array, point count) or a payload
# of the wrong size. A format 5 table's sidecar PATH.prov, where it exists,
# must have the hash the header gives (error 540); its prose is read into
# the table (corner_lib, model_files, the constraints' and L kinks'
# provenance).
proc apexgrid::store::lut_parse {path data} {
    variable lut_versions
    variable core_params
    lassign [header $path $data "incomplete-grid table" apexgrid-lut $lut_versions \
        {device model wref polarity corner temp grid constraint params rows n3 nl points units}] lut payload
    regexp {\nformat apexgrid-lut (\S+)} $data -> ver
    if {$ver == 5} {
        foreach k {provenance encoding predictor codes_crc32} {
            if {![dict exists $lut $k]} { ::apexgrid::err 503 $path "header lacks '$k'" }
        }
    }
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
    set ukeys {A 1.0 S 1.0 S/V 1.0 F 1.0 pF 1e12 fF 1e15 aF 1e18}
    foreach p $params {
        if {![dict exists $units $p] || ![dict exists $ukeys [dict get $units $p]]} {
            ::apexgrid::err 503 $path "no unit, or an unknown one, for '$p'"
        }
    }
    set pos [expr {4 * $rows}]
    if {$ver == 5} {
        set lut [sidecar_read $path $lut]
        lassign [lut_blocks5 $path $lut $layout $raw $pos] packed pos
    } else {
        if {![dict exists $lut encoding] || [catch {dict get [lrange [dict get $lut encoding] 1 end] code} pcodes]} {
            ::apexgrid::err 503 $path "header lacks the codes of its encoding"
        }
        set packed [dict create]
        foreach p $params {
            if {![dict exists $pcodes $p]} { ::apexgrid::err 503 $path "no unit or code for '$p'" }
            set k [dict get $ukeys [dict get $units $p]]
            lassign [dict get $pcodes $p] kind m
            set code [expr {$kind eq "log16" ? [list log [expr {$m / $::apexgrid::store::step}]] : [list lin $m]}]
            set got [unpack_codes $raw $pos $npts $layout]
            if {$got eq ""} { ::apexgrid::err 503 $path "payload ends inside parameter '$p'" }
            lassign $got codes pos
            dict set packed $p [decode $codes $k $code]
        }
    }
    if {$pos != [string length $raw]} {
        ::apexgrid::err 503 $path "payload holds [string length $raw] bytes, the grid's [llength $params] parameters use $pos"
    }
    dict set lut layout $layout
    dict set lut packed $packed
    dict unset lut points
    return $lut
}

# The parameter blocks of a format 5 payload RAW from byte POS, for the
# table header LUT on LAYOUT: {packed next_pos}. Each block is decoded with
# its predictor mode (the guides read the parameters before it); the codes
# must match the header's CRC-32 (error 541).
proc apexgrid::store::lut_blocks5 {path lut layout raw pos} {
    variable modes5
    variable sources5
    variable step
    variable lmin
    set enc [dict get $lut encoding]
    set modes [dict get $lut predictor]
    set params [dict get $lut params]
    set ukeys {A 1.0 S 1.0 S/V 1.0 F 1.0 pF 1e12 fF 1e15 aF 1e18}
    foreach {k mine} [list step $step lmin $lmin] {
        if {[catch {dict get $enc $k} v] || ![string is double -strict $v] || $v != $mine} {
            ::apexgrid::err 503 $path "encoding $k '$v', this reader codes $mine"
        }
    }
    set st [dict create]
    set codes [dict create]
    foreach p $params {
        if {[catch {dict get $enc code $p} code] || [llength $code] != 2 || [lindex $code 0] ni {log lin}
            || ![string is double -strict [lindex $code 1]] || !([lindex $code 1] > 0)} {
            ::apexgrid::err 503 $path "no code, or a bad one, for '$p'"
        }
        dict set codes $p $code
        dict set st $p [expr {[lindex $code 0] eq "log" ? $step * [lindex $code 1] : ""}]
    }
    if {[catch {dict get $enc ut} ut] || ![string is double -strict $ut] || !($ut > 0)} {
        ::apexgrid::err 503 $path "encoding ut '$ut' is not a thermal voltage above 0 V"
    }
    if {[dict exists $lut place]} {
        set why [::apexgrid::place::check [dict get $lut place] $layout]
        if {$why ne ""} { ::apexgrid::err 523 $path $why }
    }
    set ctx [context5 [dict create grid [dict get $lut grid] temp [dict get $lut temp] layout $layout \
        constraint [dict get $lut constraint] {*}[expr {[dict exists $lut place] ? [list place [dict get $lut place]] : {}}]] $st $ut]
    set npts [expr {[dict get $layout n3] * [dict get $layout nl]}]
    set packed [dict create]
    set done {}
    set all ""
    foreach p $params {
        if {![dict exists $modes5 $p] || [catch {dict get $modes $p} m] || $m ni [dict get $modes5 $p]} {
            ::apexgrid::err 503 $path "no predictor, or an unknown one, for '$p'"
        }
        if {[lindex $m 0] ne "planar"} {
            foreach s [concat $p [dict get $sources5 $p]] {
                if {$s ne $p && $s ni $done} { ::apexgrid::err 503 $path "the predictor of '$p' reads '$s', not decoded before it" }
                if {[dict get $st $s] eq ""} { ::apexgrid::err 503 $path "the predictor of '$p' needs log codes of '$s'" }
            }
        }
        if {[binary scan $raw @${pos}i len] != 1 || $len < 0 || $pos + 4 + $len > [string length $raw]
            || [catch {rc_decode [string range $raw $pos+4 [expr {$pos + 3 + $len}]] $npts} res]} {
            ::apexgrid::err 503 $path "payload ends inside parameter '$p'"
        }
        set guide [expr {[lindex $m 0] eq "planar" ? {} : [guide5 $p ctx]}]
        set c [predict5 0 $res $m [dict get $ctx nb] $guide]
        dict set ctx codes $p $c
        append all [binary format su* $c]
        lappend done $p
        dict set packed $p [decode $c [dict get $ukeys [dict get $lut units $p]] [dict get $codes $p]]
        set pos [expr {$pos + 4 + $len}]
    }
    if {[zlib crc32 $all] != [dict get $lut codes_crc32]} {
        ::apexgrid::err 541 $path [zlib crc32 $all] [dict get $lut codes_crc32]
    }
    # in memory in the order of lut_params, as format 4 reads them
    set packed [dict create {*}[concat {*}[lmap p $::apexgrid::lut_params { if {[dict exists $packed $p]} { list $p [dict get $packed $p] } else continue }]]]
    list $packed $pos
}

# Table LUT (read from PATH) with the prose of its sidecar PATH.prov where
# that file exists: refused (error 540) when its SHA-256 is not the
# header's provenance hash.
proc apexgrid::store::sidecar_read {path lut} {
    set side $path.prov
    if {![file isfile $side]} { return $lut }
    if {[catch {open $side rb} f]} { ::apexgrid::err 501 $side $f }
    set bytes [read $f]
    close $f
    set h [::apexgrid::cache::sha256_bytes $bytes]
    if {$h ne [dict get $lut provenance]} { ::apexgrid::err 540 $path $side $h [dict get $lut provenance] }
    foreach line [lrange [split [encoding convertfrom utf-8 $bytes] \n] 1 end] {
        if {$line eq ""} continue
        lassign $line k v
        switch $k {
            corner_lib - model_files - lbreak_provenance { dict set lut $k $v }
            constraint_provenance { dict set lut constraint provenance $v }
        }
    }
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
