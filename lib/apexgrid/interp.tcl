# Query layer: interpolation kernels on the incomplete grid.
#
# What each stored quantity is interpolated as (T is the thermal voltage kT/q
# at the table's temperature, n(v) = 1 - exp(-VDS/T)):
#  - ID through F = ln(ID / n(VDS)). Dividing by n(VDS) straightens ID near
#    VDS = 0 (ID -> 0 there, F stays finite: F(VDS = 0) = ln(gds * T)), and
#    the logarithm straightens weak inversion. F is interpolated by cubic
#    Hermite in VGS with the stored derivative dF/dVGS = gm/ID and in VDS
#    with dF/dVDS = gds/ID - exp(-VDS/T) / (T n(VDS)): the tables give the
#    derivatives, so the cubic is exact to third order.
#    Along VGS the Hermite cubic is taken on EKV's v = 2 ln(exp(sqrt(i)) - 1),
#    i = ID / (n(VDS) IS), with the row's specific current IS (ekv_is),
#    instead of on F: v is close to linear in VGS in every inversion level.
#  - gm as gm/ID (= dF/dVGS, smooth and bounded), then times ID.
#  - gds through ln(gds).
#  - capacitances as they are.
# Quantities without stored derivatives use cubic Hermite with three-point
# (non-uniform) finite-difference slopes on the nodes either side, falling
# back to fewer nodes at the edge of the stored region. VSB and ln(L) are
# interpolated the same way on F, gm/ID, ln(gds) and the capacitances; along
# VSB the (VGS, VDS) planes are taken at VGS + eta (VSB(k) - VSB), eta =
# gmb/gm, the path of constant ID, so the threshold shift of the body effect
# does not smear the interpolation (query.tcl, vsb_l).

namespace eval apexgrid::interp {}

# Cubic Hermite on [x0, x1] with values y0, y1 and slopes s0, s1 at X.
# Slopes against the secant's direction are set to zero and slopes that
# would overshoot are scaled into the Fritsch-Carlson circle (|a|^2 + |b|^2
# <= 9 in units of the secant), so a monotone pair of nodes gives a
# monotone piece: stored derivatives that disagree with the values (PSP's
# gds at VDS = 0 against ID in deep cut-off) cannot throw the curve off.
proc apexgrid::interp::hermite {x0 x1 y0 y1 s0 s1 x} {
    hermite_free $x0 $x1 $y0 $y1 {*}[limit_slopes $x0 $x1 $y0 $y1 $s0 $s1] $x
}

# The slopes S0, S1 on [x0, x1] as hermite limits them: {s0 s1}.
proc apexgrid::interp::limit_slopes {x0 x1 y0 y1 s0 s1} {
    set d [expr {($y1 - $y0) / ($x1 - $x0)}]
    if {$d == 0} { return {0.0 0.0} }
    set a [expr {$s0 / $d}]
    set b [expr {$s1 / $d}]
    if {$a < 0} { set a 0.0 }
    if {$b < 0} { set b 0.0 }
    set r [expr {$a * $a + $b * $b}]
    if {$r > 9} {
        set tau [expr {3.0 / sqrt($r)}]
        set a [expr {$a * $tau}]
        set b [expr {$b * $tau}]
    }
    list [expr {$a * $d}] [expr {$b * $d}]
}

# Cubic Hermite on [x0, x1] with values y0, y1 and slopes s0, s1 at X, the
# slopes taken as they are (for stored, exact derivatives: a quantity with a
# minimum inside the cell keeps it).
proc apexgrid::interp::hermite_free {x0 x1 y0 y1 s0 s1 x} {
    set h [expr {$x1 - $x0}]
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    expr {(2*$t3 - 3*$t2 + 1) * $y0 + ($t3 - 2*$t2 + $t) * $h * $s0
          + (-2*$t3 + 3*$t2) * $y1 + ($t3 - $t2) * $h * $s1}
}

