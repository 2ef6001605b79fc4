# queryp_c.test: the C query kernel ::apexgrid_c::query_mos (csrc/mosquery.c)
# on placed tables (format 5) against the Tcl reference query::point_p
# (lib/apexgrid/queryp.tcl), on two small LV PMOS tables characterised here
# (10 x 7 x 3 x 3 reference grid, as tests/place.test): one with both axes
# placed (knee VDS nodes: the kernel works out the query's own VDS nodes),
# one with VGS placed only; on copies with planted faults and on reduced
# copies (one L, one VSB). Every point is compared: same flag, values
# within 1e-12 relative, and the kernel leaves to Tcl ("tcl") exactly the
# points on which the reference raises an error. The kernel tests fail
# (naming the kernel) when build/libapexgrid_c.so is not built; the
# query_lut tests run on whichever path is in use.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::testdir qcompare.tcl]

set plgrid [list -vgs [grid_vector -from 0 -to 1.65 -n 10] -vds [grid_vector -from 0 -to 1.5 -n 7 -expo 2] \
    -vsb {0 0.4 1.2} -l {0.13e-6 0.5e-6 2e-6}]
define_device pqk -model sg13_lv_pmos -wref 1e-6
define_grid pqk {*}$plgrid -place {vgs vds}
define_device pqg -model sg13_lv_pmos -wref 1e-6
define_grid pqg {*}$plgrid -place vgs
char_lut pqk -corner ss -temp -40
char_lut pqg -corner ss -temp -40
set lut(pqk) [apexgrid::lut_get pqk ss -40]
set lut(pqg) [apexgrid::lut_get pqg ss -40]

# LUT with the nodes of parameter P at (ig, jd, kb, every L) set to V.
proc plant {lut p ig jd kb v} {
    set packed [dict get $lut packed]
    for {set ml 0} {$ml < [llength [dict get $lut grid l]]} {incr ml} {
        set x [nodex $lut $ig $jd $kb $ml]
        dict set packed $p [lreplace [dict get $packed $p] $x $x $v]
    }
    dict set lut packed $packed
}

# LUT with the stored row (VDS index JD, VSB index KB) missing.
proc drop_row {lut jd kb} {
    set r [expr {$jd + [llength [dict get $lut grid vds]] * $kb}]
    dict set lut layout lo [lreplace [dict get $lut layout lo] $r $r -1]
}

test queryp_c-0.1 {the two tables are placed as intended: knee VDS axes on pqk only, and the kernel takes both} -body {
    need_c query_mos
    set out {}
    foreach d {pqk pqg} {
        set pts [apexgrid::validate::points $lut($d) 5 1]
        lappend out [apexgrid::place::knee $lut($d)] [dict exists $lut($d) pax] \
            [expr {"tcl" ni [lmap c [ckernel $lut($d) $pts] { lindex $c 0 }]}]
    }
    set out
} -result {1 1 1 0 1 1}

foreach {n d seed} {1 pqk 11 2 pqg 12} {
    test queryp_c-1.$n "kernel = reference on $d at 300 random valid points: every value within 1e-12 relative, same flags" -body {
        need_c query_mos
        set r [compare $lut($d) [apexgrid::validate::points $lut($d) 300 $seed]]
        list [dict get $r bad] [dict get $r fallback] [dict get $r error] [expr {[dict get $r maxrel] <= 1e-12}] \
            [expr {[dict get $r ok] + [dict get $r near]}] [expr {[dict get $r ok] > 0 && [dict get $r near] > 0}]
    } -result {{} 0 0 1 300 1}
}

foreach {n d seed} {1 pqk 21 2 pqg 22} {
    test queryp_c-2.$n "kernel = reference on $d: grid nodes and edges, VDS = 0, boundaries, grid ends; the reference's errors left to Tcl" -body {
        need_c query_mos
        set r [compare $lut($d) [test_points $lut($d) 40 $seed]]
        list [dict get $r bad] [dict get $r fallback] [expr {[dict get $r maxrel] <= 1e-12}] \
            [expr {[dict get $r ok] > 40}] [expr {[dict get $r near] > 40}] [expr {[dict get $r error] > 40}]
    } -result {{} 0 1 1 1 1}
}

