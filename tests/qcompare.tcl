# The C query kernel ::apexgrid_c::query_mos against the Tcl reference
# query::point (query.tcl; point_p of queryp.tcl on a placed table): the
# comparison and the point sets that tests/query_c.test and
# tests/queryp_c.test share. Sourced after common.tcl.

set so [file normalize [file join $::repo build libapexgrid_c[info sharedlibextension]]]
if {![llength [info commands ::apexgrid_c::query_mos]] && [file exists $so]} {
    catch {load $so Apexgrid_c}
}

set allp {id gm gds cgg cgd cdd gmid}

# Thermal voltage of LUT as query::point takes it.
proc vt {lut} {
    expr {$apexgrid::query::k_over_q * ([dict get $lut temp] + 273.15)}
}

# The kernel on the points PTS ({vgs vds vsb l} each) of LUT at width
# scale SCALE: one list {flag id gm gds cgg cgd cdd gmid} per point.
proc ckernel {lut pts {scale 1.0}} {
    set r [::apexgrid_c::query_mos $lut [vt $lut] $scale [expr {$::apexgrid::interp::slope_mode eq "pchip"}] \
        [lmap p $pts { lindex $p 0 }] [lmap p $pts { lindex $p 1 }] \
        [lmap p $pts { lindex $p 2 }] [lmap p $pts { lindex $p 3 }]]
    set out {}
    foreach {f a b c d e g h} $r { lappend out [list $f $a $b $c $d $e $g $h] }
    return $out
}

# Relative difference of A and B (0 when equal).
proc reldiff {a b} {
    expr {$a == $b ? 0.0 : abs($a - $b) / max(abs($a), abs($b))}
}

# Compare the kernel with the reference on PTS of LUT: a dict of counts
# (ok, near, error: the reference raises and the kernel says tcl;
# fallback: the kernel says tcl where the reference answers), the largest
# relative difference and the first few disagreements (bad).
proc compare {lut pts {scale 1.0}} {
    set res [dict create ok 0 near 0 error 0 fallback 0 maxrel 0.0 bad {}]
    foreach p $pts c [ckernel $lut $pts $scale] {
        set rc [catch {apexgrid::query::point $lut {*}$p $scale $::allp} ref]
        set flag [lindex $c 0]
        if {$rc} {
            if {$flag eq "tcl"} { dict incr res error } else { dict lappend res bad [list $p "C answers, reference: $ref"] }
            continue
        }
        if {$flag eq "tcl"} { dict incr res fallback; continue }
        dict incr res [dict get $ref flag]
        if {$flag ne [dict get $ref flag]} { dict lappend res bad [list $p "flag $flag, reference [dict get $ref flag]"] }
        foreach k $::allp v [lrange $c 1 end] {
            set d [reldiff $v [dict get $ref $k]]
            if {$d > [dict get $res maxrel]} { dict set res maxrel $d }
            if {$d > 1e-12} { dict lappend res bad [list $p "$k $v, reference [dict get $ref $k]"] }
        }
    }
    dict set res bad [lrange [dict get $res bad] 0 4]
    return $res
}

