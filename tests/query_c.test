# query_c.test: the C query kernel ::apexgrid_c::query_mos (csrc/mosquery.c)
# against the Tcl reference apexgrid::query::point, on tables of tables/
# (LV and HV, NMOS and PMOS, several corners and temperatures), on copies of
# them with planted faults and on reduced copies (one L, one VSB). Every
# point is compared: same flag, values within 1e-12 relative, and the
# kernel leaves to Tcl ("tcl") exactly the points on which the reference
# raises an error. The kernel tests fail (naming the kernel) when
# build/libapexgrid_c.so is not built; the query_lut tests run on whichever path is in use
# (APEXGRID_NO_C=1: the Tcl reference) and must agree with the reference.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::testdir qcompare.tcl]

# Read tables/NAME.lut as device q_NAME; returns its lut dict.
proc table {name} {
    set parts [split $name _]
    set corner [lindex $parts end-1]
    set temp [string map {m -} [lindex $parts end]]
    read_lut -file [file join $::repo tables $name.lut] -device q_$name
    apexgrid::lut_get q_$name $corner $temp
}

set names {sg13_lv_nmos_tt_27 sg13_lv_pmos_ss_m40 sg13_lv_nmos_ff_125 sg13_hv_nmos_sf_m40 sg13_hv_pmos_fs_27 sg13_hv_pmos_tt_125}
foreach name $names { set lut($name) [table $name] }

set seed 1
foreach name $names {
    incr seed
    test query_c-1.$seed "kernel = reference on $name: random valid points, grid nodes and edges, VDS = 0, boundaries" -body {
    need_c query_mos
        set r [compare $lut($name) [test_points $lut($name) 40 $seed]]
        # the point set must reach every outcome
        list [dict get $r bad] [dict get $r fallback] [expr {[dict get $r maxrel] <= 1e-12}] \
            [expr {[dict get $r ok] > 100}] [expr {[dict get $r near] > 0}] [expr {[dict get $r error] > 40}]
    } -result {{} 0 1 1 1 1}
}

test query_c-2.1 {kernel = reference with planted faults: ID < 0 (tnode error), gds = 0 and gds < 0 (linear gds path), gmb = Inf, a missing row (604)} -body {
    need_c query_mos
    set base $lut(sg13_lv_nmos_tt_27)
    set g [dict get $base grid]
    set nv [llength [dict get $g vgs]]
    set ig [expr {$nv / 2}]
    set bad {}
    set counts {}
    foreach fault {id gds0 gdsneg gmb row} {
        set l $base
        set packed [dict get $l packed]
        for {set ml 0} {$ml < [llength [dict get $g l]]} {incr ml} {
            switch $fault {
                id     { set x [nodex $l $ig 3 1 $ml]; dict set packed id [lreplace [dict get $packed id] $x $x -1e-6] }
                gds0   { set x [nodex $l $ig 0 0 $ml]; dict set packed gds [lreplace [dict get $packed gds] $x $x 0.0] }
                gdsneg { set x [nodex $l $ig 3 0 $ml]; dict set packed gds [lreplace [dict get $packed gds] $x $x -1e-9] }
                gmb    { set x [nodex $l $ig 4 1 $ml]; dict set packed gmb [lreplace [dict get $packed gmb] $x $x Inf] }
            }
        }
        dict set l packed $packed
        if {$fault eq "row"} {
            set r [expr {3 + [llength [dict get $g vds]] * 1}]
            dict set l layout lo [lreplace [dict get $l layout lo] $r $r -1]
        }
        set c [compare $l [points_near $l $ig 3 60 [string length $fault]]]
        lappend bad {*}[dict get $c bad]
        lappend counts [expr {[dict get $c ok] + [dict get $c near] > 0}] [expr {[dict get $c fallback]}]
    }
    list $bad $counts
} -result {{} {1 0 1 0 1 0 1 0 1 0}}

test query_c-2.2 {planted faults reach both outcomes: some points answer, some raise (a tnode error, 604)} -body {
    need_c query_mos
    set base $lut(sg13_lv_nmos_tt_27)
    set g [dict get $base grid]
    set ig [expr {[llength [dict get $g vgs]] / 2}]
    set l $base
    set r [expr {3 + [llength [dict get $g vds]] * 1}]
    dict set l layout lo [lreplace [dict get $l layout lo] $r $r -1]
    set c604 [compare $l [points_near $l $ig 3 60 9]]
    set l $base
    set packed [dict get $l packed]
    for {set ml 0} {$ml < [llength [dict get $g l]]} {incr ml} {
        set x [nodex $l $ig 3 1 $ml]
        dict set packed id [lreplace [dict get $packed id] $x $x -1e-6]
    }
    dict set l packed $packed
    set cid [compare $l [points_near $l $ig 3 60 10]]
    list [expr {[dict get $c604 error] > 0}] [expr {[dict get $cid error] > 0}] \
        [expr {[dict get $cid ok] + [dict get $cid near] > 0}]
} -result {1 1 1}

