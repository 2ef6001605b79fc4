# Store layer: the incomplete grid of ../shared/seeds/000 (equations (1)-(14)).
#
# The full grid (VGS, VDS, VSB) is unrolled to one 1D vector, row r = jd +
# nVDS*kb holding the VGS points of one (VDS, VSB) pair; the full-grid index
# is FG = ig + nVGS*r (equation (4), 0-based). A point is valid when
# equations (7)-(10) hold together:
#     VGBmin <= VGS + VSB <= VGBmax   and   VDBmin <= VDS + VSB <= VDBmax
# For every row the valid VGS points form one interval; the stored points of
# a row are a contiguous interval too, so one offset per row gives the
# incomplete-grid index IG = FG + OS(jd, kb) (equations (3), (12)); the offset
# array has nVDS*nVSB entries (equation (11)) and is shared by every stored
# parameter. L is the fourth dimension: the constraints do not involve L, so
# every L has the same 3D layout and IG4 = IG + ml*N3, N3 being the number of
# stored points of one L (the offset array does not grow with L).
#
# The edge fix (paper section 4, figure 13), on by default: a row also keeps
# one point beyond each end of its valid interval and the valid points of its
# eight neighbour rows (VDS and VSB one step either way) widened by one, so
# that every corner of the interpolation cell around any valid query point
# is stored. With the fix off a row stores exactly its valid interval.

namespace eval apexgrid::igrid {}

# Is (vgs, vds, vsb) valid under constraint dict CONS ({vgb {min max} vdb
# {min max}}, an empty bound meaning none)? Equations (7)-(10) ANDed; an
# empty VGS (or VDS) checks only the VDB (or VGB) pair.
proc apexgrid::igrid::valid {cons vgs vds vsb} {
    set e 1e-9
    if {$vgs ne ""} {
        lassign [dict get $cons vgb] gmin gmax
        set vgb [expr {$vgs + $vsb}]
        if {($gmax ne "" && $vgb > $gmax + $e) || ($gmin ne "" && $vgb < $gmin - $e)} { return 0 }
    }
    if {$vds ne ""} {
        lassign [dict get $cons vdb] dmin dmax
        set vdb [expr {$vds + $vsb}]
        if {($dmax ne "" && $vdb > $dmax + $e) || ($dmin ne "" && $vdb < $dmin - $e)} { return 0 }
    }
    return 1
}

# Layout of GRID ({vgs .. vds .. vsb .. l ..}) under CONS with the edge fix
# EXTRA (0/1): dict with nvgs nvds nvsb nl, per row lists vlo vhi (valid
# interval, -1 -1 when none) lo hi (stored interval) and os (offset), n3
# (stored points per L), nvalid3 (valid points per L).
proc apexgrid::igrid::layout {grid cons extra} {
    set vgsv [dict get $grid vgs]
    set vdsv [dict get $grid vds]
    set vsbv [dict get $grid vsb]
    set nvgs [llength $vgsv]
    set nvds [llength $vdsv]
    set nvsb [llength $vsbv]
    # the constraints separate: VGB decides a VGS interval per VSB value,
    # VDB decides per (VDS, VSB) row whether that interval is valid at all
    set vlo {}
    set vhi {}
    set nvalid 0
    for {set kb 0} {$kb < $nvsb} {incr kb} {
        set vsb [lindex $vsbv $kb]
        set a -1
        set b -1
        for {set ig 0} {$ig < $nvgs} {incr ig} {
            if {[valid $cons [lindex $vgsv $ig] "" $vsb]} {
                if {$a < 0} { set a $ig }
                set b $ig
            } elseif {$a >= 0} {
                break
            }
        }
        for {set jd 0} {$jd < $nvds} {incr jd} {
            if {$a >= 0 && [valid $cons "" [lindex $vdsv $jd] $vsb]} {
                lappend vlo $a
                lappend vhi $b
                incr nvalid [expr {$b - $a + 1}]
            } else {
                lappend vlo -1
                lappend vhi -1
            }
        }
    }
    set lo {}
    set hi {}
    for {set kb 0} {$kb < $nvsb} {incr kb} {
        for {set jd 0} {$jd < $nvds} {incr jd} {
            set r [expr {$jd + $nvds * $kb}]
            if {!$extra} {
                lappend lo [lindex $vlo $r]
                lappend hi [lindex $vhi $r]
                continue
            }
            set a -1
            set b -1
            foreach dk {-1 0 1} {
                foreach dj {-1 0 1} {
                    set k [expr {$kb + $dk}]
                    set j [expr {$jd + $dj}]
                    if {$k < 0 || $k >= $nvsb || $j < 0 || $j >= $nvds} continue
                    set q [expr {$j + $nvds * $k}]
                    if {[lindex $vlo $q] < 0} continue
                    set l [expr {max(0, [lindex $vlo $q] - 1)}]
                    set h [expr {min($nvgs - 1, [lindex $vhi $q] + 1)}]
                    if {$a < 0 || $l < $a} { set a $l }
                    if {$h > $b} { set b $h }
                }
            }
            lappend lo $a
            lappend hi $b
        }
    }
    lassign [offsets $lo $hi $nvgs] os cum
    dict create nvgs $nvgs nvds $nvds nvsb $nvsb nl [llength [dict get $grid l]] \
        vlo $vlo vhi $vhi lo $lo hi $hi os $os n3 $cum nvalid3 $nvalid
}

