# Query layer: query_lut on the incomplete-grid tables, with width scaling,
# validity and boundary flags, and gm/ID look-ups.

namespace eval apexgrid::query {
    variable k_over_q 8.617333262e-5
}

# Value of packed parameter P at grid node (ig, jd, kb, ml), or "" when the
# node is not stored. Uses the offset array (equation (12) plus L stride).
proc apexgrid::query::node {lut p ig jd kb ml} {
    if {![dict exists $lut packed $p]} { return "" }
    set layout [dict get $lut layout]
    set nvgs [dict get $layout nvgs]
    set nvds [dict get $layout nvds]
    if {$ig < 0 || $ig >= $nvgs || $jd < 0 || $jd >= $nvds || $kb < 0 || $kb >= [dict get $layout nvsb]} { return "" }
    set r [expr {$jd + $nvds * $kb}]
    set l [lindex [dict get $layout lo] $r]
    if {$l < 0 || $ig < $l || $ig > [lindex [dict get $layout hi] $r]} { return "" }
    lindex [dict get $lut packed $p] [expr {$ig + $nvgs * $r + [lindex [dict get $layout os] $r] + $ml * [dict get $layout n3]}]
}

# Transformed node values at (ig, jd, kb, ml) as a list: F = ln(ID / n(VDS)),
# R = gm/ID, Sd = dF/dVDS, gds, the three capacitances, B = dF/dVSB =
# -gmb/ID, Sx = dSd/dVGS and Rv = dR/dVDS (equal: both are the mixed
# derivative of F), gmx = dgds/dVGS, gdx = dgds/dVDS, Rg = dR/dVGS =
# gmg/ID - R^2 and gdsb = dgds/dVSB; "" when the node is not stored (and
# gmg, gdsb where the file does not hold them). At VDS = 0 (ID = 0) the limits are used: F = ln(gds T), R =
# gmx/gds, Sd = gdx/(2 gds) + 1/(2 T); B, Sx and Rv are "" there.
proc apexgrid::query::tnode {lut ig jd kb ml T} {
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
    set vds [lindex [dict get $lut grid vds] $jd]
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
    } else {
        set Rg ""
        set F [expr {log($gds * $T)}]
        set R [expr {$gmx / $gds}]
        set Sd [expr {0.5 * $gdx / $gds + 0.5 / $T}]
        set B ""
        set Sx ""
        set Rv ""
    }
    list $F $R $Sd $gds $cgg $cgd $cdd $B $Sx $Rv $gmx $gdx $Rg $gdsb
}

