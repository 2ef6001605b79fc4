# Store layer: placed nodes (table format 5). The grid's vectors stay the
# reference axes: the incomplete-grid layout, its offset array and
# equations (1)-(14) of ../shared/seeds/000 are computed on them, unchanged.
# A placement moves the voltages of the stored points without moving their
# indices:
#  - VGS ("vt"): in each (VSB, L) plane the nodes from the first to the last
#    VGS node the rating keeps at that VSB (equations (7)-(8) on the
#    reference axis) are spread over the same span with the density
#    lam sech((VGS - VT)/width) + (1 - lam) uniform, VT one number per
#    plane; the stored nodes past the rating (the edge fix) keep their
#    reference voltages.
#  - VDS ("knee"): every VGS node of a plane gets its own VDS nodes, from 0
#    to the last VDS node the rating keeps at that VSB, uniform in
#    w(v) = lam a(v) + (1 - lam) ln(1 + v/c0)/ln(1 + top/c0), a the
#    normalised asinh((v - Vk)/(beta Vk)); Vk = x/(1 + x/asat) + kut UT,
#    asat growing as L past lsat (velocity saturation sets in over a length),
#    x = gds/gmx at the node's VDS = 0 point (as stored: the file's codes),
#    so the nodes follow the triode-saturation knee and cost no bytes.
# The rating thus cuts a placed row where it cuts the reference row: the
# same indices are valid, only their voltages move inside the valid span.

namespace eval apexgrid::place {
    # default placement parameters (a table's own are in its header)
    variable vgs_defaults {lam 0.5 width 0.25}
    variable vds_defaults {kut 3.0 beta 0.4 lam 0.45 c0 0.515 asat 1.0 lsat 2e-6 vkmin 0.03 vkmax 3.0}
}

# asinh (Tcl's expr has none).
proc apexgrid::place::asinh {x} {
    if {$x < 0} { return [expr {-log(-$x + sqrt($x * $x + 1.0))}] }
    expr {log($x + sqrt($x * $x + 1.0))}
}

# Last reference VGS index the rating keeps in any row of VSB index KB of
# LAYOUT (-1 when the plane has no valid row).
proc apexgrid::place::vgs_last {layout kb} {
    set nvds [dict get $layout nvds]
    set h -1
    foreach v [lrange [dict get $layout vhi] [expr {$nvds * $kb}] [expr {$nvds * ($kb + 1) - 1}]] {
        if {$v > $h} { set h $v }
    }
    return $h
}

# Last VDS index valid at VSB index KB (-1 when none).
proc apexgrid::place::vds_last {layout kb} {
    set nvds [dict get $layout nvds]
    set h -1
    for {set jd 0} {$jd < $nvds} {incr jd} {
        if {[lindex [dict get $layout vlo] [expr {$jd + $nvds * $kb}]] >= 0} { set h $jd }
    }
    return $h
}

# The placed VGS axis of one plane: reference axis GREF, nodes 0..LAST
# spread over [gref(0), gref(LAST)] by the density around VT (PARAMS lam,
# width), the rest as they are.
proc apexgrid::place::vgs_axis {gref last vt params} {
    if {$last < 2} { return $gref }
    set lam [dict get $params lam]
    set wd [dict get $params width]
    set a [lindex $gref 0]
    set b [lindex $gref $last]
    # W(v): lam (gd(v) - gd(a))/(gd(b) - gd(a)) + (1 - lam)(v - a)/(b - a),
    # gd the Gudermannian (the integral of sech)
    set ga [expr {atan(tanh(0.5 * ($a - $vt) / $wd))}]
    set gb [expr {atan(tanh(0.5 * ($b - $vt) / $wd))}]
    spread_vgs $gref $last [dict create lam $lam wd $wd vt $vt ga $ga gb $gb]
}

# Nodes 0..LAST of the axis REF spread over [ref(0), ref(LAST)] uniformly
# in a monotone warp W: node k solves W(v) = k/LAST by Newton, kept inside
# its bracket by bisection. One loop, made into a proc per warp (spread_vgs,
# spread_vds) with W, W' and their shared term z written in, so each
# compiles in full: ENV names the warp's constants; W and W' are in m, z,
# a = ref(0) and b = ref(LAST). The nodes past LAST stay as they are.
# (csrc/mosquery.c solves the knee axis the same way.)
apply {{} {
    set body {
        dict with env {}
        set a [lindex $ref 0]
        set b [lindex $ref $last]
        set out [list $a]
        set v $a
        for {set k 1} {$k < $last} {incr k} {
            set u [expr {double($k) / $last}]
            set lo $v
            set hi $b
            set m [expr {$v + ($b - $v) / ($last - $k + 1)}]
            for {set it 0} {$it < 100} {incr it} {
                set z [expr {@Z@}]
                set w [expr {@W@ - $u}]
                if {$w < 0} { set lo $m } else { set hi $m }
                set dw [expr {@DW@}]
                set n [expr {$m - $w / $dw}]
                if {$n <= $lo || $n >= $hi} { set n [expr {0.5 * ($lo + $hi)}] }
                if {abs($n - $m) < 1e-14 || $hi - $lo < 1e-14} { set m $n; break }
                set m $n
            }
            set v $m
            lappend out $v
        }
        lappend out $b
        concat $out [lrange $ref [expr {$last + 1}] end]
    }
    proc ::apexgrid::place::spread_vgs {ref last env} [string map {
        @Z@ {$m - $vt}
        @W@ {$lam * (atan(tanh(0.5 * $z / $wd)) - $ga) / ($gb - $ga) + (1.0 - $lam) * ($m - $a) / ($b - $a)}
        @DW@ {$lam * 0.5 / ($wd * cosh($z / $wd)) / ($gb - $ga) + (1.0 - $lam) / ($b - $a)}
    } $body]
    proc ::apexgrid::place::spread_vds {ref last env} [string map {
        @Z@ {($m - $vk) / $dl}
        @W@ {$lam * (log($z + sqrt($z * $z + 1.0)) - $a0) / ($a1 - $a0) + (1.0 - $lam) * log(1.0 + $m / $c0) / $lb}
        @DW@ {$lam / ($a1 - $a0) / ($dl * sqrt(1.0 + $z * $z)) + (1.0 - $lam) / (($c0 + $m) * $lb)}
    } $body]
}}