test query_c-2.3 {planted fault gmb = Inf: points whose shifted plane raises (caught, eta = 0 used instead) answer as in the reference} -setup {
    need_c query_mos
    rename apexgrid::query::plane apexgrid::query::plane_ref
    # count the errors of shifted planes (called with eta: 9 arguments)
    proc apexgrid::query::plane {args} {
        if {[catch {uplevel 1 [list apexgrid::query::plane_ref {*}$args]} r o]} {
            if {[llength $args] == 9} { incr ::caught }
            return -options $o $r
        }
        return $r
    }
} -body {
    set l $lut(sg13_lv_nmos_tt_27)
    set g [dict get $l grid]
    set ig [expr {[llength [dict get $g vgs]] / 2}]
    set packed [dict get $l packed]
    for {set ml 0} {$ml < [llength [dict get $g l]]} {incr ml} {
        set x [nodex $l $ig 4 1 $ml]
        dict set packed gmb [lreplace [dict get $packed gmb] $x $x Inf]
    }
    dict set l packed $packed
    set pts {}
    foreach p [points_near $l $ig 3 60 3] {
        set ::caught 0
        if {![catch {apexgrid::query::point $l {*}$p 1.0 $allp}] && $::caught} { lappend pts $p }
    }
    set c [compare $l $pts]
    list [expr {[llength $pts] > 0}] [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] + [dict get $c near] == [llength $pts]}]
} -cleanup {
    rename apexgrid::query::plane {}
    rename apexgrid::query::plane_ref apexgrid::query::plane
} -result {1 {} 0 1}

test query_c-3.1 {kernel = reference on a one-L table and on a one-VSB table (LV and HV)} -body {
    need_c query_mos
    set out {}
    set s 20
    foreach name {sg13_lv_nmos_tt_27 sg13_hv_pmos_fs_27} {
        foreach cut {one_l one_vsb} {
            set l [$cut $lut($name)]
            set c [compare $l [apexgrid::validate::points $l 60 [incr s]]]
            lappend out [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] + [dict get $c near] > 0}]
        }
    }
    set out
} -result {{} 0 1 {} 0 1 {} 0 1 {} 0 1}

test query_c-3.2 {kernel = reference with three-point slopes (interp::slope_mode fd)} -setup {
    need_c query_mos
    set apexgrid::interp::slope_mode fd
} -body {
    set c [compare $lut(sg13_hv_nmos_sf_m40) [test_points $lut(sg13_hv_nmos_sf_m40) 15 31]]
    list [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] > 20}]
} -cleanup {
    set apexgrid::interp::slope_mode pchip
} -result {{} 0 1}

test query_c-3.3 {kernel = reference at width scale 7} -body {
    need_c query_mos
    set c [compare $lut(sg13_lv_pmos_ss_m40) [apexgrid::validate::points $lut(sg13_lv_pmos_ss_m40) 40 5] 7.0]
    list [dict get $c bad] [dict get $c fallback] [expr {[dict get $c ok] + [dict get $c near]}]
} -result {{} 0 40}

test query_c-4.1 {a table with an integer value (Tcl integer arithmetic) goes to the Tcl reference, point by point} -body {
    need_c query_mos
    set l $lut(sg13_lv_nmos_tt_27)
    dict set l grid vds [lreplace [dict get $l grid vds] 0 0 0]
    set pts [apexgrid::validate::points $l 10 3]
    list [lsort -unique [lmap c [ckernel $l $pts] { lindex $c 0 }]] [dict get [compare $l $pts] bad]
} -result {tcl {}}

test query_c-4.2 {the kernel's cache follows the table object: a changed copy answers for itself, the original is unchanged} -body {
    need_c query_mos
    set a $lut(sg13_lv_nmos_tt_27)
    set pts [apexgrid::validate::points $a 20 8]
    set before [ckernel $a $pts]
    set b $a
    dict set b packed id [lmap v [dict get $b packed id] { expr {2.0 * $v} }]
    set cb [compare $b $pts]
    set after [ckernel $a $pts]
    list [expr {$before eq $after}] [dict get $cb bad] [expr {[lindex $before 0 1] != [lindex [ckernel $b $pts] 0 1]}]
} -result {1 {} 1}

# query_lut end to end, on whichever path is in use, against the reference

test query_c-5.1 {query_lut = reference point by point on 200 points (LV and HV), width 3 wref, all and some parameters} -body {
    set out {}
    foreach name {sg13_lv_nmos_ff_125 sg13_hv_pmos_tt_125} {
        set l $lut($name)
        set pts [apexgrid::validate::points $l 100 17]
        lassign [split $name _] - - - corner temp
        set w [expr {3 * [dict get $l wref]}]
        foreach params [list $allp {gmid gds id}] {
            set q [query_lut q_$name -corner $corner -temp [string map {m -} $temp] -w $w -param $params \
                -vgs [lmap p $pts { lindex $p 0 }] -vds [lmap p $pts { lindex $p 1 }] \
                -vsb [lmap p $pts { lindex $p 2 }] -l [lmap p $pts { lindex $p 3 }]]
            set n 0
            foreach p $pts r $q {
                set ref [apexgrid::query::point $l {*}$p 3.0 $params]
                if {[dict keys $r] ne [dict keys $ref] || [dict get $r flag] ne [dict get $ref flag]} { incr n; continue }
                foreach k $params { if {[reldiff [dict get $r $k] [dict get $ref $k]] > 1e-12} { incr n } }
            }
            lappend out $n [llength $q]
        }
    }
    set out
} -result {0 100 0 100 0 100 0 100}