# Interpolate in (VGS, VDS) on the plane (kb, ml): returns {F R gds cgg cgd
# cdd B gsp} at (vgs, vds) given brackets i, j; "" if a cell corner is
# missing. gsp is the VSB slope of ln gds along the path of constant ID
# through the plane (VGS moving by ETA per volt of VSB): (gdsb + ETA
# gmx)/gds ("" where a node lacks gdsb or its gds is not positive); it varies
# slowly where gdsb itself moves exponentially.
# F is cubic Hermite with its exact slopes in both directions (R, Sd; the
# VDS slope carried to the query's VGS by Hermite with Sx); in VGS the cubic
# is taken on EKV's v(ID / IS) where the row has a specific current IS
# (query::prepare), which is straight from weak to strong inversion (on the
# HV grid's 0.14 V steps it took the worst 1-D error along VGS from 5.9 to
# 1.9 % on ID and from 10.9 to 2.7 % on gm). R is Hermite with Rg in VGS
# where the file holds gmg, else the derivative of that EKV cubic blended
# with pchip where the ID code step dominates it (r_blend; else pchip), and
# Hermite with Rv in VDS; gds is Hermite with gmx, gdx on ln gds
# (slopes gmx/gds, gdx/gds) where the cell's four nodes have gds > 0, else
# on gds itself (deep cut-off, where a difference of ID can fall under its
# resolution and turn negative); the rest is pchip in VGS, then in VDS.
proc apexgrid::query::plane {lut i j kb ml vgs vds T {eta 0.0}} {
    set gv [dict get $lut grid vgs]
    set dv [dict get $lut grid vds]
    set xs [::apexgrid::interp::stencil $gv $i]
    for {set b -1} {$b <= 2} {incr b} {
        for {set a -1} {$a <= 2} {incr a} {
            set t($a,$b) [tnode $lut [expr {$i + $a}] [expr {$j + $b}] $kb $ml $T]
        }
    }
    foreach c {0,0 1,0 0,1 1,1} { if {$t($c) eq ""} { return "" } }
    # at the VDS = 0 nodes: B = dF/dVSB by three points along VSB
    set vsbv [dict get $lut grid vsb]
    for {set b -1} {$b <= 2} {incr b} {
        set jb [expr {$j + $b}]
        if {$jb < 0 || $jb >= [llength $dv] || [lindex $dv $jb] != 0} continue
        for {set a -1} {$a <= 2} {incr a} {
            if {$t($a,$b) eq ""} continue
            set ia [expr {$i + $a}]
            set fa [lindex [tnode $lut $ia $jb [expr {$kb - 1}] $ml $T] 0]
            set fc [lindex [tnode $lut $ia $jb [expr {$kb + 1}] $ml $T] 0]
            if {$fa ne "" || $fc ne ""} {
                lset t($a,$b) 7 [::apexgrid::interp::slope3 [expr {$fa eq "" ? "" : [lindex $vsbv $kb-1]}] $fa \
                    [lindex $vsbv $kb] [lindex $t($a,$b) 0] [expr {$fc eq "" ? "" : [lindex $vsbv $kb+1]}] $fc]
            }
        }
    }
    set x0 [lindex $gv $i]
    set x1 [lindex $gv [expr {$i + 1}]]
    set y0 [lindex $dv $j]
    set y1 [lindex $dv [expr {$j + 1}]]
    set logg 1
    foreach c {0,0 1,0 0,1 1,1} { if {!([lindex $t($c) 3] > 0)} { set logg 0 } }
    # along VGS on the two inner rows: F (slope R), gds (slope gmx), Sd (slope
    # Sx, pchip where a node lacks it), and R, Rv and the VDS slope of gds by
    # pchip
    set nvds [llength $dv]
    set nr [expr {$nvds * [llength $vsbv]}]
    foreach b {0 1} {
        lassign $t(0,$b) F0 R0 S0 g0 - - - - Sx0 - gx0 gv0 Rg0
        lassign $t(1,$b) F1 R1 S1 g1 - - - - Sx1 - gx1 gv1 Rg1
        # F (and R) through the EKV map where the row has a specific current
        set IS [lindex [dict get $lut ekv] [expr {$j + $b + $nvds * $kb + $nr * $ml}]]
        set Re ""
        if {$IS > 0 && $R0 > 0 && $R1 > 0} {
            lassign [::apexgrid::interp::ekv_hermite $x0 $x1 $F0 $F1 $R0 $R1 $IS $vgs] Fq($b) Re
        } else {
            set Fq($b) [::apexgrid::interp::hermite $x0 $x1 $F0 $F1 $R0 $R1 $vgs]
        }
        if {$logg} {
            set Gq($b) [::apexgrid::interp::hermite $x0 $x1 [expr {log($g0)}] [expr {log($g1)}] \
                [expr {$gx0 / $g0}] [expr {$gx1 / $g1}] $vgs]
            for {set a -1} {$a <= 2} {incr a} {
                set gl($a) [expr {$t($a,$b) ne "" && [lindex $t($a,$b) 3] > 0 ? [lindex $t($a,$b) 11] / [lindex $t($a,$b) 3] : ""}]
            }
            set Gvq($b) [::apexgrid::interp::cubic4 $xs [list $gl(-1) $gl(0) $gl(1) $gl(2)] $vgs]
        } else {
            set Gq($b) [::apexgrid::interp::hermite_free $x0 $x1 $g0 $g1 $gx0 $gx1 $vgs]
            set Gvq($b) [row_cubic t $b 11 $xs $vgs]
        }
        if {$Sx0 ne "" && $Sx1 ne ""} {
            set Sq($b) [::apexgrid::interp::hermite_free $x0 $x1 $S0 $S1 $Sx0 $Sx1 $vgs]
        } else {
            set Sq($b) [row_cubic t $b 2 $xs $vgs]
        }
        if {$Rg0 ne "" && $Rg1 ne ""} {
            set Rq($b) [::apexgrid::interp::hermite $x0 $x1 $R0 $R1 $Rg0 $Rg1 $vgs]
        } elseif {$Re ne ""} {
            set Rq($b) [r_blend $Re [row_cubic t $b 1 $xs $vgs] $R0 $R1 [expr {$x1 - $x0}]]
        } else {
            set Rq($b) [row_cubic t $b 1 $xs $vgs]
        }
        set Rvq($b) [row_cubic t $b 9 $xs $vgs]
    }
    set F [::apexgrid::interp::hermite $y0 $y1 $Fq(0) $Fq(1) $Sq(0) $Sq(1) $vds]
    if {$logg} {
        set G [expr {exp([::apexgrid::interp::hermite $y0 $y1 $Gq(0) $Gq(1) $Gvq(0) $Gvq(1) $vds])}]
    } else {
        set G [::apexgrid::interp::hermite_free $y0 $y1 $Gq(0) $Gq(1) $Gvq(0) $Gvq(1) $vds]
    }
    set ys [::apexgrid::interp::stencil $dv $j]
    lassign [plane_rest t $xs $ys $vgs $vds $eta $y0 $y1 $Rq(0) $Rq(1) $Rvq(0) $Rvq(1) 14] R cgg cgd cdd B gs
    list $F $R $G $cgg $cgd $cdd $B $gs
}

