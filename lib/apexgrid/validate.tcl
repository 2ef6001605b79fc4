# Validation: query points for the acceptance checks, the current floor and
# the error rule they share.

namespace eval apexgrid::validate {
    variable floors [dict create]
}

# N points drawn with SEED uniformly inside the valid region of LUT in VGS,
# VDS and VSB (rejection on equations (7)-(10)) and log-uniformly in L, each
# off every grid node by at least 2 % of the local grid step.
proc apexgrid::validate::points {lut n seed} {
    draw [dict get $lut grid] [dict get $lut constraint] $n $seed
}

# N points {vgs vds vsb l} drawn with SEED: VGS, VDS and VSB uniformly over
# the span of their axis in GRID and inside constraint CONS (rejection), L
# log-uniformly over its span. An axis named in ON takes one of its GRID
# nodes instead, each equally likely. With OFF, every other axis keeps 2 %
# of the local step away from the nodes of GRID. At most 1000 N candidates.
proc apexgrid::validate::draw {grid cons n seed {on {}} {off 1}} {
    expr {srand($seed)}
    set out {}
    set lmin [lindex [dict get $grid l] 0]
    set lmax [lindex [dict get $grid l] end]
    set tries 0
    while {[llength $out] < $n} {
        if {[incr tries] > 1000 * $n} {
            ::apexgrid::err 1200 $n $seed [llength $out] $tries [list $on]
        }
        set p {}
        foreach k {vgs vds vsb l} {
            set v [dict get $grid $k]
            if {$k in $on} {
                lappend p [lindex $v [expr {int(rand() * [llength $v])}]]
            } elseif {$k eq "l"} {
                lappend p [expr {exp(log($lmin) + rand() * (log($lmax) - log($lmin)))}]
            } else {
                lappend p [expr {[lindex $v 0] + rand() * ([lindex $v end] - [lindex $v 0])}]
            }
        }
        if {![::apexgrid::igrid::valid $cons {*}[lrange $p 0 2]]} continue
        set ok 1
        foreach k {vgs vds vsb l} x $p {
            set v [dict get $grid $k]
            if {!$off || $k in $on || [llength $v] < 2} continue
            set i [::apexgrid::interp::bracket $v $x]
            set h [expr {[lindex $v $i+1] - [lindex $v $i]}]
            if {min($x - [lindex $v $i], [lindex $v $i+1] - $x) < 0.02 * $h} { set ok 0 }
        }
        if {$ok} { lappend out [lmap k {vgs vds vsb l} x $p { if {$k in $on} { set x } else { format %.6g $x } }] }
    }
    return $out
}

# The current floor of MODEL at CORNER/TEMP for width W: the largest drain
# leakage that is not channel current (gate-drain tunnelling, drain junction
# and GIDL currents, |igd| + |ijd| + |igidl|) over 300 points of the valid
# region of LUT. Below it the drain terminal does not carry the table's ID, so ID is
# checked on absolute error there. Measured once per model, corner,
# temperature and width.
proc apexgrid::validate::floor {lut w ng} {
    variable floors
    set key [list [dict get $lut model] [dict get $lut corner] [dict get $lut temp] $w]
    if {![dict exists $floors $key]} {
        set pts [points $lut 300 7]
        set rows [::apexgrid::directop::run [dict get $lut model] [dict get $lut corner] [dict get $lut temp] $w $pts $ng]
        set m 0
        foreach r $rows { set m [expr {max($m, abs([dict get $r leak]))}] }
        dict set floors $key $m
    }
    return [dict get $floors $key]
}

# Error of query value Q against reference REF for parameter P: relative,
# or for ID, gm and gds below the floor (FLOOR for ID, FLOOR/T for gm and
# gds, T the thermal voltage) the absolute error over that floor. Either way
# the gate mos.P holds it (gates.tcl).
proc apexgrid::validate::deviation {p ref q floor T} {
    set f [expr {$p eq "id" ? $floor : $floor / $T}]
    if {$p eq "gmid"} { return [expr {abs($q / $ref - 1)}] }
    if {$p in {id gm gds} && abs($ref) < $f} {
        return [expr {abs($q - $ref) / $f}]
    }
    expr {abs($q / $ref - 1)}
}

# The parameters the acceptance check bounds, each by its gate mos.P
# (gates.tcl: ID, gm and gds at 5 %, absolute below the floor; Cgg 25 %);
# Cgd, Cdd and gm/ID are reported only.
namespace eval apexgrid::validate {
    variable bounded {id gm gds cgg}
}

