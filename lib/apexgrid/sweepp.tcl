# Characterisation layer: the sweep on placed nodes (table format 5,
# place.tcl). The layout and its sweep rectangles are the reference grid's;
# each instance (one per L) has its own gate and drain B-sources, whose PWL
# tables give the placed voltage of every (VSB index, VGS index, VDS index).
# A threshold pass fixes the VGS nodes, a VDS = 0 pass the knee of each VGS
# node, then the main sweep runs the difference runs of sweep::runs.

namespace eval apexgrid::sweep {}

# PWL argument list "i0,v0, i1,v1, ..." over the index list IDX and values
# VALS, broken into continuation lines.
proc apexgrid::sweep::pwl_lines {idx vals} {
    if {[llength $vals] == 1} { lappend idx [expr {[lindex $idx 0] + 1}]; lappend vals [lindex $vals 0] }
    set out {}
    set line {}
    foreach i $idx v $vals {
        lappend line "$i,[format %.9g $v]"
        if {[llength $line] == 8} { lappend out [join $line ", "]; set line {} }
    }
    if {[llength $line]} { lappend out [join $line ", "] }
    join $out ",\n+ "
}

# The placed sweep deck of DEV at CORNER/TEMP over the rectangles SWEEPS
# ({kb imin imax jmin jmax}) with the placed axes PAX (place::prepare's:
# "kb,ml" VGS axes; "vIG,kb,ml" VDS axes when KNEE).
proc apexgrid::sweep::placed_deck {dev corner temp sweeps pax knee hd} {
    variable dvds
    variable runs
    set d [::apexgrid::device_get $dev]
    set model [dict get $d model]
    set grid [dict get $d grid]
    set inner [::apexgrid::kit::device $model inner]
    set pol [dict get $d polarity]
    set sign [expr {$pol eq "p" ? "-" : ""}]
    set bsign [expr {$pol eq "p" ? 1 : -1}]
    set dsign [expr {$pol eq "p" ? -1 : 1}]
    set nvgs [llength [dict get $grid vgs]]
    set nvds [llength [dict get $grid vds]]
    set nvsb [llength [dict get $grid vsb]]
    set vref [dict get $grid vds]
    set inst {}
    set vecs {}
    set lets {}
    set saves {}
    set checks {}
    set k 0
    foreach l [dict get $grid l] {
        set gi {}
        set gv {}
        set di {}
        set dv {}
        set hv {}
        for {set kb 0} {$kb < $nvsb} {incr kb} {
            set ax [dict get $pax $kb,$k]
            for {set ig 0} {$ig < $nvgs} {incr ig} {
                lappend gi [expr {$kb * $nvgs + $ig}]
                lappend gv [lindex $ax $ig]
                set vx [expr {$knee ? [dict get $pax v$ig,$kb,$k] : $vref}]
                for {set jd 0} {$jd < $nvds} {incr jd} {
                    lappend di [expr {($kb * $nvgs + $ig) * $nvds + $jd}]
                    lappend dv [lindex $vx $jd]
                }
                lappend hv {*}[dict get $hd $ig,$kb,$k]
            }
        }
        lappend inst "Bg$k g$k 0 V = ${sign}pwl(v(kk)*$nvgs+v(ii),\n+ [pwl_lines $gi $gv]) + v(gx)"
        # the drain: the placed VDS plus the run's multiple (v(dx)) of the
        # node's own difference step
        set ix "(v(kk)*$nvgs+v(ii))*$nvds+v(jj)"
        lappend inst "Bd$k d$k 0 V = ${sign}(pwl($ix,\n+ [pwl_lines $di $dv])\n+ + v(dx)*pwl($ix,\n+ [pwl_lines $di $hv]))"
        lappend inst [format "XM%d d%d g%d s b %s w=%.9g l=%.9g ng=%d" $k $k $k $model [dict get $d wref] $l [dict get $d ng]]
        set path "@n.xm$k.$inner"
        instance_vectors $k $path lets vecs saves
        lappend checks v(g$k) v(d$k)
        incr k
    }
    lappend checks v(b)
    lappend saves {*}$checks
    lappend vecs {*}$checks
    set cmds {}
    set files {}
    set vsbv [dict get $grid vsb]
    foreach s $sweeps {
        lassign $s kb imin imax jmin jmax
        foreach run $runs {
            lassign $run name dg dd db
            set f out_${kb}_$name.raw
            lappend cmds "alter Vk dc=$kb" \
                [format "alter Vgx dc=%.9g" [expr {$dg * $dsign * $dvds}]] \
                "alter Vdx dc=$dd" \
                [format "alter Vb dc=%.9g" [expr {$bsign * ([lindex $vsbv $kb] + $db * $dvds)}]] \
                "dc Vi $imin $imax 1 Vj $jmin $jmax 1" {*}$lets "write $f [join $vecs]"
            lappend files $f
        }
    }
    set map [dict create JOB [job_name $dev $corner $temp] MODEL $model POLARITY [string toupper $pol] \
        SECTION mos_$corner TEMP $temp WREF [format %.9g [dict get $d wref]] NG [dict get $d ng] \
        CORNERLIB [file tail [dict get $d corner_lib]] INSTANCES [join $inst \n] \
        SAVES [join [lsort -unique $saves]] SWEEPS [join $cmds \n]]
    return [dict create deck [::apexgrid::ngspice::render mos_dc_placed.sp $map] files $files]
}