# The rest of a plane's answer, shared by plane and plane_p: gm/ID along VDS
# by Hermite between Y0 and Y1 with values RQ0, RQ1 and slopes RV0, RV1 (the
# secant where one is "": a VDS = 0 end); then the capacitances, B and gsp =
# (gdsb + ETA gmx)/gds (appended to each node of the caller's stencil array
# TV, at index GSP) by pchip in VGS over XS at VGS, then in VDS over YS at
# VDS. Returns {R cgg cgd cdd B gsp}.
proc apexgrid::query::plane_rest {tv xs ys vgs vds eta y0 y1 Rq0 Rq1 Rv0 Rv1 gsp} {
    upvar 1 $tv t
    if {$Rv0 eq "" || $Rv1 eq ""} {
        set sec [expr {($Rq1 - $Rq0) / ($y1 - $y0)}]
        if {$Rv0 eq ""} { set Rv0 $sec }
        if {$Rv1 eq ""} { set Rv1 $sec }
    }
    set out [list [::apexgrid::interp::hermite $y0 $y1 $Rq0 $Rq1 $Rv0 $Rv1 $vds]]
    for {set b -1} {$b <= 2} {incr b} {
        for {set a -1} {$a <= 2} {incr a} {
            if {$t($a,$b) eq ""} continue
            lassign $t($a,$b) - - - g - - - - - - gmx - Rg gdsb
            lappend t($a,$b) [expr {$gdsb eq "" || !($g > 0) ? "" : ($gdsb + $eta * $gmx) / $g}]
        }
    }
    foreach q [list 4 5 6 7 $gsp] {
        set col {}
        for {set b -1} {$b <= 2} {incr b} {
            set row {}
            for {set a -1} {$a <= 2} {incr a} { lappend row [expr {$t($a,$b) eq "" ? "" : [lindex $t($a,$b) $q]}] }
            if {[lindex $row 1] eq "" || [lindex $row 2] eq ""} { lappend col "" } else { lappend col [::apexgrid::interp::cubic4 $xs $row $vgs] }
        }
        if {[lindex $col 1] eq "" || [lindex $col 2] eq ""} { lappend out ""; continue }
        lappend out [::apexgrid::interp::cubic4 $ys $col $vds]
    }
    return $out
}

# Quantity Q of the stencil array TV (in the caller) on row B, by pchip in
# VGS at VGS over the stencil XS; "" where an inner node lacks it.
proc apexgrid::query::row_cubic {tv b q xs vgs} {
    upvar 1 $tv t
    set row {}
    for {set a -1} {$a <= 2} {incr a} { lappend row [expr {$t($a,$b) eq "" ? "" : [lindex $t($a,$b) $q]}] }
    if {[lindex $row 1] eq "" || [lindex $row 2] eq ""} { return "" }
    ::apexgrid::interp::cubic4 $xs $row $vgs
}

# The body-effect slope eta = gmb/gm (dVGS/dVSB at constant ID) at the
# stored node of LUT nearest to (vgs, vsb) in the cell (i, j, k, m) (on the
# cell's upper VDS row when its lower one is VDS = 0), within [0, 1.5]; 0
# when the node is missing or gm is not positive.
proc apexgrid::query::body_slope {lut i j k m vgs vsb} {
    set gv [dict get $lut grid vgs]
    set sv [dict get $lut grid vsb]
    set ia $i
    if {$i + 1 < [llength $gv] && $vgs - [lindex $gv $i] > [lindex $gv $i+1] - $vgs} { incr ia }
    set ka $k
    if {$k + 1 < [llength $sv] && $vsb - [lindex $sv $k] > [lindex $sv $k+1] - $vsb} { incr ka }
    # at VDS = 0 gm and gmb vanish: their ratio is taken on the next VDS row
    set ja $j
    if {[lindex [dict get $lut grid vds] $j] == 0 && $j + 1 < [llength [dict get $lut grid vds]]} { incr ja }
    set gm [node $lut gm $ia $ja $ka $m]
    set gmb [node $lut gmb $ia $ja $ka $m]
    if {$gm eq "" || $gmb eq "" || !($gm > 0) || !($gmb > 0)} { return 0.0 }
    expr {min(1.5, $gmb / $gm)}
}