# Check table LUT (device DEV as loaded) at N points drawn with SEED against
# direct ngspice .op at width NG fingers of the reference width. Returns a
# dict: floor, rows (one dict per point: the point, reference, query, error
# per parameter, flag) and worst (per parameter).
proc apexgrid::validate::accept {dev lut n seed ng} {
    set pts [points $lut $n $seed]
    set w [expr {$ng * [dict get $lut wref]}]
    set ref [::apexgrid::directop::run [dict get $lut model] [dict get $lut corner] [dict get $lut temp] $w $pts $ng]
    set fl [floor $lut $w $ng]
    set T [expr {8.617333262e-5 * ([dict get $lut temp] + 273.15)}]
    dict merge [compare $dev $lut $pts $ref $fl $T $w] [dict create floor $fl T $T]
}

# Table DEV (LUT as loaded) queried at the points PTS for width W against
# the reference rows REF, with floor FL and thermal voltage T: as rows.
proc apexgrid::validate::compare {dev lut pts ref fl T w} {
    set q [::apexgrid::query_lut $dev -corner [dict get $lut corner] -temp [dict get $lut temp] -w $w \
        -vgs [lmap p $pts { lindex $p 0 }] -vds [lmap p $pts { lindex $p 1 }] \
        -vsb [lmap p $pts { lindex $p 2 }] -l [lmap p $pts { lindex $p 3 }]]
    if {[llength $pts] == 1} { set q [list $q] }
    rows $pts $ref $q $fl $T
}

# The rows of the check at the points PTS: reference REF and query Q (one
# dict per point each), floor FL and thermal voltage T. Returns a dict:
# rows (per point: point, ref_P, q_P, err_P, flag) and worst (per parameter).
proc apexgrid::validate::rows {pts ref q fl T} {
    set rows {}
    set worst [dict create]
    foreach p {id gm gds cgg cgd cdd gmid} { dict set worst $p 0.0 }
    foreach pt $pts a $ref b $q {
        set r [dict create point $pt flag [dict get $b flag]]
        dict set a gmid [expr {[dict get $a gm] / [dict get $a id]}]
        foreach p {id gm gds cgg cgd cdd gmid} {
            set e [deviation $p [dict get $a $p] [dict get $b $p] $fl $T]
            # gm/ID is reported only, and only above the floor (below it, a
            # ratio of two currents the drain does not carry)
            if {$p eq "gmid" && abs([dict get $a id]) < $fl} { set e 0.0 }
            dict set r ref_$p [dict get $a $p]
            dict set r q_$p [dict get $b $p]
            dict set r err_$p $e
            if {$e > [dict get $worst $p]} { dict set worst $p $e }
        }
        lappend rows $r
    }
    dict create rows $rows worst $worst
}

# Parameters of RESULT (from accept) outside their gates: {param count}.
proc apexgrid::validate::outside {result} {
    variable bounded
    ::apexgrid::gate::count_outside mos $bounded [dict get $result rows]
}

# The judge (tools/judge.tcl, tools/f5_job.tcl, reports/format5.md): a grid
# choice measured against point sets of its own seeds, never those of the
# acceptance sets, which judge a choice and must not choose it. ref is the
# dense set simulated once per table (tools/judge_ref.tcl); plane, vsb and l
# are simulated per choice: VSB and L on table nodes (the error within a
# VGS-VDS plane), L on a node with VSB free (plane + VSB), VSB on a node
# with L free (plane + L); vds has VGS on the table's own node of the
# point's plane as well (VDS alone). Each: {count seed axes-on-nodes}.
namespace eval apexgrid::validate {
    variable accept_sets {200 1 1000 2}
    variable judge_sets {ref {4000 11 {}} plane {300 12 {vsb l}} vsb {300 13 l} l {300 14 vsb} vds {300 15 {vsb l vgs}}}
}

# Worst, median and count outside gate GATE of the errors ERRS: a dict
# worst median over n.
proc apexgrid::validate::stats {errs gate} {
    set s [lsort -real [lmap e $errs { expr {abs($e)} }]]
    set n [llength $s]
    if {!$n} { return [dict create worst 0.0 median 0.0 over 0 n 0] }
    set m [expr {$n / 2}]
    set med [expr {$n % 2 ? [lindex $s $m] : 0.5 * ([lindex $s $m-1] + [lindex $s $m])}]
    set over 0
    foreach e $s { if {![::apexgrid::gate::within $gate $e]} { incr over } }
    dict create worst [lindex $s end] median $med over $over n $n
}

# stats of ID, gm, gds and Cgg over ROWS (from rows): {P stats ..}.
proc apexgrid::validate::row_stats {rows} {
    variable bounded
    set out {}
    foreach p $bounded { dict set out $p [stats [lmap r $rows { dict get $r err_$p }] mos.$p] }
    return $out
}