# Slope mode of cubic4: "fd" (three-point finite differences) or "pchip"
# (Fritsch-Carlson monotone slopes: no overshoot at sharp transitions).
namespace eval apexgrid::interp { variable slope_mode pchip }

# Monotone (PCHIP) slope at node B, same arguments as slope3.
proc apexgrid::interp::pslope {xa ya xb yb xc yc} {
    if {$xa eq "" || $ya eq ""} { return [expr {($yc - $yb) / ($xc - $xb)}] }
    if {$xc eq "" || $yc eq ""} { return [expr {($yb - $ya) / ($xb - $xa)}] }
    set h0 [expr {$xb - $xa}]
    set h1 [expr {$xc - $xb}]
    set d0 [expr {($yb - $ya) / $h0}]
    set d1 [expr {($yc - $yb) / $h1}]
    if {$d0 * $d1 <= 0} { return 0.0 }
    set w1 [expr {2 * $h1 + $h0}]
    set w2 [expr {$h1 + 2 * $h0}]
    expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}
}

# Slope at node B from the three nodes (xa,ya) (xb,yb) (xc,yc) (non-uniform
# three-point formula); xa or xc may be "" (one-sided then).
proc apexgrid::interp::slope3 {xa ya xb yb xc yc} {
    if {$xa eq "" || $ya eq ""} { return [expr {($yc - $yb) / ($xc - $xb)}] }
    if {$xc eq "" || $yc eq ""} { return [expr {($yb - $ya) / ($xb - $xa)}] }
    set h0 [expr {$xb - $xa}]
    set h1 [expr {$xc - $xb}]
    expr {($h0 * ($yc - $yb) / $h1 + $h1 * ($yb - $ya) / $h0) / ($h0 + $h1)}
}

# Interpolate at X on the bracket [XS(1), XS(2)] of the 4-node stencil XS,
# YS (entries "" where a node is missing; nodes 1 and 2 must exist). With
# END, a missing outer node's slope is end_slope's (else the secant).
proc apexgrid::interp::cubic4 {xs ys x {end 0}} {
    lassign $xs xa x0 x1 xd
    lassign $ys ya y0 y1 yd
    if {$ya eq ""} { set xa "" }
    if {$yd eq ""} { set xd "" }
    variable slope_mode
    if {$end && $xa eq "" && $xd ne ""} {
        set s0 [end_slope $x0 $y0 $x1 $y1 $xd $yd]
    } elseif {$slope_mode eq "pchip"} {
        set s0 [pslope $xa $ya $x0 $y0 $x1 $y1]
    } else {
        set s0 [slope3 $xa $ya $x0 $y0 $x1 $y1]
    }
    if {$end && $xd eq "" && $xa ne ""} {
        set s1 [end_slope $x1 $y1 $x0 $y0 $xa $ya]
    } elseif {$slope_mode eq "pchip"} {
        set s1 [pslope $x0 $y0 $x1 $y1 $xd $yd]
    } else {
        set s1 [slope3 $x0 $y0 $x1 $y1 $xd $yd]
    }
    hermite $x0 $x1 $y0 $y1 $s0 $s1 $x
}

# Slope at X0 of the parabola through (X0, Y0), (X1, Y1), (X2, Y2), X1 and
# X2 on one side of X0 (either side), limited as MATLAB's pchip end rule:
# 0 where it opposes the secant to X1, three times that secant where it
# overshoots past a turn. cubic4 takes it at a stencil end with END set: a
# one-sided secant there misses a steep end cell (the first L cell of the
# HV NMOS tables, where the threshold rolls off).
proc apexgrid::interp::end_slope {x0 y0 x1 y1 x2 y2} {
    set h0 [expr {$x1 - $x0}]
    set h1 [expr {$x2 - $x1}]
    set d0 [expr {($y1 - $y0) / $h0}]
    set d1 [expr {($y2 - $y1) / $h1}]
    set s [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
    if {$s * $d0 <= 0} { return 0.0 }
    if {$d0 * $d1 < 0 && abs($s) > abs(3 * $d0)} { return [expr {3 * $d0}] }
    return $s
}

# Index of the bracket [v(i), v(i+1)] holding X in the increasing vector V
# (the last bracket for X = v(end)), with X known to lie inside.
proc apexgrid::interp::bracket {v x} {
    set n [llength $v]
    if {$n < 2} { return 0 }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {$x < [lindex $v $mid]} { set hi $mid } else { set lo $mid }
    }
    return $lo
}