# The planes of the VSB x L stencil around (k, m), cubic in VSB (Hermite on
# F) and then in ln L: {F R gds cgg cgd cdd} at the query. With ETA > 0 plane
# kk is taken at VGS + ETA (VSB(kk) - VSB) and "" is returned when such a
# plane is not stored (shift_near is set when such a cell reaches a stored
# point outside the valid region); with ETA = 0 a missing plane is error 604.
proc apexgrid::query::vsb_l {lut i j k m vgs vds vsb l T eta} {
    set grid [dict get $lut grid]
    set gv [dict get $grid vgs]
    set vsbv [dict get $grid vsb]
    set lnl [lmap x [dict get $grid l] { expr {log($x)}}]
    set nl [llength $lnl]
    set lcol {}
    # the L stencil stops at a break (a node at a kink of the model in L):
    # the plane beyond it is not used
    set brk [lbreak_nodes $lut]
    foreach mm [list [expr {$m - 1}] $m [expr {$m + 1}] [expr {$m + 2}]] {
        if {$mm < 0 || $mm >= $nl || ($nl == 1 && $mm != 0)} { lappend lcol ""; continue }
        if {($mm == $m - 1 && $m in $brk) || ($mm == $m + 2 && $m + 1 in $brk)} { lappend lcol ""; continue }
        set kcol {}
        foreach kk [list [expr {$k - 1}] $k [expr {$k + 1}] [expr {$k + 2}]] {
            if {$kk < 0 || $kk >= [llength $vsbv]} { lappend kcol ""; continue }
            set inner [expr {$kk == $k || $kk == $k + 1}]
            if {$eta > 0} {
                set vk [expr {$vgs + $eta * ([lindex $vsbv $kk] - $vsb)}]
                if {$vk < [lindex $gv 0] || $vk > [lindex $gv end]} {
                    if {$inner} { return "" }
                    lappend kcol ""
                    continue
                }
                set ik [::apexgrid::interp::bracket $gv $vk]
                # a shifted cell that reaches past the valid region flags the
                # answer near
                if {$inner} {
                    set cons [dict get $lut constraint]
                    set dv [dict get $grid vds]
                    foreach a {0 1} {
                        foreach b {0 1} {
                            set ia [expr {min($ik + $a, [llength $gv] - 1)}]
                            set jb [expr {min($j + $b, [llength $dv] - 1)}]
                            if {![::apexgrid::igrid::valid $cons [lindex $gv $ia] [lindex $dv $jb] [lindex $vsbv $kk]]} { variable shift_near 1 }
                        }
                    }
                }
                if {[catch {plane $lut $ik $j $kk $mm $vk $vds $T $eta} pl]} { set pl "" }
                if {$pl eq "" && $inner} { return "" }
                lappend kcol $pl
            } else {
                lappend kcol [plane $lut $i $j $kk $mm $vgs $vds $T]
            }
        }
        if {[llength $vsbv] == 1} {
            lappend lcol [lindex $kcol 1]
            continue
        }
        if {[lindex $kcol 1] eq "" || [lindex $kcol 2] eq ""} {
            ::apexgrid::err 604 $vgs $vds $vsb $l
        }
        lappend lcol [vsb_column $vsbv $k $kcol $eta $vsb]
    }
    l_column $lnl $m $lcol $l
}

# The planes KCOL of the VSB stencil around node K of the VSB axis VSBV
# ({F R gds cgg cgd cdd B gsp} each, "" where missing) interpolated at VSB:
# Hermite in VSB with the slopes along the path of constant ID: F with B +
# eta R (B = -gmb/ID, R = gm/ID), ln gds with gsp (where both gds are
# positive); pchip where a slope is missing, and for the rest. Returns {F R
# gds cgg cgd cdd}.
proc apexgrid::query::vsb_column {vsbv k kcol eta vsb} {
    set xs [::apexgrid::interp::stencil $vsbv $k]
    lassign [lindex $kcol 1] F0 R0 g0 - - - B0 gs0
    lassign [lindex $kcol 2] F1 R1 g1 - - - B1 gs1
    set y0 [lindex $xs 1]
    set y1 [lindex $xs 2]
    if {$B0 ne "" && $B1 ne ""} {
        set vals [list [::apexgrid::interp::hermite $y0 $y1 $F0 $F1 \
            [expr {$B0 + $eta * $R0}] [expr {$B1 + $eta * $R1}] $vsb]]
    } else {
        set vals [list [cubic_q $xs $kcol 0 $vsb]]
    }
    lappend vals [cubic_q $xs $kcol 1 $vsb]
    if {$gs0 eq "" || $gs1 eq "" || !($g0 > 0) || !($g1 > 0)} {
        lappend vals [cubic_q $xs $kcol 2 $vsb]
    } else {
        lappend vals [expr {exp([::apexgrid::interp::hermite $y0 $y1 [expr {log($g0)}] [expr {log($g1)}] \
            $gs0 $gs1 $vsb])}]
    }
    for {set q 3} {$q < 6} {incr q} {
        lappend vals [cubic_q $xs $kcol $q $vsb]
    }
    return $vals
}