test queryp_c-3.1 {kernel = reference with planted faults: ID < 0 (tnode_p error), gds = 0 at VDS = 0, gds < 0 (linear gds path), gmb = Inf, a missing row} -body {
    need_c query_mos
    set out {}
    foreach d {pqk pqg} {
        set base $lut($d)
        set ig [expr {[llength [dict get $base grid vgs]] / 2}]
        foreach fault {id gds0 gdsneg gmb row} {
            switch $fault {
                id     { set l [plant $base id $ig 3 1 -1e-6] }
                gds0   { set l [plant $base gds $ig 0 0 0.0] }
                gdsneg { set l [plant $base gds $ig 3 0 -1e-9] }
                gmb    { set l [plant $base gmb $ig 4 1 Inf] }
                row    { set l [drop_row $base 3 1] }
            }
            set c [compare $l [points_near $l $ig 3 60 [string length $fault]]]
            lappend out [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] + [dict get $c near] > 0}]
        }
    }
    set out
} -result {{} 0 1 {} 0 1 {} 0 1 {} 0 1 {} 0 1 {} 0 1 {} 0 1 {} 0 1 {} 0 1 {} 0 1}

test queryp_c-3.2 {planted faults reach the reference's errors on a placed table: a tnode_p error and a missing row make inner planes missing (604), left to Tcl} -body {
    need_c query_mos
    set base $lut(pqk)
    set ig [expr {[llength [dict get $base grid vgs]] / 2}]
    set out {}
    foreach l [list [plant $base id $ig 3 1 -1e-6] [drop_row $base 3 1]] {
        set pts [points_near $l $ig 3 60 9]
        set codes {}
        foreach p $pts c [ckernel $l $pts] {
            if {[catch {apexgrid::query::point_p $l {*}$p 1.0 $allp} m o] && [lindex $c 0] eq "tcl"} {
                lappend codes [dict get $o -errorcode]
            }
        }
        lappend out [expr {{APEXGRID 604} in $codes}]
    }
    set out
} -result {1 1}

test queryp_c-4.1 {kernel = reference on a one-L and a one-VSB copy of both tables} -body {
    need_c query_mos
    set out {}
    set s 40
    foreach d {pqk pqg} {
        foreach cut {one_l one_vsb} {
            set l [$cut $lut($d)]
            set c [compare $l [apexgrid::validate::points $l 60 [incr s]]]
            lappend out [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] + [dict get $c near] > 0}]
        }
    }
    set out
} -result {{} 0 1 {} 0 1 {} 0 1 {} 0 1}

test queryp_c-4.2 {kernel = reference with three-point slopes (interp::slope_mode fd) and at width scale 7} -setup {
    need_c query_mos
} -body {
    set apexgrid::interp::slope_mode fd
    set a [compare $lut(pqk) [apexgrid::validate::points $lut(pqk) 40 51]]
    set apexgrid::interp::slope_mode pchip
    set b [compare $lut(pqk) [apexgrid::validate::points $lut(pqk) 40 52] 7.0]
    list [dict get $a bad] [dict get $a fallback] [dict get $b bad] [dict get $b fallback] \
        [expr {[dict get $b ok] + [dict get $b near]}]
} -cleanup {
    set apexgrid::interp::slope_mode pchip
} -result {{} 0 {} 0 40}

test queryp_c-4.3 {the kernel reads query::gds_free_imin at each call: with it raised past every cell's current it agrees with the reference, and answers differ} -setup {
    need_c query_mos
    set saved $apexgrid::query::gds_free_imin
} -body {
    set pts [apexgrid::validate::points $lut(pqk) 40 53]
    set before [ckernel $lut(pqk) $pts]
    set apexgrid::query::gds_free_imin 1.0
    set c [compare $lut(pqk) $pts]
    set after [ckernel $lut(pqk) $pts]
    list [dict get $c bad] [dict get $c fallback] [expr {[lmap x $before { lindex $x 3 }] ne [lmap x $after { lindex $x 3 }]}]
} -cleanup {
    set apexgrid::query::gds_free_imin $saved
} -result {{} 0 1}