# Run the placed deck of DEV over SWEEPS and return, per "kb,ml", the
# rectangle's values of every stored parameter (dict param -> list, VGS
# inner), ID's difference quotients made as sweep::derived makes them
# (one-sided in VDS on the VDS = 0 row). Every raw file is checked: variable
# and point counts, finite values, and each instance's gate, drain and bulk
# voltages against the placed ones within 1e-6 V. Returns {rects key hit}.
proc apexgrid::sweep::placed_run {dev corner temp sweeps pax knee hd force} {
    variable param_expr
    variable runs
    variable dvds
    set d [::apexgrid::device_get $dev]
    set grid [dict get $d grid]
    set job [job_name $dev $corner $temp]
    set deck [placed_deck $dev $corner $temp $sweeps $pax $knee $hd]
    set mfiles [concat [::apexgrid::kit::model_files [dict get $d model]] [list [::apexgrid::kit::spiceinit]]]
    lassign [run_cached $job [dict get $deck deck] $mfiles [dict get $deck files] $force] dir key hit
    set nl [llength [dict get $grid l]]
    set params [dict keys $param_expr]
    set np [llength $params]
    set nvar [expr {1 + $nl * $np + 2 * $nl + 1}]
    set s [expr {[dict get $d polarity] eq "p" ? -1.0 : 1.0}]
    set vsbv [dict get $grid vsb]
    set vref [dict get $grid vds]
    set files [dict get $deck files]
    set fi 0
    set rects [dict create]
    foreach sw $sweeps {
        lassign $sw kb imin imax jmin jmax
        set ni [expr {$imax - $imin + 1}]
        set want [expr {$ni * ($jmax - $jmin + 1)}]
        foreach run $runs {
            lassign $run name dg dd db
            set f [lindex $files $fi]
            incr fi
            set raw [::apexgrid::ngspice::raw_columns $job [file join $dir $f]]
            if {[llength [dict get $raw names]] != $nvar} { ::apexgrid::err 305 $job [file join $dir $f] }
            set npt [dict get $raw npoints]
            if {$npt != $want} {
                ::apexgrid::err 303 $job $npt $f $want "VSB index $kb, VGS index [expr {$imin + $npt % $ni}], VDS index [expr {$jmin + $npt / $ni}]"
            }
            set cols [dict get $raw columns]
            set bad [dict get $raw nonfinite]
            if {[llength $bad]} {
                lassign $bad row var
                ::apexgrid::err 304 $job [lindex $cols $var $row] [lindex [dict get $raw names] $var] \
                    "VSB index $kb, VGS index [expr {$imin + $row % $ni}], VDS index [expr {$jmin + $row / $ni}]"
            }
            set sg [expr {$dg * $dvds}]
            set sd [expr {$dd * $dvds}]
            set vb [expr {-$s * ([lindex $vsbv $kb] + $db * $dvds)}]
            set c [expr {1 + $nl * $np}]
            for {set ml 0} {$ml < $nl} {incr ml} {
                set gax [dict get $pax $kb,$ml]
                set eg {}
                set ed {}
                for {set jd $jmin} {$jd <= $jmax} {incr jd} {
                    for {set ig $imin} {$ig <= $imax} {incr ig} {
                        lappend eg [expr {$s * ([lindex $gax $ig] + $sg)}]
                        set vx [expr {$knee ? [dict get $pax v$ig,$kb,$ml] : $vref}]
                        lappend ed [expr {$s * ([lindex $vx $jd] + $dd * [lindex [dict get $hd $ig,$kb,$ml] $jd])}]
                    }
                }
                foreach {nm exp} [list v(g$ml) $eg v(d$ml) $ed] {
                    set row 0
                    foreach got [lindex $cols $c] e $exp {
                        if {abs($got - $e) > 1e-6} { ::apexgrid::err 307 $job $f $row $nm $got $e }
                        incr row
                    }
                    incr c
                }
                set base [expr {1 + $ml * $np}]
                if {$name eq "g"} {
                    set pi 0
                    foreach p $params {
                        if {$p ni {gm gmb}} { dict set rects $kb,$ml $p [lindex $cols [expr {$base + $pi}]] }
                        incr pi
                    }
                }
                set I($name,$kb,$ml) [lindex $cols [expr {$base + [lsearch $params id]}]]
            }
            set row 0
            foreach got [lindex $cols $c] {
                if {abs($got - $vb) > 1e-6} { ::apexgrid::err 307 $job $f $row v(b) $got $vb }
                incr row
            }
        }
        # the difference quotients of ID, the drain's with each node's own step
        for {set ml 0} {$ml < $nl} {incr ml} {
            set zero {}
            set hds {}
            for {set jd $jmin} {$jd <= $jmax} {incr jd} {
                lappend zero {*}[lrepeat $ni [expr {$jd == 0 && [lindex $vref 0] == 0}]]
                for {set ig $imin} {$ig <= $imax} {incr ig} { lappend hds [lindex [dict get $hd $ig,$kb,$ml] $jd] }
            }
            set runsI [dict create]
            foreach run $runs { dict set runsI [lindex $run 0] $I([lindex $run 0],$kb,$ml) }
            dict for {p v} [quotients $runsI $zero $hds] { dict set rects $kb,$ml $p $v }
            dict set rects $kb,$ml rect [list $imin $ni $jmin]
        }
    }
    list $rects $key $hit
}