# The VSB columns LCOL of the L stencil around node M of the ln L axis LNL
# interpolated at L (pchip in ln L with the end rule), or the one column
# when the axis has one L.
proc apexgrid::query::l_column {lnl m lcol l} {
    if {[llength $lnl] == 1} { return [lindex $lcol 1] }
    set xs [::apexgrid::interp::stencil $lnl $m]
    set v {}
    for {set q 0} {$q < 6} {incr q} {
        lappend v [cubic_q $xs $lcol $q [expr {log($l)}] 1]
    }
    return $v
}

# Pchip at X over the stencil XS of quantity Q of the plane results COLS
# ("" where missing); gds (Q = 2) on ln gds where the stencil's values are
# all positive, else as it is. END: cubic4's end rule at a missing outer node.
proc apexgrid::query::cubic_q {xs cols q x {end 0}} {
    set ys [lmap c $cols { expr {$c eq "" ? "" : [lindex $c $q]} }]
    if {$q == 2 && [llength [lmap y $ys { if {$y eq "" || $y > 0} continue; set y }]] == 0} {
        return [expr {exp([::apexgrid::interp::cubic4 $xs [lmap y $ys { expr {$y eq "" ? "" : log($y)} }] $x $end])}]
    }
    ::apexgrid::interp::cubic4 $xs $ys $x $end
}

# Indices of the L nodes of LUT that are breaks (header key lbreak: nodes at
# a kink of the model in L, the lkinks kit facts); none without the key.
proc apexgrid::query::lbreak_nodes {lut} {
    if {![dict exists $lut lbreak]} { return {} }
    set ls [dict get $lut grid l]
    lmap b [dict get $lut lbreak] { set i [lbreak_index $ls $b]; if {$i < 0} continue; set i }
}

# Index of the interior node of the L vector LS at length B (within 1e-9 of
# B), -1 where there is none: the one rule for a break's node, at char_lut
# (sweep::lbreaks), read_lut and the query.
proc apexgrid::query::lbreak_index {ls b} {
    for {set i 1} {$i < [llength $ls] - 1} {incr i} {
        if {abs([lindex $ls $i] - $b) <= 1e-9 * abs($b)} { return $i }
    }
    return -1
}

# gm/ID on a VGS row of a file without gmg: RE, the slope of the EKV cubic,
# where the row's ln ID changes by U = min(R0, R1) H >= 1 across the cell;
# RC, pchip on the stored gm/ID, where U <= 0.5; linear between. The cubic's
# slope carries 1.5 times the ID code step over H (0.65 % of ID: 2 % of gm/ID
# at U = 0.5), which in strong inversion is more than pchip's error (HV NMOS
# tt -40 C, 1000 points: gm over 5 % 22 to 18).
proc apexgrid::query::r_blend {Re Rc R0 R1 h} {
    if {$Rc eq ""} { return $Re }
    set w [expr {min(1.0, max(0.0, (min($R0, $R1) * $h - 0.5) / 0.5))}]
    expr {$w * $Re + (1 - $w) * $Rc}
}

apexgrid::define_cmd_args query_lut {DEVICE -corner C -temp T -vgs V -vds V -vsb V -l L ?-w W? ?-param LIST?}

