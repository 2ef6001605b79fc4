# Query layer: interpolation on placed nodes (table format 5, place.tcl).
# Each (VSB, L) plane has its own VGS nodes; with knee-placed VDS each VGS
# node has its own VDS nodes, so the plane is a curved mesh: lines of equal
# VDS index u run across VGS with VDS = Y_u(Vk(VGS)). Along VGS a quantity
# is interpolated on its u-line with the path slope d/dVGS + P d/dVDS
# (P = dY_u/dVGS, from ln Vk, which is pchip along VGS), giving its value at
# the query's VGS on the query's own VDS nodes Y_u(Vk(vgs)); then along VDS
# as on an unplaced table. Without knee VDS, P = 0 and this is query::plane
# on the plane's VGS nodes. ln gds along VDS is the free cubic Hermite where
# the cell carries current (its smaller ID above 1e-14 A at the reference
# width: the stored slopes are exact there, and the limiter would flatten
# the real rise of gds near the VDS rating), the limited one below.

namespace eval apexgrid::query {
    variable gds_free_imin 1e-14
}

# LUT (placed) with its axes (place::prepare) and the ln Vk slopes along
# VGS (key kslope); query::prepare adds the EKV specific current of every
# u-line.
proc apexgrid::query::prepare_placed {lut} {
    set lut [::apexgrid::place::prepare $lut]
    set layout [dict get $lut layout]
    set nvgs [dict get $layout nvgs]
    set nvsb [dict get $layout nvsb]
    set knee [::apexgrid::place::knee $lut]
    set pax [dict get $lut pax]
    set ks [dict create]
    if {$knee} {
        for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
            for {set kb 0} {$kb < $nvsb} {incr kb} {
                set gv [dict get $pax $kb,$ml]
                for {set ig 0} {$ig < $nvgs} {incr ig} {
                    set xa [expr {$ig > 0 ? [lindex $gv $ig-1] : ""}]
                    set ya [expr {$ig > 0 ? [dict get $pax k[expr {$ig - 1}],$kb,$ml] : ""}]
                    set xc [expr {$ig < $nvgs - 1 ? [lindex $gv $ig+1] : ""}]
                    set yc [expr {$ig < $nvgs - 1 ? [dict get $pax k[expr {$ig + 1}],$kb,$ml] : ""}]
                    dict set ks $ig,$kb,$ml [::apexgrid::interp::pslope $xa $ya [lindex $gv $ig] [dict get $pax k$ig,$kb,$ml] $xc $yc]
                }
            }
        }
    }
    dict set lut kslope $ks
    return $lut
}

# Is index point (ig, jd, kb) of LAYOUT valid (equations (7)-(10) on the
# reference axes, which a placement keeps)?
proc apexgrid::query::ivalid {layout ig jd kb} {
    set nvds [dict get $layout nvds]
    if {$jd < 0 || $jd >= $nvds || $kb < 0 || $kb >= [dict get $layout nvsb]} { return 0 }
    set r [expr {$jd + $nvds * $kb}]
    set lo [lindex [dict get $layout vlo] $r]
    expr {$lo >= 0 && $ig >= $lo && $ig <= [lindex [dict get $layout vhi] $r]}
}