# the reference's message for a point outside the grid
catch {apexgrid::query::point $lut(sg13_lv_nmos_tt_27) 0.5 1.6 0.0 1e-6 1.0 $allp} want602

test query_c-5.2 {query_lut: a point outside the grid after a valid one raises the reference's 602} -body {
    query_lut q_sg13_lv_nmos_tt_27 -corner tt -temp 27 -vgs {0.6 0.5} -vds {0.3 1.6} -vsb {0 0.0} -l {1e-6 1e-6}
} -returnCodes error -result $want602

test query_c-5.3 {query_lut: the reference's 602 and 603 messages, word for word} -body {
    set l $lut(sg13_hv_nmos_sf_m40)
    set out {}
    foreach p {{0.5 0.3 0.0 2e-4} {3.2 0.5 1.0 1e-6} {1.0 3.0 1.0 1e-6}} {
        set rc [catch {apexgrid::query::point $l {*}$p 1.0 $allp} want]
        set rq [catch {query_lut q_sg13_hv_nmos_sf_m40 -corner sf -temp -40 -vgs [list 0.6 [lindex $p 0]] \
            -vds [list 0.4 [lindex $p 1]] -vsb [list 0 [lindex $p 2]] -l [list 1e-6 [lindex $p 3]]} got]
        lappend out $rc $rq [expr {$got eq $want}] [lindex [split $got :] 0]
    }
    set out
} -result {1 1 1 APEXGRID-602 1 1 1 APEXGRID-603 1 1 1 APEXGRID-603}

test query_c-5.4 {query_lut: a missing row gives the reference's 604} -setup {
    set saved $lut(sg13_lv_nmos_tt_27)
} -body {
    set l $saved
    set g [dict get $l grid]
    set r [expr {3 + [llength [dict get $g vds]] * 1}]
    dict set l layout lo [lreplace [dict get $l layout lo] $r $r -1]
    set apexgrid::luts([list q_sg13_lv_nmos_tt_27 tt 27]) $l
    # a valid point whose cell (VDS bracket 3, VSB bracket 1) needs that row
    set vgs [expr {([lindex [dict get $g vgs] 8] + [lindex [dict get $g vgs] 9]) / 2}]
    set vds [expr {([lindex [dict get $g vds] 3] + [lindex [dict get $g vds] 4]) / 2}]
    set vsb [expr {([lindex [dict get $g vsb] 1] + [lindex [dict get $g vsb] 2]) / 2}]
    catch {apexgrid::query::point $l $vgs $vds $vsb 1e-6 1.0 $allp} want
    set rc [catch {query_lut q_sg13_lv_nmos_tt_27 -corner tt -temp 27 -vgs $vgs -vds $vds -vsb $vsb -l 1e-6} got]
    list $rc [expr {$got eq $want}] [lindex [split $got :] 0]
} -cleanup {
    set apexgrid::luts([list q_sg13_lv_nmos_tt_27 tt 27]) $saved
} -result {1 1 APEXGRID-604}

test query_c-6.1 {lookup_gmid through the kernel = lookup_gmid on the Tcl reference (APEXGRID_NO_C=1), answers and the 606 refusal} -setup {
    need_c query_mos
    set saved [array get ::env APEXGRID_NO_C]
} -body {
    set cases {
        q_sg13_lv_nmos_tt_27 tt 27 12 0.5e-6 0.6 0
        q_sg13_lv_nmos_tt_27 tt 27 18 1e-6 0.3 0.2
        q_sg13_hv_pmos_fs_27 fs 27 10 1e-6 1.0 0.5
        q_sg13_lv_nmos_tt_27 tt 27 80 0.5e-6 0.6 0
    }
    set out {}
    foreach {dev c t g l vds vsb} $cases {
        set ::env(APEXGRID_NO_C) 0
        set rc [catch {lookup_gmid $dev -corner $c -temp $t -gmid $g -l $l -vds $vds -vsb $vsb} got]
        set ::env(APEXGRID_NO_C) 1
        set rr [catch {lookup_gmid $dev -corner $c -temp $t -gmid $g -l $l -vds $vds -vsb $vsb} want]
        lappend out $rc $rr [expr {$got eq $want}]
    }
    set out
} -cleanup {
    unset -nocomplain ::env(APEXGRID_NO_C)
    array set ::env $saved
} -result {0 0 1 0 0 1 0 0 1 1 1 1}

cleanupTests