# Interpolated values of DEVICE at CORNER/TEMP. -vgs, -vds, -vsb and -l take
# one value or equal-length lists (one query point each); -w scales linearly
# from the reference width by fingers: W must be a whole number of fingers of
# the reference width (the kit's model is not linear in finger width: at
# L = 0.13 um a 10 um finger carries 1.2 to 2.6 times ten 1 um fingers'
# current, while NG fingers of one width carry exactly NG times one). Returns one dict per point with the asked
# parameters (default all of id gm gds cgg cgd cdd gmid) and 'flag': ok or
# near (the interpolation cell reaches a stored point outside the valid
# region: the answer leans on the model beyond the rating). A point outside
# the valid region or the grid is an error, never an extrapolation.
proc apexgrid::query_lut {args} {
    if {[bjt::owns $args]} { return [bjt::query_lut {*}$args] }
    parse_key_args query_lut args keys {-corner -temp -vgs -vds -vsb -l -w -param} flags {}
    check_required query_lut keys {-corner -temp -vgs -vds -vsb -l}
    set dev [one_positional query_lut $args DEVICE]
    set temp [check_temp query_lut $keys(-temp) 1 [device_get $dev model]]
    set lut [lut_get $dev $keys(-corner) $temp]
    set params {id gm gds cgg cgd cdd gmid}
    if {[info exists keys(-param)]} {
        foreach p $keys(-param) { check_one_of query_lut -param $p $params }
        set params $keys(-param)
    }
    foreach opt {-vgs -vds -vsb -l} {
        if {[catch {llength $keys($opt)}]} { err 104 query_lut $opt "a list of numbers" $keys($opt) }
    }
    set n [llength $keys(-vgs)]
    foreach opt {-vgs -vds -vsb -l} {
        if {[llength $keys($opt)] != $n} { err 601 query_lut $opt [llength $keys($opt)] $n }
        check_floats query_lut $opt $keys($opt)
    }
    if {$n == 0} { err 607 query_lut "-vgs, -vds, -vsb and -l" }
    set scale 1.0
    if {[info exists keys(-w)]} {
        # W is whole tables of wref side by side. Each finger keeps the
        # table's finger width (checked by define_device against the kit's
        # per-finger range), so the kit puts no limit on the total.
        set w [check_positive query_lut -w $keys(-w)]
        set scale [expr {$w / [dict get $lut wref]}]
        if {abs($scale - round($scale)) > 1e-6 * $scale || round($scale) < 1} {
            err 605 $w [dict get $lut wref]
        }
    }
    set out [query::points $lut $keys(-vgs) $keys(-vds) $keys(-vsb) $keys(-l) $scale $params]
    if {$n == 1} { return [lindex $out 0] }
    return $out
}

# The result dicts of query::point for the points of the lists VGSL VDSL
# VSBL LL, in order. The C kernel ::apexgrid_c::query_mos (csrc/mosquery.c)
# evaluates them all in one call when loaded, placed tables (point_p) too; a
# point it marks "tcl" (every point on which the reference raises an error,
# and every point of a table with integer values) goes to the Tcl reference
# query::point, which then raises the reference's error.
proc apexgrid::query::points {lut vgsl vdsl vsbl ll scale params} {
    if {![dict exists $lut ekv]} { set lut [prepare $lut] }
    if {![llength [info commands ::apexgrid_c::query_mos]] || [::apexgrid::fast_disabled]} {
        return [lmap vgs $vgsl vds $vdsl vsb $vsbl l $ll { point $lut $vgs $vds $vsb $l $scale $params }]
    }
    variable k_over_q
    set T [expr {$k_over_q * ([dict get $lut temp] + 273.15)}]
    set r [::apexgrid_c::query_mos $lut $T $scale [expr {$::apexgrid::interp::slope_mode eq "pchip"}] \
        $vgsl $vdsl $vsbl $ll]
    set out {}
    foreach {flag id gm gds cgg cgd cdd gmid} $r vgs $vgsl vds $vdsl vsb $vsbl l $ll {
        if {$flag eq "tcl"} {
            lappend out [point $lut $vgs $vds $vsb $l $scale $params]
            continue
        }
        set res {}
        foreach p $params { dict set res $p [set $p] }
        dict set res flag $flag
        lappend out $res
    }
    return $out
}

# Refuse a query point outside the axes of GRID (error 602) or outside the
# valid region of constraint CONS (603): a query never extrapolates.
proc apexgrid::query::check_point {grid cons vgs vds vsb l} {
    foreach {name v} [list vgs $vgs vds $vds vsb $vsb l $l] {
        set g [dict get $grid $name]
        if {$v < [lindex $g 0] - 1e-12 || $v > [lindex $g end] + 1e-12} {
            ::apexgrid::err 602 $name $v [lindex $g 0] [lindex $g end]
        }
    }
    if {![::apexgrid::igrid::valid $cons $vgs $vds $vsb]} {
        ::apexgrid::err 603 $vgs $vds $vsb [expr {$vgs + $vsb}] [expr {$vds + $vsb}] \
            [dict get $cons vgb] [dict get $cons vdb]
    }
}