# Node (ig, jd, kb, ml) of a placed table as tnode gives it, at the node's
# own VDS, with two more entries: Sdd = dSd/dVDS (0 at VDS = 0) and P, the
# VGS slope of the node's VDS along its u-line (0 without knee VDS). At VDS
# = 0, B is gdsb/gds where the file holds gdsb.
proc apexgrid::query::tnode_p {lut ig jd kb ml T} {
    set layout [dict get $lut layout]
    set nvgs [dict get $layout nvgs]
    set nvds [dict get $layout nvds]
    if {$ig < 0 || $ig >= $nvgs || $jd < 0 || $jd >= $nvds || $kb < 0 || $kb >= [dict get $layout nvsb]} { return "" }
    set r [expr {$jd + $nvds * $kb}]
    set lo [lindex [dict get $layout lo] $r]
    if {$lo < 0 || $ig < $lo || $ig > [lindex [dict get $layout hi] $r]} { return "" }
    set x [expr {$ig + $nvgs * $r + [lindex [dict get $layout os] $r] + $ml * [dict get $layout n3]}]
    set packed [dict get $lut packed]
    foreach p {id gm gds gmb cgg cgd cdd gmx gdx} { set $p [lindex [dict get $packed $p] $x] }
    foreach p {gmg gdsb} { set $p [expr {[dict exists $packed $p] ? [lindex [dict get $packed $p] $x] : ""}] }
    set pax [dict get $lut pax]
    if {[dict exists $pax v$ig,$kb,$ml]} {
        set vds [lindex [dict get $pax v$ig,$kb,$ml] $jd]
        set P [expr {[lindex [dict get $pax d$ig,$kb,$ml] $jd] * [dict get $lut kslope $ig,$kb,$ml]}]
    } else {
        set vds [lindex [dict get $lut grid vds] $jd]
        set P 0.0
    }
    if {$vds > 0} {
        set e [expr {exp(-$vds / $T)}]
        set n [expr {1.0 - $e}]
        set F [expr {log($id / $n)}]
        set R [expr {$gm / $id}]
        set Sd [expr {$gds / $id - $e / ($T * $n)}]
        set B [expr {-$gmb / $id}]
        set Sx [expr {($gmx - $gds * $R) / $id}]
        set Rv $Sx
        set Rg [expr {$gmg eq "" ? "" : $gmg / $id - $R * $R}]
        set Sdd [expr {$gdx / $id - ($gds / $id) ** 2 + $e / ($T * $n) ** 2}]
    } else {
        set Rg ""
        set F [expr {log($gds * $T)}]
        set R [expr {$gmx / $gds}]
        set Sd [expr {0.5 * $gdx / $gds + 0.5 / $T}]
        set B [expr {$gdsb ne "" && $gds > 0 ? $gdsb / $gds : ""}]
        set Sx ""
        set Rv ""
        set Sdd 0.0
    }
    list $F $R $Sd $gds $cgg $cgd $cdd $B $Sx $Rv $gmx $gdx $Rg $gdsb $Sdd $P $vds
}

# The query's VDS nodes on plane (KB, ML) at VGS in bracket I of the
# plane's VGS axis: {nodes P} with P the VGS slope of each node (0 without
# knee VDS).
proc apexgrid::query::qnodes {lut kb ml i vgs} {
    set vref [dict get $lut grid vds]
    if {![::apexgrid::place::knee $lut]} { return [list $vref [lrepeat [llength $vref] 0.0]] }
    set gv [dict get $lut pax $kb,$ml]
    set i1 [expr {$i + 1}]
    lassign [::apexgrid::interp::hermite_d [lindex $gv $i] [lindex $gv $i1] \
        [dict get $lut pax k$i,$kb,$ml] [dict get $lut pax k$i1,$kb,$ml] \
        [dict get $lut kslope $i,$kb,$ml] [dict get $lut kslope $i1,$kb,$ml] $vgs] lc dlc
    set vk [expr {exp($lc)}]
    set vdp [dict get $lut place vds]
    set last [::apexgrid::place::vds_last [dict get $lut layout] $kb]
    set ys [::apexgrid::place::vds_axis $vref $last $vk $vdp]
    set ds [::apexgrid::place::vds_axis_dlnvk $vref $last $vk $vdp]
    list $ys [lmap d $ds { expr {$d * $dlc} }]
}