# Pack full-grid flat lists (index ig + nvgs*(jd + nvds*(kb + nvsb*ml))) into
# the incomplete-grid 1D vector of LAYOUT. With CHECK, fails on a stored
# point that holds no value (a raw file's gap); the sweep does not need the
# check, which costs a string form of every value: covers proves its sweeps
# reach every stored point.
proc apexgrid::igrid::pack {layout full {check 1}} {
    set nvgs [dict get $layout nvgs]
    set plane [expr {$nvgs * [dict get $layout nvds] * [dict get $layout nvsb]}]
    set out {}
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        foreach l [dict get $layout lo] h [dict get $layout hi] {
            if {$l >= 0} {
                set base [expr {$ml * $plane + $nvgs * $r}]
                set seg [lrange $full [expr {$base + $l}] [expr {$base + $h}]]
                if {$check && "" in $seg} { return -code error "stored point without a value in row $r, L index $ml" }
                lappend out {*}$seg
            }
            incr r
        }
    }
    return $out
}

# The full-grid flat list (index ig + nvgs*(jd + nvds*(kb + nvsb*ml))) of the
# 1D vector PACKED on LAYOUT; points not stored are "".
proc apexgrid::igrid::unpack {layout packed} {
    set nvgs [dict get $layout nvgs]
    set out {}
    set i 0
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        foreach l [dict get $layout lo] h [dict get $layout hi] {
            if {$l < 0} {
                lappend out {*}[lrepeat $nvgs ""]
                continue
            }
            lappend out {*}[lrepeat $l ""] {*}[lrange $packed $i [expr {$i + $h - $l}]] {*}[lrepeat [expr {$nvgs - 1 - $h}] ""]
            incr i [expr {$h - $l + 1}]
        }
    }
    return $out
}

# Incomplete-grid index of grid point (ig, jd, kb, ml), or -1 when the point
# is not stored. Equation (12) plus the L stride.
proc apexgrid::igrid::index {layout ig jd kb ml} {
    set r [expr {$jd + [dict get $layout nvds] * $kb}]
    set l [lindex [dict get $layout lo] $r]
    if {$l < 0 || $ig < $l || $ig > [lindex [dict get $layout hi] $r]} { return -1 }
    expr {$ig + [dict get $layout nvgs] * $r + [lindex [dict get $layout os] $r] + $ml * [dict get $layout n3]}
}

# Per-VSB sweep ranges covering the stored points: {kb imin imax jmin jmax}
# for every VSB value with at least one stored point (the .dc sweeps are
# rectangles in (VGS, VDS), so a rectangle's corners may hold points that are
# simulated and not stored).
proc apexgrid::igrid::sweeps {layout} {
    set nvds [dict get $layout nvds]
    set out {}
    for {set kb 0} {$kb < [dict get $layout nvsb]} {incr kb} {
        set imin {}; set imax {}; set jmin {}; set jmax {}
        for {set jd 0} {$jd < $nvds} {incr jd} {
            set r [expr {$jd + $nvds * $kb}]
            set l [lindex [dict get $layout lo] $r]
            if {$l < 0} continue
            set h [lindex [dict get $layout hi] $r]
            if {$imin eq "" || $l < $imin} { set imin $l }
            if {$imax eq "" || $h > $imax} { set imax $h }
            if {$jmin eq ""} { set jmin $jd }
            set jmax $jd
        }
        if {$imin ne ""} { lappend out [list $kb $imin $imax $jmin $jmax] }
    }
    return $out
}

# Do the sweep rectangles SWEEPS cover every stored point of LAYOUT?
proc apexgrid::igrid::covers {layout sweeps} {
    set nvds [dict get $layout nvds]
    set rect [dict create]
    foreach s $sweeps { dict set rect [lindex $s 0] [lrange $s 1 end] }
    set r 0
    foreach l [dict get $layout lo] h [dict get $layout hi] {
        if {$l >= 0} {
            set kb [expr {$r / $nvds}]
            set jd [expr {$r % $nvds}]
            if {![dict exists $rect $kb]} { return 0 }
            lassign [dict get $rect $kb] imin imax jmin jmax
            if {$l < $imin || $h > $imax || $jd < $jmin || $jd > $jmax} { return 0 }
        }
        incr r
    }
    return 1
}

# Offset-array overhead, equation (13), in percent: N parameters, C corners.
proc apexgrid::igrid::os_overhead {nparams ncorners nl nvgs} {
    expr {100.0 / ($nparams * $ncorners * $nl * $nvgs)}
}

# Memory saving, equation (14), in percent.
proc apexgrid::igrid::saving {full incomplete} {
    expr {100.0 * ($full - $incomplete) / $full}
}

# The offset array of rows stored from LO to HI (-1: empty row) with N
# points per full row: IG = FG + OS(r); an empty row gets the offset its
# first point would have had, so OS stays monotone and complete. Returns
# {os stored_points}.
proc apexgrid::igrid::offsets {lo hi n} {
    set os {}
    set cum 0
    set r 0
    foreach l $lo h $hi {
        if {$l < 0} {
            lappend os [expr {$cum - $n * $r}]
        } else {
            lappend os [expr {$cum - $l - $n * $r}]
            incr cum [expr {$h - $l + 1}]
        }
        incr r
    }
    list $os $cum
}