# Knee voltage of a VGS node from gds and gmx at its VDS = 0 point (T the
# thermal voltage): x = gds/gmx (n UT in weak inversion, about VGS - VT in
# strong), softly saturated at asat, plus kut UT, within [vkmin, vkmax].
proc apexgrid::place::knee_vk {gds gmx T params {l 0}} {
    dict with params {}
    if {$gds > 0 && $gmx > 0} {
        set x [expr {$gds / $gmx}]
    } else {
        set x $vkmax
    }
    # with lsat: velocity saturation sets in over a length, asat grows with L
    if {[info exists lsat]} { set asat [expr {$asat * max(1.0, $l / $lsat)}] }
    set x [expr {$x / (1.0 + $x / $asat) + $kut * $T}]
    expr {min($vkmax, max($vkmin, $x))}
}

# The VDS nodes of one row: reference axis VREF, nodes 0..LAST uniform in
# the knee warp around VK on [0, vref(LAST)] (PARAMS), the rest as they are.
proc apexgrid::place::vds_axis {vref last vk params} {
    if {$last < 2} { return $vref }
    dict with params {}
    set top [lindex $vref $last]
    set dl [expr {$beta * $vk}]
    set a0 [asinh [expr {-$vk / $dl}]]
    set a1 [asinh [expr {($top - $vk) / $dl}]]
    set lb [expr {log(1.0 + $top / $c0)}]
    spread_vds $vref $last [dict create lam $lam vk $vk dl $dl a0 $a0 a1 $a1 c0 $c0 lb $lb]
}

# d(VDS node)/d(ln Vk) for every node of vds_axis (0 for the unplaced ones),
# by central differences in Vk.
proc apexgrid::place::vds_axis_dlnvk {vref last vk params} {
    set e [expr {1e-4 * $vk}]
    set p [vds_axis $vref $last [expr {$vk + $e}] $params]
    set m [vds_axis $vref $last [expr {$vk - $e}] $params]
    lmap a $p b $m { expr {($a - $b) / (2.0 * $e) * $vk} }
}

# Thermal voltage of table LUT.
proc apexgrid::place::ut {lut} {
    expr {8.617333262e-5 * ([dict get $lut temp] + 273.15)}
}

# LUT with its placed axes worked out (key pax, kept in memory only): per
# plane "kb,ml" the VGS axis; with knee VDS, per node "ig,kb,ml" the VDS
# axis, ln Vk and d(VDS node)/d(ln Vk). Needs the packed gds and gmx (their
# VDS = 0 points) for knee VDS. A table without placement is returned as it
# is; one that has them as well.
proc apexgrid::place::prepare {lut} {
    if {![dict exists $lut place] || [dict exists $lut pax]} { return $lut }
    set layout [dict get $lut layout]
    set grid [dict get $lut grid]
    set pl [dict get $lut place]
    set nvsb [dict get $layout nvsb]
    set nl [dict get $layout nl]
    set nvgs [dict get $layout nvgs]
    set gref [dict get $grid vgs]
    set vref [dict get $grid vds]
    set pax [dict create]
    for {set ml 0} {$ml < $nl} {incr ml} {
        for {set kb 0} {$kb < $nvsb} {incr kb} {
            if {[dict exists $pl vgs]} {
                set vgp [dict get $pl vgs]
                set vt [lindex [dict get $vgp vt] [expr {$kb + $nvsb * $ml}]]
                dict set pax $kb,$ml [vgs_axis $gref [vgs_last $layout $kb] $vt $vgp]
            } else {
                dict set pax $kb,$ml $gref
            }
        }
    }
    if {[dict exists $pl vds]} {
        set vdp [dict get $pl vds]
        set T [ut $lut]
        for {set ml 0} {$ml < $nl} {incr ml} {
            for {set kb 0} {$kb < $nvsb} {incr kb} {
                set jl [vds_last $layout $kb]
                set lastvk ""
                for {set ig 0} {$ig < $nvgs} {incr ig} {
                    set x [::apexgrid::igrid::index $layout $ig 0 $kb $ml]
                    if {$x >= 0} {
                        set vk [knee_vk [lindex [dict get $lut packed gds] $x] [lindex [dict get $lut packed gmx] $x] $T $vdp [lindex [dict get $grid l] $ml]]
                        set lastvk $vk
                    } else {
                        set vk [expr {$lastvk eq "" ? [dict get $vdp vkmax] : $lastvk}]
                    }
                    dict set pax v$ig,$kb,$ml [vds_axis $vref $jl $vk $vdp]
                    dict set pax d$ig,$kb,$ml [vds_axis_dlnvk $vref $jl $vk $vdp]
                    dict set pax k$ig,$kb,$ml [expr {log($vk)}]
                }
            }
        }
    }
    dict set lut pax $pax
    return $lut
}