test queryp_c-4.4 {kernel = reference on copies without gmg (gm/ID along VGS from the EKV cubic, r_blend) and without gdsb (no VSB slope of ln gds, no B at VDS = 0)} -body {
    need_c query_mos
    set out {}
    set s 60
    foreach d {pqk pqg} {
        foreach drop {gmg gdsb} {
            set l $lut($d)
            dict unset l packed $drop
            set c [compare $l [apexgrid::validate::points $l 80 [incr s]]]
            lappend out [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] + [dict get $c near]}]
        }
    }
    set out
} -result {{} 0 80 {} 0 80 {} 0 80 {} 0 80}

test queryp_c-4.5 {kernel = reference where the query's VDS axes are solved all at once (knee lam 0.0, outside the bounds for solving on demand) and where they raise (beta 0.0: every point is the reference's error, left to Tcl)} -body {
    need_c query_mos
    set out {}
    foreach {k v} {lam 0.0 beta 0.0} {
        set l $lut(pqk)
        dict set l place vds $k $v
        set c [compare $l [apexgrid::validate::points $l 60 [string length $k]]]
        lappend out [dict get $c bad] [dict get $c fallback] [dict get $c ok] [dict get $c near] [dict get $c error]
    }
    list [lrange $out 0 1] [expr {[lindex $out 2] + [lindex $out 3]}] [lindex $out 4] [lrange $out 5 end]
} -result {{{} 0} 60 0 {{} 0 0 0 60}}

test queryp_c-5.1 {a placed table the kernel does not take (an integer node in pax, no pax) goes to the Tcl reference, point by point} -body {
    need_c query_mos
    set l $lut(pqk)
    set pax [dict get $l pax]
    dict set pax v4,1,1 [lreplace [dict get $pax v4,1,1] 0 0 0]
    dict set l pax $pax
    set pts [apexgrid::validate::points $l 10 3]
    set a [lsort -unique [lmap c [ckernel $l $pts] { lindex $c 0 }]]
    set b [lsort -unique [lmap c [ckernel [dict remove $lut(pqg) pax] $pts] { lindex $c 0 }]]
    list $a [dict get [compare $l $pts] bad] $b
} -result {tcl {} tcl}

test queryp_c-5.2 {the kernel's cache follows the table object: a copy with other ln Vk slopes answers for itself, the original is unchanged} -body {
    need_c query_mos
    set a $lut(pqk)
    set pts [apexgrid::validate::points $a 20 8]
    set before [ckernel $a $pts]
    set b $a
    dict set b kslope [dict map {k v} [dict get $b kslope] { expr {0.5 * $v} }]
    set cb [compare $b $pts]
    set after [ckernel $a $pts]
    list [expr {$before eq $after}] [dict get $cb bad] [dict get $cb fallback] [expr {$before ne [ckernel $b $pts]}]
} -result {1 {} 0 1}

test queryp_c-5.3 {a query at node values the table's own lists hold, on a table the kernel unpacks in that call (the table's values and the coordinates share objects)} -body {
    need_c query_mos
    set l $lut(pqk)
    dict set l fresh 1
    set vgs [lindex [dict get $l pax 1,1] 4]
    set vds [lindex [dict get $l pax v4,1,1] 3]
    set vsb [lindex [dict get $l grid vsb] 1]
    set len [lindex [dict get $l grid l] 1]
    # each coordinate is a one-element list, and the same object is a
    # number in the table
    foreach v [list $vgs $vds $vsb $len] { llength $v }
    set r [::apexgrid_c::query_mos $l [vt $l] 1.0 1 $vgs $vds $vsb $len]
    set ref [apexgrid::query::point_p $l $vgs $vds $vsb $len 1.0 $allp]
    list [expr {[lindex $r 0] eq [dict get $ref flag]}] [reldiff [lindex $r 1] [dict get $ref id]]
} -result {1 0.0}