# The 4-node stencil around bracket I of vector V: node values, "" outside.
proc apexgrid::interp::stencil {v i} {
    lmap k [list [expr {$i - 1}] $i [expr {$i + 1}] [expr {$i + 2}]] {
        expr {$k >= 0 && $k < [llength $v] ? [lindex $v $k] : ""}
    }
}

# Root of F (a command prefix called with x) on [LO, HI] by the Illinois
# method; F must change sign on the bracket.
proc apexgrid::interp::root {f lo hi {tol 1e-7}} {
    set flo [{*}$f $lo]
    set fhi [{*}$f $hi]
    if {$flo == 0} { return $lo }
    if {$fhi == 0} { return $hi }
    if {($flo > 0) == ($fhi > 0)} { return [expr {abs($flo) < abs($fhi) ? $lo : $hi}] }
    set side 0
    for {set k 0} {$k < 60 && $hi - $lo > $tol} {incr k} {
        set x [expr {($lo * $fhi - $hi * $flo) / ($fhi - $flo)}]
        set fx [{*}$f $x]
        if {($fx > 0) == ($flo > 0)} {
            set lo $x; set flo $fx
            if {$side == -1} { set fhi [expr {$fhi / 2}] }
            set side -1
        } else {
            set hi $x; set fhi $fx
            if {$side == 1} { set flo [expr {$flo / 2}] }
            set side 1
        }
    }
    expr {($lo * $fhi - $hi * $flo) / ($fhi - $flo)}
}


# Bilinear interpolation of table M (rows over XS, columns over YS) at (X,
# Y): linear extrapolation beyond the edge cells as STA does with NLDM, or,
# with CLAMP, X and Y held at the table's edges (XSPICE table2D).
proc apexgrid::interp::bilinear {xs ys m x y {clamp 0}} {
    if {$clamp} {
        set x [expr {min(max($x, [lindex $xs 0]), [lindex $xs end])}]
        set y [expr {min(max($y, [lindex $ys 0]), [lindex $ys end])}]
    }
    set i 0
    while {$i < [llength $xs] - 2 && [lindex $xs $i+1] < $x} { incr i }
    set j 0
    while {$j < [llength $ys] - 2 && [lindex $ys $j+1] < $y} { incr j }
    set u [expr {($x - [lindex $xs $i]) / ([lindex $xs $i+1] - [lindex $xs $i])}]
    set v [expr {($y - [lindex $ys $j]) / ([lindex $ys $j+1] - [lindex $ys $j])}]
    expr {(1 - $u) * (1 - $v) * [lindex $m $i $j] + $u * (1 - $v) * [lindex $m $i+1 $j]
        + (1 - $u) * $v * [lindex $m $i $j+1] + $u * $v * [lindex $m $i+1 $j+1]}
}

# Cubic Hermite as interp::hermite (same slope limiting) at X, returned with
# its derivative there: {y dy/dx}.
proc apexgrid::interp::hermite_d {x0 x1 y0 y1 s0 s1 x} {
    lassign [limit_slopes $x0 $x1 $y0 $y1 $s0 $s1] s0 s1
    set h [expr {$x1 - $x0}]
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    list [hermite_free $x0 $x1 $y0 $y1 $s0 $s1 $x] \
        [expr {((6*$t2 - 6*$t) * $y0 + (3*$t2 - 4*$t + 1) * $h * $s0
          + (-6*$t2 + 6*$t) * $y1 + (3*$t2 - 2*$t) * $h * $s1) / $h}]
}