# The packed vectors (LAYOUT order: L outermost, rows r = jd + nvds kb, each
# row's stored interval) of the rectangles RECTS of placed_run.
proc apexgrid::sweep::placed_pack {layout rects} {
    set nvds [dict get $layout nvds]
    set out [dict create]
    foreach p $::apexgrid::lut_params {
        set all {}
        for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
            set r 0
            foreach lo [dict get $layout lo] hi [dict get $layout hi] {
                if {$lo >= 0} {
                    set kb [expr {$r / $nvds}]
                    lassign [dict get $rects $kb,$ml rect] imin ni jmin
                    set o [expr {($r % $nvds - $jmin) * $ni + $lo - $imin}]
                    lappend all {*}[lrange [dict get $rects $kb,$ml $p] $o [expr {$o + $hi - $lo}]]
                }
                incr r
            }
        }
        dict set out $p $all
    }
    return $out
}

# VT of every (VSB, L) plane of DEV at CORNER/TEMP (list, index kb + nvsb
# ml): on a 10 mV VGS sweep at one VDS valid at every VSB of the grid
# (0.3 VDS rating, or less where the VDB rating needs), the VGS past the
# peak of gm/ID where gm/ID falls to half the peak (linear between sweep
# points); the last valid VGS where it does not fall that far. Returns
# {vt vds_vt}.
proc apexgrid::sweep::vt_pass {dev corner temp force} {
    set d [::apexgrid::device_get $dev]
    set model [dict get $d model]
    set grid [dict get $d grid]
    set cons [::apexgrid::device_constraint $dev]
    set gref [dict get $grid vgs]
    set vsbv [dict get $grid vsb]
    set vdbmax [lindex [dict get $cons vdb] 1]
    set vvt [expr {0.3 * [::apexgrid::kit::fact $model vds_max]}]
    if {$vdbmax ne ""} { set vvt [expr {min($vvt, $vdbmax - [lindex $vsbv end])}] }
    set vvt [expr {double([format %.3g $vvt])}]
    set a [lindex $gref 0]
    set b [lindex $gref end]
    set n [expr {int(round(($b - $a) / 0.01))}]
    set dense {}
    for {set i 0} {$i <= $n} {incr i} { lappend dense [expr {double([format %.6g [expr {$a + ($b - $a) * $i / $n}]])}] }
    set tmp ${dev}__vt
    ::apexgrid::define_device $tmp -model $model -wref [dict get $d wref] -ng [dict get $d ng]
    ::apexgrid::device_set $tmp grid [dict create vgs $dense vds [list $vvt] vsb $vsbv l [dict get $grid l]]
    ::apexgrid::device_set $tmp constraint [dict replace $cons extra_point 0]
    set fl [expr {$force ? "-force" : ""}]
    try {
        ::apexgrid::char_lut $tmp -corner $corner -temp $temp {*}$fl
        set lut [::apexgrid::lut_get $tmp $corner $temp]
    } finally {
        array unset ::apexgrid::luts [list $tmp *]
        dict unset ::apexgrid::devices $tmp
    }
    set layout [dict get $lut layout]
    set out {}
    set idv [dict create]
    for {set ml 0} {$ml < [llength [dict get $grid l]]} {incr ml} {
        for {set kb 0} {$kb < [llength $vsbv]} {incr kb} {
            set lo [lindex [dict get $layout lo] $kb]
            set hi [lindex [dict get $layout hi] $kb]
            if {$lo < 0} { lappend out [lindex $gref end]; continue }
            set rs {}
            set ids {}
            for {set ig $lo} {$ig <= $hi} {incr ig} {
                set x [::apexgrid::igrid::index $layout $ig 0 $kb $ml]
                set id [lindex [dict get $lut packed id] $x]
                lappend ids $id
                lappend rs [expr {$id > 0 ? [lindex [dict get $lut packed gm] $x] / $id : 0.0}]
            }
            dict set idv $kb,$ml [list [lrange $dense $lo $hi] $ids]
            set pk 0
            set rmax -1.0
            set k 0
            foreach r $rs { if {$r > $rmax} { set rmax $r; set pk $k }; incr k }
            set vt [lindex $dense $hi]
            for {set k [expr {$pk + 1}]} {$k < [llength $rs]} {incr k} {
                set r1 [lindex $rs $k]
                if {$r1 < 0.5 * $rmax} {
                    set r0 [lindex $rs $k-1]
                    set v0 [lindex $dense [expr {$lo + $k - 1}]]
                    set v1 [lindex $dense [expr {$lo + $k}]]
                    set vt [expr {$v0 + ($v1 - $v0) * ($r0 - 0.5 * $rmax) / ($r0 - $r1)}]
                    break
                }
            }
            lappend out [format %.4f $vt]
        }
    }
    list $out $vvt $idv
}