# One query point (see query_lut).
proc apexgrid::query::point {lut vgs vds vsb l scale params} {
    if {![dict exists $lut ekv]} { set lut [prepare $lut] }
    if {[dict exists $lut place]} { return [point_p $lut $vgs $vds $vsb $l $scale $params] }
    set grid [dict get $lut grid]
    set cons [dict get $lut constraint]
    check_point $grid $cons $vgs $vds $vsb $l
    variable k_over_q
    set T [expr {$k_over_q * ([dict get $lut temp] + 273.15)}]
    set i [::apexgrid::interp::bracket [dict get $grid vgs] $vgs]
    set j [::apexgrid::interp::bracket [dict get $grid vds] $vds]
    set vsbv [dict get $grid vsb]
    set lnl [lmap x [dict get $grid l] { expr {log($x)}}]
    set k [::apexgrid::interp::bracket $vsbv $vsb]
    set m [::apexgrid::interp::bracket $lnl [expr {log($l)}]]
    set nl [llength $lnl]
    # near: a corner of the cell is stored but not valid
    set flag ok
    foreach a {0 1} {
        foreach b {0 1} {
            foreach c {0 1} {
                set ia [expr {min($i + $a, [llength [dict get $grid vgs]] - 1)}]
                set jb [expr {min($j + $b, [llength [dict get $grid vds]] - 1)}]
                set kc [expr {min($k + $c, [llength $vsbv] - 1)}]
                if {![::apexgrid::igrid::valid $cons [lindex [dict get $grid vgs] $ia] \
                        [lindex [dict get $grid vds] $jb] [lindex $vsbv $kc]]} { set flag near }
            }
        }
    }
    # along VSB the planes follow the body effect: plane kk is evaluated at
    # VGS + eta (VSB(kk) - VSB), eta = gmb/gm at the nearest stored node (the
    # VGS shift that keeps ID constant), so the threshold does not move
    # across the VSB stencil; eta = 0 (fixed VGS) where a shifted plane is
    # not stored
    set eta [body_slope $lut $i $j $k $m $vgs $vsb]
    set v ""
    variable shift_near 0
    if {$eta > 0} { set v [vsb_l $lut $i $j $k $m $vgs $vds $vsb $l $T $eta] }
    if {$v ne "" && $shift_near} { set flag near }
    if {$v eq ""} { set v [vsb_l $lut $i $j $k $m $vgs $vds $vsb $l $T 0.0] }
    lassign $v F R G cgg cgd cdd
    set e [expr {exp(-$vds / $T)}]
    set id [expr {exp($F) * (1.0 - $e) * $scale}]
    set gds [expr {$G * $scale}]
    set all [dict create id $id gm [expr {$R * $id}] gds $gds \
        cgg [expr {$cgg * $scale}] cgd [expr {$cgd * $scale}] cdd [expr {$cdd * $scale}] gmid $R]
    set res [dict create]
    foreach p $params { dict set res $p [dict get $all $p] }
    dict set res flag $flag
    return $res
}

# The result dict of one point at the reference width, through query::points
# (the C kernel when loaded).
proc apexgrid::query::at {lut vgs vds vsb l params} {
    lindex [points $lut [list $vgs] [list $vds] [list $vsb] [list $l] 1.0 $params] 0
}

apexgrid::define_cmd_args lookup_gmid {DEVICE -corner C -temp T -gmid X -l L -vds V -vsb V}