# query_lut end to end, on whichever path is in use, against the reference

test queryp_c-6.1 {query_lut on placed tables = point_p point by point on 100 points, width 3 wref, all and some parameters} -body {
    set out {}
    foreach d {pqk pqg} {
        set l $lut($d)
        set pts [apexgrid::validate::points $l 100 61]
        set w [expr {3 * [dict get $l wref]}]
        foreach params [list $allp {gmid gds id}] {
            set q [query_lut $d -corner ss -temp -40 -w $w -param $params \
                -vgs [lmap p $pts { lindex $p 0 }] -vds [lmap p $pts { lindex $p 1 }] \
                -vsb [lmap p $pts { lindex $p 2 }] -l [lmap p $pts { lindex $p 3 }]]
            set n 0
            foreach p $pts r $q {
                set ref [apexgrid::query::point_p $l {*}$p 3.0 $params]
                if {[dict keys $r] ne [dict keys $ref] || [dict get $r flag] ne [dict get $ref flag]} { incr n; continue }
                foreach k $params { if {[reldiff [dict get $r $k] [dict get $ref $k]] > 1e-12} { incr n } }
            }
            lappend out $n [llength $q]
        }
    }
    set out
} -result {0 100 0 100 0 100 0 100}

test queryp_c-6.2 {query_lut on a placed table: the reference's 602, 603 and 604 messages, word for word, after a valid point} -setup {
    set saved $lut(pqk)
} -body {
    set l [drop_row $saved 3 1]
    set ig [expr {[llength [dict get $l grid vgs]] / 2}]
    set p604 ""
    foreach p [points_near $l $ig 3 60 9] {
        if {[catch {apexgrid::query::point_p $l {*}$p 1.0 $allp} m o] && [dict get $o -errorcode] eq {APEXGRID 604}} { set p604 $p; break }
    }
    set apexgrid::luts([list pqk ss -40]) $l
    set out {}
    foreach p [list {0.5 1.6 0.0 1e-6} {1.6 0.5 0.4 1e-6} $p604] {
        set rc [catch {apexgrid::query::point_p $l {*}$p 1.0 $allp} want]
        set rq [catch {query_lut pqk -corner ss -temp -40 -vgs [list 0.6 [lindex $p 0]] \
            -vds [list 0.05 [lindex $p 1]] -vsb [list 0 [lindex $p 2]] -l [list 1e-6 [lindex $p 3]]} got]
        lappend out $rc $rq [expr {$got eq $want}] [lindex [split $got :] 0]
    }
    # the first point of each call answers
    lappend out [dict get [query_lut pqk -corner ss -temp -40 -vgs 0.6 -vds 0.05 -vsb 0 -l 1e-6] flag]
} -cleanup {
    set apexgrid::luts([list pqk ss -40]) $saved
} -result {1 1 1 APEXGRID-602 1 1 1 APEXGRID-603 1 1 1 APEXGRID-604 ok}

test queryp_c-6.3 {lookup_gmid on a placed table through the kernel = lookup_gmid on the Tcl reference (APEXGRID_NO_C=1)} -setup {
    need_c query_mos
    set saved [array get ::env APEXGRID_NO_C]
} -body {
    set out {}
    foreach {d g l vds vsb} {pqk 12 0.5e-6 0.6 0 pqk 18 1e-6 0.3 0.2 pqg 10 1e-6 0.8 0.4} {
        set ::env(APEXGRID_NO_C) 0
        set rc [catch {lookup_gmid $d -corner ss -temp -40 -gmid $g -l $l -vds $vds -vsb $vsb} got]
        set ::env(APEXGRID_NO_C) 1
        set rr [catch {lookup_gmid $d -corner ss -temp -40 -gmid $g -l $l -vds $vds -vsb $vsb} want]
        lappend out $rc $rr [expr {$got eq $want}]
    }
    set out
} -cleanup {
    unset -nocomplain ::env(APEXGRID_NO_C)
    array set ::env $saved
} -result {0 0 1 0 0 1 0 0 1}

cleanupTests