# The drain difference step of every node of placed axes PAX (dict
# "ig,kb,ml" -> list over VDS index): 1 mV at VDS = 0; elsewhere
# sqrt(1e-11 A / ID) mV within 1..20 mV, ID the threshold pass's current at
# the node's VGS (IDV, vt_pass), so that the solver's absolute noise in ID
# (a few 1e-21 A) stays far under the second difference gdx in weak
# inversion, and at most UT/4 exp(VDS/(8 UT)), so that the truncation error
# stays small where the triode term bends (VDS of a few UT).
proc apexgrid::sweep::drain_steps {layout grid pax knee idv T} {
    variable dvds
    set vref [dict get $grid vds]
    set nvgs [llength [dict get $grid vgs]]
    set out [dict create]
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        for {set kb 0} {$kb < [dict get $layout nvsb]} {incr kb} {
            set gv [dict get $pax $kb,$ml]
            if {[dict exists $idv $kb,$ml]} { lassign [dict get $idv $kb,$ml] xs ys } else { set xs {}; set ys {} }
            for {set ig 0} {$ig < $nvgs} {incr ig} {
                set id [interp_ln [lindex $gv $ig] $xs $ys]
                set hn [expr {$id > 0 ? min(0.02, max($dvds, $dvds * sqrt(1e-11 / $id))) : 0.02}]
                set vx [expr {$knee ? [dict get $pax v$ig,$kb,$ml] : $vref}]
                dict set out $ig,$kb,$ml [lmap v $vx {
                    expr {$v == 0 ? $dvds : max($dvds, min($hn, 0.25 * $T * exp($v / (8.0 * $T))))}
                }]
            }
        }
    }
    return $out
}

# ln-linear interpolation of Y (positive) over increasing X at x, clamped
# to the ends; 0 with no data.
proc apexgrid::sweep::interp_ln {x xs ys} {
    if {![llength $xs]} { return 0.0 }
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    set i [::apexgrid::interp::bracket $xs $x]
    set a [lindex $ys $i]
    set b [lindex $ys $i+1]
    set t [expr {($x - [lindex $xs $i]) / ([lindex $xs $i+1] - [lindex $xs $i])}]
    if {$a > 0 && $b > 0} { return [expr {exp((1 - $t) * log($a) + $t * log($b))}] }
    expr {(1 - $t) * $a + $t * $b}
}