# The VGS axis of plane (KB, ML) of LUT (the grid's own when unplaced).
proc apexgrid::place::plane_vgs {lut kb ml} {
    if {![dict exists $lut pax]} { return [dict get $lut grid vgs] }
    dict get $lut pax $kb,$ml
}

# The VDS axis of VGS node IG of plane (KB, ML).
proc apexgrid::place::row_vds {lut ig kb ml} {
    if {![dict exists $lut pax] || ![dict exists $lut pax v$ig,$kb,$ml]} { return [dict get $lut grid vds] }
    dict get $lut pax v$ig,$kb,$ml
}

# Does LUT place its VDS nodes per VGS node?
proc apexgrid::place::knee {lut} {
    expr {[dict exists $lut place] && [dict exists $lut place vds]}
}

# VGS of every stored point of LUT in packed order (needs no table values).
proc apexgrid::place::vgs_coords {lut} {
    set lut [prepare_vgs $lut]
    set layout [dict get $lut layout]
    set nvds [dict get $layout nvds]
    set out {}
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        foreach lo [dict get $layout lo] hi [dict get $layout hi] {
            if {$lo >= 0} { lappend out {*}[lrange [plane_vgs $lut [expr {$r / $nvds}] $ml] $lo $hi] }
            incr r
        }
    }
    return $out
}

# LUT with the VGS axes only (knee VDS axes need table values).
proc apexgrid::place::prepare_vgs {lut} {
    if {![dict exists $lut place] || [dict exists $lut pax]} { return $lut }
    set pl [dict get $lut place]
    dict unset pl vds
    dict set lut place $pl
    prepare $lut
}

# VGS and VDS of every stored point of LUT in packed order: dict {vgs LIST
# vds LIST}. Knee VDS axes need the packed gds and gmx.
proc apexgrid::place::coords {lut} {
    set lut [prepare $lut]
    set layout [dict get $lut layout]
    set nvds [dict get $layout nvds]
    set gs {}
    set ds {}
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        foreach lo [dict get $layout lo] hi [dict get $layout hi] {
            if {$lo >= 0} {
                set kb [expr {$r / $nvds}]
                set jd [expr {$r % $nvds}]
                set gv [plane_vgs $lut $kb $ml]
                for {set ig $lo} {$ig <= $hi} {incr ig} {
                    lappend gs [lindex $gv $ig]
                    lappend ds [lindex [row_vds $lut $ig $kb $ml] $jd]
                }
            }
            incr r
        }
    }
    dict create vgs $gs vds $ds
}

# Why the place dict PLACE cannot be a placement of a table with LAYOUT
# ("" when it can): known axes, every parameter a number, one VT per (VSB,
# L) plane, gds and gmx codes for knee VDS.
proc apexgrid::place::check {place layout} {
    if {[catch {dict size $place}]} { return "not a dict" }
    dict for {a d} $place {
        if {$a ni {vgs vds}} { return "unknown axis '$a'" }
        if {[catch {dict size $d}]} { return "$a: not a dict" }
        set need [expr {$a eq "vgs" ? {lam width vds_vt vt} : {kut beta lam c0 asat vkmin vkmax codes}}]
        foreach k $need {
            if {![dict exists $d $k]} { return "$a lacks $k" }
        }
        dict for {k v} $d {
            if {$k in {vt codes}} continue
            if {![string is double -strict $v]} { return "$a $k '$v' is not a number" }
        }
    }
    if {[dict exists $place vgs]} {
        set vt [dict get $place vgs vt]
        set n [expr {[dict get $layout nvsb] * [dict get $layout nl]}]
        if {[catch {llength $vt} m] || $m != $n} { return "vgs holds [expr {[catch {llength $vt} m] ? 0 : $m}] VT values for $n (VSB, L) planes" }
        foreach v $vt { if {![string is double -strict $v]} { return "VT '$v' is not a number" } }
    }
    if {[dict exists $place vds]} {
        set c [dict get $place vds codes]
        if {[catch {dict get $c gds}] || [catch {dict get $c gmx}]} { return "vds codes lack gds or gmx" }
    }
    return ""
}