# Interpolate on placed plane (kb, ml) at (vgs, vds): {F R gds cgg cgd cdd
# B gsp i j} (i, j the cell's VGS and VDS index), "" when a cell corner is
# missing or VGS is off the plane's axis. See the file comment; ETA as in
# query::plane.
proc apexgrid::query::plane_p {lut kb ml vgs vds T {eta 0.0}} {
    set gv [::apexgrid::place::plane_vgs $lut $kb $ml]
    if {$vgs < [lindex $gv 0] - 1e-12 || $vgs > [lindex $gv end] + 1e-12} { return "" }
    set i [::apexgrid::interp::bracket $gv $vgs]
    set xs [::apexgrid::interp::stencil $gv $i]
    set x0 [lindex $gv $i]
    set x1 [lindex $gv [expr {$i + 1}]]
    set h [expr {$x1 - $x0}]
    lassign [qnodes $lut $kb $ml $i $vgs] yq Pq
    set j [::apexgrid::interp::bracket $yq $vds]
    set ys [::apexgrid::interp::stencil $yq $j]
    for {set b -1} {$b <= 2} {incr b} {
        for {set a -1} {$a <= 2} {incr a} {
            set t($a,$b) [tnode_p $lut [expr {$i + $a}] [expr {$j + $b}] $kb $ml $T]
        }
    }
    foreach c {0,0 1,0 0,1 1,1} { if {$t($c) eq ""} { return "" } }
    set logg 1
    foreach c {0,0 1,0 0,1 1,1} { if {!([lindex $t($c) 3] > 0)} { set logg 0 } }
    set nvds [llength [dict get $lut grid vds]]
    set nr [expr {$nvds * [llength [dict get $lut grid vsb]]}]
    foreach b {0 1} {
        lassign $t(0,$b) F0 R0 S0 g0 - - - - Sx0 Rv0 gx0 gv0 Rg0 - Sdd0 P0
        lassign $t(1,$b) F1 R1 S1 g1 - - - - Sx1 Rv1 gx1 gv1 Rg1 - Sdd1 P1
        set Pb [lindex $Pq [expr {$j + $b}]]
        # path slopes along the u-line
        set Fp0 [expr {$R0 + $S0 * $P0}]
        set Fp1 [expr {$R1 + $S1 * $P1}]
        set IS [lindex [dict get $lut ekv] [expr {$j + $b + $nvds * $kb + $nr * $ml}]]
        set Re ""
        if {$IS > 0 && $Fp0 > 0 && $Fp1 > 0} {
            lassign [::apexgrid::interp::ekv_hermite $x0 $x1 $F0 $F1 $Fp0 $Fp1 $IS $vgs] Fq($b) Re
        } else {
            set Fq($b) [::apexgrid::interp::hermite $x0 $x1 $F0 $F1 $Fp0 $Fp1 $vgs]
        }
        if {$Sx0 ne "" && $Sx1 ne ""} {
            set Sq($b) [::apexgrid::interp::hermite_free $x0 $x1 $S0 $S1 \
                [expr {$Sx0 + $Sdd0 * $P0}] [expr {$Sx1 + $Sdd1 * $P1}] $vgs]
        } else {
            set Sq($b) [row_cubic t $b 2 $xs $vgs]
        }
        if {$logg} {
            set Gq($b) [::apexgrid::interp::hermite $x0 $x1 [expr {log($g0)}] [expr {log($g1)}] \
                [expr {($gx0 + $gv0 * $P0) / $g0}] [expr {($gx1 + $gv1 * $P1) / $g1}] $vgs]
            for {set a -1} {$a <= 2} {incr a} {
                set gl($a) [expr {$t($a,$b) ne "" && [lindex $t($a,$b) 3] > 0 ? [lindex $t($a,$b) 11] / [lindex $t($a,$b) 3] : ""}]
            }
            set Gvq($b) [::apexgrid::interp::cubic4 $xs [list $gl(-1) $gl(0) $gl(1) $gl(2)] $vgs]
        } else {
            set Gq($b) [::apexgrid::interp::hermite_free $x0 $x1 $g0 $g1 [expr {$gx0 + $gv0 * $P0}] [expr {$gx1 + $gv1 * $P1}] $vgs]
            set Gvq($b) [row_cubic t $b 11 $xs $vgs]
        }
        if {$Rg0 ne "" && $Rg1 ne ""} {
            set rv0 [expr {$Rv0 eq "" ? 0.0 : $Rv0}]
            set rv1 [expr {$Rv1 eq "" ? 0.0 : $Rv1}]
            set Rq($b) [::apexgrid::interp::hermite $x0 $x1 $R0 $R1 [expr {$Rg0 + $rv0 * $P0}] [expr {$Rg1 + $rv1 * $P1}] $vgs]
        } elseif {$Re ne ""} {
            # the EKV cubic's slope is the path derivative of F: less Sd P
            set Rq($b) [r_blend [expr {$Re - $Sq($b) * $Pb}] [row_cubic t $b 1 $xs $vgs] $R0 $R1 $h]
        } else {
            set Rq($b) [row_cubic t $b 1 $xs $vgs]
        }
        set Rvq($b) [row_cubic t $b 9 $xs $vgs]
    }
    set y0 [lindex $yq $j]
    set y1 [lindex $yq [expr {$j + 1}]]
    set F [::apexgrid::interp::hermite $y0 $y1 $Fq(0) $Fq(1) $Sq(0) $Sq(1) $vds]
    if {$logg} {
        variable gds_free_imin
        set imin [expr {min(exp($Fq(0)) * (1.0 - exp(-max($y0, 1e-3) / $T)), exp($Fq(1)) * (1.0 - exp(-$y1 / $T)))}]
        if {$imin > $gds_free_imin} {
            set G [expr {exp([::apexgrid::interp::hermite_free $y0 $y1 $Gq(0) $Gq(1) $Gvq(0) $Gvq(1) $vds])}]
        } else {
            set G [expr {exp([::apexgrid::interp::hermite $y0 $y1 $Gq(0) $Gq(1) $Gvq(0) $Gvq(1) $vds])}]
        }
    } else {
        set G [::apexgrid::interp::hermite_free $y0 $y1 $Gq(0) $Gq(1) $Gvq(0) $Gvq(1) $vds]
    }
    lassign [plane_rest t $xs $ys $vgs $vds $eta $y0 $y1 $Rq(0) $Rq(1) $Rvq(0) $Rvq(1) 17] R cgg cgd cdd B gs
    list $F $R $G $cgg $cgd $cdd $B $gs $i $j
}