# Characterise placed DEV (define_grid -place) at CORNER/TEMP: the VT pass
# and VGS axes, with knee VDS the VDS = 0 pass (its gds and gmx, quantised to
# the codes the file keeps, fix each VGS node's VDS axis, and are the values
# stored there, so a reader finds the same axes), then the main sweep.
# Returns {packed place pax key hit simulated}.
proc apexgrid::sweep::char_placed {dev corner temp layout sweeps force} {
    set d [::apexgrid::device_get $dev]
    set axes [dict get $d place]
    set place [dict create]
    set lut [dict create layout $layout grid [dict get $d grid] temp $temp]
    set idv [dict create]
    if {"vgs" in $axes} {
        lassign [vt_pass $dev $corner $temp $force] vt vvt idv
        dict set place vgs [dict merge $::apexgrid::place::vgs_defaults [dict create vds_vt $vvt vt $vt]]
    }
    set T [::apexgrid::place::ut $lut]
    dict set lut place $place
    set pax [dict get [::apexgrid::place::prepare $lut] pax]
    set knee [expr {"vds" in $axes}]
    set hits {}
    set keys {}
    if {$knee} {
        set s0 [lmap s $sweeps { lreplace $s 3 4 0 0 }]
        lassign [placed_run $dev $corner $temp $s0 $pax 0 [drain_steps $layout [dict get $d grid] $pax 0 {} $T] $force] r0 k0 h0
        lappend keys $k0
        lappend hits $h0
        # gds and gmx at VDS = 0 as the file will hold them
        set p0 [placed_pack0 $layout $r0]
        set vdp [dict merge $::apexgrid::place::vds_defaults [dict create codes [list gds [::apexgrid::store::param_code gds] gmx [::apexgrid::store::param_code gmx]]]]
        dict set place vds $vdp
        set q [dict create]
        foreach p {gds gmx} {
            dict set q $p [::apexgrid::store::roundtrip $p [dict get $p0 $p]]
        }
        set lk [dict create layout $layout grid [dict get $d grid] temp $temp place $place \
            packed [dict create gds [placed_spread $layout [dict get $q gds]] gmx [placed_spread $layout [dict get $q gmx]]]]
        set pax [dict get [::apexgrid::place::prepare $lk] pax]
    }
    lassign [placed_run $dev $corner $temp $sweeps $pax $knee [drain_steps $layout [dict get $d grid] $pax $knee $idv $T] $force] rects key hit
    lappend keys $key
    lappend hits $hit
    set packed [placed_pack $layout $rects]
    if {$knee} {
        # the VDS = 0 points keep the values the axes were made from
        foreach p {gds gmx} {
            set v [dict get $packed $p]
            foreach x [placed_zero_index $layout] y [dict get $q $p] { lset v $x $y }
            dict set packed $p $v
        }
    }
    dict create packed $packed place $place pax $pax key [::apexgrid::cache::sha256_text [join $keys]] hit [expr {"0" ni $hits}]
}

# Packed indices (LAYOUT) of the VDS = 0 points, in packed order.
proc apexgrid::sweep::placed_zero_index {layout} {
    set nvds [dict get $layout nvds]
    set out {}
    set x 0
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        foreach lo [dict get $layout lo] hi [dict get $layout hi] {
            if {$lo >= 0} {
                if {$r % $nvds == 0} {
                    for {set i $lo} {$i <= $hi} {incr i} { lappend out [expr {$x + $i - $lo}] }
                }
                incr x [expr {$hi - $lo + 1}]
            }
            incr r
        }
    }
    return $out
}

# gds and gmx of the VDS = 0 points of the rectangles R0 (VDS = 0 pass),
# in the order of placed_zero_index.
proc apexgrid::sweep::placed_pack0 {layout r0} {
    set nvds [dict get $layout nvds]
    set out [dict create gds {} gmx {}]
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        foreach lo [dict get $layout lo] hi [dict get $layout hi] {
            if {$lo >= 0 && $r % $nvds == 0} {
                set kb [expr {$r / $nvds}]
                lassign [dict get $r0 $kb,$ml rect] imin ni jmin
                foreach p {gds gmx} {
                    dict lappend out $p {*}[lrange [dict get $r0 $kb,$ml $p] [expr {$lo - $imin}] [expr {$hi - $imin}]]
                }
            }
            incr r
        }
    }
    return $out
}

# A packed vector of LAYOUT holding VALS at the VDS = 0 points (in the order
# of placed_zero_index) and 0 elsewhere.
proc apexgrid::sweep::placed_spread {layout vals} {
    set n [expr {[dict get $layout n3] * [dict get $layout nl]}]
    set v [lrepeat $n 0.0]
    foreach x [placed_zero_index $layout] y $vals { lset v $x $y }
    return $v
}