# Test points of LUT: N random valid off-grid points (seed SEED), then the
# same number of each: grid nodes, grid edges, VDS = 0 (double and integer
# 0), the valid-region boundary (on it, 1e-10 inside the tolerance, 1e-8
# beyond it) and the grid's ends (1e-13 beyond: inside the 1e-12 tolerance;
# 1e-11 beyond: outside).
proc test_points {lut n seed} {
    set g [dict get $lut grid]
    set cons [dict get $lut constraint]
    set pts [apexgrid::validate::points $lut $n $seed]
    expr {srand($seed)}
    for {set q 0} {$q < $n} {incr q} {
        # a grid node
        lappend pts [lmap k {vgs vds vsb l} { lindex [dict get $g $k] [expr {int(rand() * [llength [dict get $g $k]])}] }]
        # a grid edge in one coordinate, the rest random valid
        set p [lindex [apexgrid::validate::points $lut 1 [expr {$seed * 1000 + $q}]] 0]
        set d [expr {int(rand() * 4)}]
        set v [dict get $g [lindex {vgs vds vsb l} $d]]
        lset p $d [lindex $v [expr {rand() < 0.5 ? 0 : "end"}]]
        lappend pts $p
        # VDS = 0
        lset p 1 0.0
        lappend pts $p
        lset p 1 0
        lappend pts $p
        # just outside a grid end, and just inside the tolerance
        set p [lindex $pts $q]
        set d [expr {int(rand() * 3)}]
        set v [dict get $g [lindex {vgs vds vsb} $d]]
        set lo [expr {rand() < 0.5}]
        set e [lindex $v [expr {$lo ? 0 : "end"}]]
        foreach dx {1e-13 1e-11} {
            lset p $d [expr {$lo ? $e - $dx : $e + $dx}]
            lappend pts $p
        }
        # the valid-region boundary in VGB and in VDB
        set p [lindex $pts $q]
        lassign [dict get $cons vgb] gmin gmax
        lassign [dict get $cons vdb] dmin dmax
        foreach dx {0 -1e-10 1e-10 1e-8} {
            if {$gmax ne ""} { lappend pts [lreplace $p 0 0 [expr {$gmax - [lindex $p 2] + $dx}]] }
            if {$dmax ne ""} { lappend pts [lreplace $p 1 1 [expr {$dmax - [lindex $p 2] + $dx}]] }
            if {$dmin ne ""} { lappend pts [lreplace $p 1 1 [expr {$dmin - [lindex $p 2] - $dx}]] }
        }
    }
    return $pts
}

# The stored index of node (ig, jd, kb, ml) of LUT (-1: not stored).
proc nodex {lut ig jd kb ml} {
    apexgrid::igrid::index [dict get $lut layout] $ig $jd $kb $ml
}

# LUT with its first L only.
proc one_l {lut} {
    set n3 [dict get $lut layout n3]
    dict set lut grid l [lrange [dict get $lut grid l] 0 0]
    dict set lut layout nl 1
    dict for {p v} [dict get $lut packed] { dict set lut packed $p [lrange $v 0 $n3-1] }
    return [apexgrid::query::prepare [dict remove $lut ekv]]
}

# LUT with its first VSB only (the rows of VSB index 0 come first in every
# L block).
proc one_vsb {lut} {
    set ly [dict get $lut layout]
    set nvds [dict get $ly nvds]
    set n3 [dict get $ly n3]
    set m 0
    foreach l [lrange [dict get $ly lo] 0 $nvds-1] h [lrange [dict get $ly hi] 0 $nvds-1] {
        if {$l >= 0} { incr m [expr {$h - $l + 1}] }
    }
    dict set lut grid vsb [lrange [dict get $lut grid vsb] 0 0]
    foreach k {lo hi os vlo vhi} { dict set ly $k [lrange [dict get $ly $k] 0 $nvds-1] }
    dict set ly nvsb 1
    dict set ly n3 $m
    dict set lut layout $ly
    dict for {p v} [dict get $lut packed] {
        set w {}
        for {set ml 0} {$ml < [dict get $ly nl]} {incr ml} { lappend w {*}[lrange $v [expr {$ml * $n3}] [expr {$ml * $n3 + $m - 1}]] }
        dict set lut packed $p $w
    }
    return [apexgrid::query::prepare [dict remove $lut ekv]]
}

# N random valid points of LUT within two cells of VGS index IG, VDS index
# JD (any VSB and L).
proc points_near {lut ig jd n seed} {
    set g [dict get $lut grid]
    set gv [dict get $g vgs]
    set dv [dict get $g vds]
    set out {}
    foreach p [apexgrid::validate::points $lut [expr {$n * 40}] $seed] {
        set i [apexgrid::interp::bracket $gv [lindex $p 0]]
        set j [apexgrid::interp::bracket $dv [lindex $p 1]]
        if {abs($i - $ig) <= 2 && abs($j - $jd) <= 2} { lappend out $p }
        if {[llength $out] >= $n} break
    }
    return $out
}