# eta = gmb/gm at the stored node nearest to (vgs, vsb) on plane (k or k+1,
# m) (on the next VDS row when the cell's lower one is VDS = 0), within
# [0, 1.5]; 0 where it is missing or gm is not positive. As body_slope.
proc apexgrid::query::body_slope_p {lut k m vgs vds vsb} {
    set sv [dict get $lut grid vsb]
    set ka $k
    if {$k + 1 < [llength $sv] && $vsb - [lindex $sv $k] > [lindex $sv $k+1] - $vsb} { incr ka }
    set gv [::apexgrid::place::plane_vgs $lut $ka $m]
    set i [::apexgrid::interp::bracket $gv $vgs]
    set ia $i
    if {$i + 1 < [llength $gv] && $vgs - [lindex $gv $i] > [lindex $gv $i+1] - $vgs} { incr ia }
    set dv [::apexgrid::place::row_vds $lut $ia $ka $m]
    set ja [::apexgrid::interp::bracket $dv $vds]
    if {[lindex $dv $ja] == 0 && $ja + 1 < [llength $dv]} { incr ja }
    set gm [node $lut gm $ia $ja $ka $m]
    set gmb [node $lut gmb $ia $ja $ka $m]
    if {$gm eq "" || $gmb eq "" || !($gm > 0) || !($gmb > 0)} { return 0.0 }
    expr {min(1.5, $gmb / $gm)}
}