# The EKV charge-current map (Enz, Krummenacher, Vittoz): the normalised
# current i = ID / IS and v = 2 ln(exp(sqrt(i)) - 1), which is linear in VGS
# for an ideal long device in every inversion level (v = (VP - VS) / UT).
# ekv_v gives {v k} with k = i dv/di = sqrt(i) / (1 - exp(-sqrt(i))).
proc apexgrid::interp::ekv_v {i} {
    set s [expr {sqrt($i)}]
    if {$s < 1e-4} { return [list [expr {log($i) + $s}] [expr {1.0 + 0.5 * $s}]] }
    set m [expr {1.0 - exp(-$s)}]
    list [expr {2.0 * ($s + log($m))}] [expr {$s / $m}]
}

# Inverse of ekv_v: {i k} at v, i = ln(1 + exp(v/2))^2.
proc apexgrid::interp::ekv_i {v} {
    if {$v < -30} {
        set u [expr {exp(0.5 * $v)}]
        set g [expr {$u - 0.5 * $u * $u}]
    } elseif {$v > 0} {
        set g [expr {0.5 * $v + log(1.0 + exp(-0.5 * $v))}]
    } else {
        set g [expr {log(1.0 + exp(0.5 * $v))}]
    }
    set i [expr {$g * $g}]
    if {$g < 1e-4} { return [list $i [expr {1.0 + 0.5 * $g}]] }
    list $i [expr {$g / (1.0 - exp(-$g))}]
}

# Interpolate ln Q (Q a current, slope R = dlnQ/dVGS at the nodes) in VGS on
# [x0, x1] through the EKV map with specific current IS: cubic Hermite on
# v(Q / IS) with the exact slopes k R, then back. Returns {ln Q, R} at X,
# R from the derivative of the same cubic (gm/ID consistent with ID).
proc apexgrid::interp::ekv_hermite {x0 x1 F0 F1 R0 R1 IS x} {
    lassign [ekv_v [expr {exp($F0) / $IS}]] v0 k0
    lassign [ekv_v [expr {exp($F1) / $IS}]] v1 k1
    lassign [hermite_d $x0 $x1 $v0 $v1 [expr {$k0 * $R0}] [expr {$k1 * $R1}] $x] v dv
    lassign [ekv_i $v] i k
    list [expr {log($IS) + log($i)}] [expr {$dv / $k}]
}

# The specific current IS of one VGS row (EKV) from its nodes' Q and R =
# dlnQ/dVGS lists: nUT = 1 / max R (the weak-inversion slope), and at each
# node with g = R nUT in [0.05, 0.9] the i that solves (1 - exp(-s)) / s = g,
# s = sqrt(i) (EKV's gm UT n / ID), by bisection; IS is the lower median of
# Q / i. 0 when no node qualifies (the row is then interpolated as ln Q).
proc apexgrid::interp::ekv_is {qs rs} {
    set rmax 0.0
    foreach r $rs { if {$r > $rmax} { set rmax $r } }
    if {!($rmax > 0)} { return 0.0 }
    set iss {}
    foreach q $qs r $rs {
        set g [expr {$r / $rmax}]
        if {!($g >= 0.05 && $g <= 0.9 && $q > 0)} continue
        set lo -7.0
        set hi 9.3
        for {set n 0} {$n < 50} {incr n} {
            set m [expr {0.5 * ($lo + $hi)}]
            set s [expr {exp($m)}]
            if {(1.0 - exp(-$s)) / $s > $g} { set lo $m } else { set hi $m }
        }
        set s [expr {exp(0.5 * ($lo + $hi))}]
        lappend iss [expr {$q / ($s * $s)}]
    }
    if {![llength $iss]} { return 0.0 }
    set iss [lsort -real $iss]
    lindex $iss [expr {([llength $iss] - 1) / 2}]
}