# The reference set of device DEV (defined, with a grid) at CORNER/TEMP for
# the judge: the points of judge_sets ref over the span of its grid (the end
# nodes) under its constraint, on no grid's nodes, simulated by direct
# ngspice .op at NG fingers of its reference width, with the floor (floor)
# at that width. Returns a dict for judge_load.
proc apexgrid::validate::judge_ref {dev corner temp ng} {
    variable judge_sets
    lassign [dict get $judge_sets ref] n seed
    set model [::apexgrid::device_get $dev model]
    set grid [::apexgrid::device_get $dev grid]
    set cons [::apexgrid::device_constraint $dev]
    set span [dict map {k v} $grid { list [lindex $v 0] [lindex $v end] }]
    set pts [draw $span $cons $n $seed {} 0]
    set w [expr {$ng * [::apexgrid::device_get $dev wref]}]
    set lut [dict create model $model corner $corner temp $temp grid $grid constraint $cons]
    set ref [::apexgrid::directop::run $model $corner $temp $w $pts $ng]
    dict create model $model corner $corner temp $temp seed $seed ng $ng w $w span $span constraint $cons \
        floor [floor $lut $w $ng] T [expr {8.617333262e-5 * ($temp + 273.15)}] points $pts ref $ref
}

# The reference set in file PATH (judge_ref, as tools/judge_ref.tcl writes
# it), checked to be that of MODEL/CORNER/TEMP.
proc apexgrid::validate::judge_load {path model corner temp} {
    if {![file readable $path]} { ::apexgrid::err 1201 $path $model $corner $temp }
    set f [open $path]
    set ref [read $f]
    close $f
    foreach {k v} [list model $model corner $corner temp $temp] {
        if {![dict exists $ref $k] || [dict get $ref $k] != $v} {
            ::apexgrid::err 1202 $path $k [expr {[dict exists $ref $k] ? [dict get $ref $k] : "nothing"}] $v
        }
    }
    return $ref
}

# The judge's figures of table DEV (LUT as loaded) against reference set
# REF (judge_load): row_stats at the reference points (ref) and, simulated
# here, at the points of judge_sets plane, vsb and l, whose node axes take
# the nodes of LUT inside the reference span. Returns {set row_stats ..}.
proc apexgrid::validate::judge {dev lut ref} {
    variable judge_sets
    set span [dict get $ref span]
    set g [dict get $lut grid]
    dict for {k s} $span {
        lassign $s lo hi
        set v [dict get $g $k]
        if {[lindex $v 0] > $lo || [lindex $v end] < $hi} {
            ::apexgrid::err 1203 $dev $k [lindex $v 0] [lindex $v end] $lo $hi
        }
    }
    set w [dict get $ref w]
    set fl [dict get $ref floor]
    set T [dict get $ref T]
    set out [dict create ref [row_stats [dict get [compare $dev $lut [dict get $ref points] [dict get $ref ref] $fl $T $w] rows]]]
    foreach {name set} $judge_sets {
        if {$name eq "ref"} continue
        lassign $set n seed on
        set grid $span
        foreach k $on {
            lassign [dict get $span $k] lo hi
            dict set grid $k [lmap x [dict get $g $k] { if {$x >= $lo && $x <= $hi} { set x } else continue }]
        }
        if {"vgs" in $on} {
            # VGS on the table's own nodes of the point's plane (placed
            # nodes differ per plane), VSB and L on nodes: VDS alone
            set pts [lmap p [draw $grid [dict get $ref constraint] $n $seed [lsearch -all -inline -not $on vgs] 0] {
                snap_vgs $lut $p [dict get $ref constraint]
            }]
        } else {
            set pts [draw $grid [dict get $ref constraint] $n $seed $on 0]
        }
        set sim [::apexgrid::directop::run [dict get $ref model] [dict get $ref corner] [dict get $ref temp] $w $pts [dict get $ref ng]]
        dict set out $name [row_stats [dict get [compare $dev $lut $pts $sim $fl $T $w] rows]]
    }
    return $out
}

# Point P ({vgs vds vsb l}, VSB and L on nodes of LUT) with VGS moved to the
# nearest node of its plane's VGS axis that keeps it valid under CONS.
proc apexgrid::validate::snap_vgs {lut p cons} {
    lassign $p vgs vds vsb l
    set kb [lsearch -real -exact [dict get $lut grid vsb] $vsb]
    set ml [lsearch -real -exact [dict get $lut grid l] $l]
    set best ""
    foreach v [::apexgrid::place::plane_vgs [::apexgrid::query::prepare $lut] $kb $ml] {
        if {![::apexgrid::igrid::valid $cons $v $vds $vsb]} continue
        if {$best eq "" || abs($v - $vgs) < abs($best - $vgs)} { set best $v }
    }
    list $best $vds $vsb $l
}

namespace eval apexgrid {
    # the judge (1200-1219)
    msg_def 1200 validate "draw: %s points with seed %s: only %s valid after %s candidates (axes on nodes: %s); the span and constraint leave no room"
    msg_def 1201 validate "judge: no reference set %s for %s %s %s C; make judge-ref writes it"
    msg_def 1202 validate "judge: reference set %s holds %s '%s', not '%s'; make judge-ref rewrites it"
    msg_def 1203 validate "judge: grid choice %s: its %s axis spans %s..%s, short of the reference span %s..%s; the choice must cover the region the points are drawn in"
}