# The gm/ID design look-up: given gm/ID (1/V), L, VDS and VSB, the VGS that
# gives it and what follows per unit width: ID/W (A/m), gm/W, gds/W and the
# capacitances per width (F/m), intrinsic gain gm/gds and the transit
# frequency gm/(2 pi Cgg). gm/ID falls with VGS above its weak-inversion
# peak; the answer is on that branch, found by bisection on the interpolated
# tables (a gm/ID above the peak or below the strong-inversion end of the
# valid VGS range is an error). The points go through query::points (the C
# kernel when loaded; the 65-point scan in one call).
proc apexgrid::lookup_gmid {args} {
    bjt::refuse_mos_only lookup_gmid $args
    parse_key_args lookup_gmid args keys {-corner -temp -gmid -l -vds -vsb} flags {}
    check_required lookup_gmid keys {-corner -temp -gmid -l -vds -vsb}
    set dev [one_positional lookup_gmid $args DEVICE]
    set target [check_positive lookup_gmid -gmid $keys(-gmid)]
    set temp [check_temp lookup_gmid $keys(-temp) 1 [device_get $dev model]]
    set lut [lut_get $dev $keys(-corner) $temp]
    foreach o {-l -vds -vsb} { check_float lookup_gmid $o $keys($o) }
    set vds $keys(-vds)
    set vsb $keys(-vsb)
    set l $keys(-l)
    set g [dict get $lut grid vgs]
    # the valid VGS range at this VSB (equations (7)-(8))
    set cons [dict get $lut constraint]
    set lo [lindex $g 0]
    set hi [lindex $g end]
    set vgb [dict get $cons vgb]
    if {[lindex $vgb 1] ne ""} { set hi [expr {min($hi, [lindex $vgb 1] - $vsb)}] }
    if {[lindex $vgb 0] ne ""} { set lo [expr {max($lo, [lindex $vgb 0] - $vsb)}] }
    # scan for the peak, then bisect on the falling branch
    set n 64
    set best $lo
    set bestv -1
    set vs {}
    for {set i 0} {$i <= $n} {incr i} { lappend vs [expr {$lo + ($hi - $lo) * $i / $n}] }
    set qs [query::points $lut [linsert $vs end $hi] [lrepeat [expr {$n + 2}] $vds] \
        [lrepeat [expr {$n + 2}] $vsb] [lrepeat [expr {$n + 2}] $l] 1.0 gmid]
    foreach v $vs q [lrange $qs 0 end-1] {
        set r [dict get $q gmid]
        if {$r > $bestv} { set bestv $r; set best $v }
    }
    set vend [dict get [lindex $qs end] gmid]
    if {$target > $bestv || $target < $vend} {
        err 606 $target [format %.4g $vend] [format %.4g $bestv] $vds $vsb $l
    }
    set a $best
    set b $hi
    for {set k 0} {$k < 60 && $b - $a > 1e-7} {incr k} {
        set m [expr {($a + $b) / 2}]
        if {[dict get [query::at $lut $m $vds $vsb $l gmid] gmid] > $target} { set a $m } else { set b $m }
    }
    set vgs [expr {($a + $b) / 2}]
    set q [query::at $lut $vgs $vds $vsb $l {id gm gds cgg cgd cdd gmid}]
    set w [dict get $lut wref]
    dict create vgs $vgs gmid [dict get $q gmid] id_w [expr {[dict get $q id] / $w}] \
        gm_w [expr {[dict get $q gm] / $w}] gds_w [expr {[dict get $q gds] / $w}] \
        cgg_w [expr {[dict get $q cgg] / $w}] cgd_w [expr {[dict get $q cgd] / $w}] \
        cdd_w [expr {[dict get $q cdd] / $w}] gain [expr {[dict get $q gm] / [dict get $q gds]}] \
        ft [expr {[dict get $q gm] / (2 * acos(-1) * [dict get $q cgg])}] flag [dict get $q flag]
}

# LUT with its "ekv" entry: the EKV specific current (interp::ekv_is) of
# every stored VGS row, indexed jd + nvds (kb + nvsb ml), from Q = ID / n(VDS)
# and R = gm / ID (gds T and gmx / gds on VDS = 0 rows). A table that has it
# is returned as it is.
proc apexgrid::query::prepare {lut} {
    if {[dict exists $lut ekv]} { return $lut }
    if {[dict exists $lut place]} { set lut [prepare_placed $lut] }
    variable k_over_q
    set T [expr {$k_over_q * ([dict get $lut temp] + 273.15)}]
    set layout [dict get $lut layout]
    set nvgs [dict get $layout nvgs]
    set nvds [dict get $layout nvds]
    set nvsb [dict get $layout nvsb]
    set n3 [dict get $layout n3]
    set id [dict get $lut packed id]
    set gm [dict get $lut packed gm]
    set gds [dict get $lut packed gds]
    set gmx [dict get $lut packed gmx]
    set out {}
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        for {set kb 0} {$kb < $nvsb} {incr kb} {
            for {set jd 0} {$jd < $nvds} {incr jd} {
                set r [expr {$jd + $nvds * $kb}]
                set lo [lindex [dict get $layout lo] $r]
                if {$lo < 0} { lappend out 0.0; continue }
                set base [expr {$nvgs * $r + [lindex [dict get $layout os] $r] + $ml * $n3}]
                set qs {}
                set rs {}
                for {set ig $lo} {$ig <= [lindex [dict get $layout hi] $r]} {incr ig} {
                    set x [expr {$base + $ig}]
                    # the node's own VDS (a placed table's VDS nodes move with VGS)
                    set vds [lindex [::apexgrid::place::row_vds $lut $ig $kb $ml] $jd]
                    if {$vds > 0} {
                        set a [lindex $id $x]
                        set q [expr {$a / (1.0 - exp(-$vds / $T))}]
                        set rr [expr {$a > 0 ? [lindex $gm $x] / $a : 0.0}]
                    } else {
                        set a [lindex $gds $x]
                        set q [expr {$a * $T}]
                        set rr [expr {$a > 0 ? [lindex $gmx $x] / $a : 0.0}]
                    }
                    lappend qs $q
                    lappend rs $rr
                }
                lappend out [::apexgrid::interp::ekv_is $qs $rs]
            }
        }
    }
    dict set lut ekv $out
    return $lut
}