# The VSB x L stencil on a placed table, as query::vsb_l: {F R gds cgg cgd
# cdd} at the query, "" when an eta-shifted inner plane is missing (then
# the caller takes eta = 0); NEARV names the caller's flag, set when an
# inner cell reaches a stored point outside the valid region.
proc apexgrid::query::vsb_l_p {lut k m vgs vds vsb l T eta nearv} {
    upvar 1 $nearv near
    set grid [dict get $lut grid]
    set vsbv [dict get $grid vsb]
    set lnl [lmap x [dict get $grid l] { expr {log($x)}}]
    set nl [llength $lnl]
    set layout [dict get $lut layout]
    set brk [lbreak_nodes $lut]
    set lcol {}
    foreach mm [list [expr {$m - 1}] $m [expr {$m + 1}] [expr {$m + 2}]] {
        if {$mm < 0 || $mm >= $nl || ($nl == 1 && $mm != 0)} { lappend lcol ""; continue }
        if {($mm == $m - 1 && $m in $brk) || ($mm == $m + 2 && $m + 1 in $brk)} { lappend lcol ""; continue }
        set kcol {}
        foreach kk [list [expr {$k - 1}] $k [expr {$k + 1}] [expr {$k + 2}]] {
            if {$kk < 0 || $kk >= [llength $vsbv]} { lappend kcol ""; continue }
            set inner [expr {$kk == $k || $kk == $k + 1}]
            set vk [expr {$vgs + $eta * ([lindex $vsbv $kk] - $vsb)}]
            if {[catch {plane_p $lut $kk $mm $vk $vds $T $eta} pl]} { set pl "" }
            if {$pl eq ""} {
                if {$inner && $eta > 0} { return "" }
                if {$inner} { ::apexgrid::err 604 $vgs $vds $vsb $l }
                lappend kcol ""
                continue
            }
            if {$inner && ($mm == $m || $mm == $m + 1)} {
                lassign [lrange $pl end-1 end] ic jc
                foreach a {0 1} {
                    foreach b {0 1} {
                        if {![ivalid $layout [expr {$ic + $a}] [expr {$jc + $b}] $kk]} { set near 1 }
                    }
                }
            }
            lappend kcol [lrange $pl 0 end-2]
        }
        if {[llength $vsbv] == 1} {
            lappend lcol [lindex $kcol 1]
            continue
        }
        lappend lcol [vsb_column $vsbv $k $kcol $eta $vsb]
    }
    l_column $lnl $m $lcol $l
}

# One query point on a placed table (query::point's contract).
proc apexgrid::query::point_p {lut vgs vds vsb l scale params} {
    set grid [dict get $lut grid]
    set cons [dict get $lut constraint]
    check_point $grid $cons $vgs $vds $vsb $l
    variable k_over_q
    set T [expr {$k_over_q * ([dict get $lut temp] + 273.15)}]
    set lnl [lmap x [dict get $grid l] { expr {log($x)}}]
    set k [::apexgrid::interp::bracket [dict get $grid vsb] $vsb]
    set m [::apexgrid::interp::bracket $lnl [expr {log($l)}]]
    set eta [body_slope_p $lut $k $m $vgs $vds $vsb]
    set v ""
    set near 0
    if {$eta > 0} { set v [vsb_l_p $lut $k $m $vgs $vds $vsb $l $T $eta near] }
    if {$v eq ""} {
        set near 0
        set v [vsb_l_p $lut $k $m $vgs $vds $vsb $l $T 0.0 near]
    }
    lassign $v F R G cgg cgd cdd
    set e [expr {exp(-$vds / $T)}]
    set id [expr {exp($F) * (1.0 - $e) * $scale}]
    set all [dict create id $id gm [expr {$R * $id}] gds [expr {$G * $scale}] \
        cgg [expr {$cgg * $scale}] cgd [expr {$cgd * $scale}] cdd [expr {$cdd * $scale}] gmid $R]
    set res [dict create]
    foreach p $params { dict set res $p [dict get $all $p] }
    dict set res flag [expr {$near ? "near" : "ok"}]
    return $res
}
