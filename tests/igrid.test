# The incomplete-grid layout (lib/apexgrid/igrid.tcl) against hand counts of
# ../shared/seeds/000 (sections 3 and 4, equations (1)-(14)): valid-point
# counts, offset arrays, the index of equations (4) and (12) with the L
# stride, pack/index round trips, the edge fix of figure 13, formulas (13)
# and (14), and the direct count of tools/formulas_report.tcl. No ngspice.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::repo tools formulas_report.tcl]

namespace eval ::igt {}

# Full-grid value of point (ig, jd, kb, ml): a real number distinct per point,
# so that a value from the wrong place never matches by accident.
proc ::igt::fval {ig jd kb ml} { expr {1.0 + 1.1 * $ig + 37.3 * $jd + 1013.7 * $kb + 50021.9 * $ml} }

# Full-grid flat list of GRID (index ig + nvgs*(jd + nvds*(kb + nvsb*ml))).
proc ::igt::full {grid} {
    set out {}
    set n [lmap k {vgs vds vsb l} { llength [dict get $grid $k] }]
    lassign $n ng nd nb nl
    for {set ml 0} {$ml < $nl} {incr ml} {
        for {set kb 0} {$kb < $nb} {incr kb} {
            for {set jd 0} {$jd < $nd} {incr jd} {
                for {set ig 0} {$ig < $ng} {incr ig} { lappend out [fval $ig $jd $kb $ml] }
            }
        }
    }
    return $out
}

# Check LAYOUT of GRID against equations (4) and (12): the indices of the
# stored points (every L) are a bijection onto 0..n3*nl-1; each equals
# ig + nvgs*(jd + nvds*kb) + OS(jd,kb) + ml*n3; pack then index gives the
# full-grid value; unstored points have index -1. Returns a list of faults.
proc ::igt::check {grid lay} {
    set bad {}
    lassign [lmap k {vgs vds vsb l} { llength [dict get $grid $k] }] ng nd nb nl
    set n3 [dict get $lay n3]
    set packed [apexgrid::igrid::pack $lay [full $grid]]
    if {[llength $packed] != $n3 * $nl} { lappend bad "packed length [llength $packed] != [expr {$n3 * $nl}]" }
    set seen [dict create]
    for {set ml 0} {$ml < $nl} {incr ml} {
        for {set kb 0} {$kb < $nb} {incr kb} {
            for {set jd 0} {$jd < $nd} {incr jd} {
                set r [expr {$jd + $nd * $kb}]
                set lo [lindex [dict get $lay lo] $r]
                set hi [lindex [dict get $lay hi] $r]
                set os [lindex [dict get $lay os] $r]
                for {set ig 0} {$ig < $ng} {incr ig} {
                    set i [apexgrid::igrid::index $lay $ig $jd $kb $ml]
                    set stored [expr {$lo >= 0 && $ig >= $lo && $ig <= $hi}]
                    if {!$stored} {
                        if {$i != -1} { lappend bad "($ig $jd $kb $ml) not stored but index $i" }
                        continue
                    }
                    set want [expr {$ig + $ng * ($jd + $nd * $kb) + $os + $ml * $n3}]
                    if {$i != $want} { lappend bad "($ig $jd $kb $ml) index $i, equation (12) gives $want" }
                    if {[dict exists $seen $i]} { lappend bad "index $i twice" }
                    dict set seen $i 1
                    if {[lindex $packed $i] != [fval $ig $jd $kb $ml]} { lappend bad "($ig $jd $kb $ml) packed value wrong" }
                }
            }
        }
    }
    set keys [lsort -integer [dict keys $seen]]
    if {[llength $keys] != $n3 * $nl || ([llength $keys] && ([lindex $keys 0] != 0 || [lindex $keys end] != $n3 * $nl - 1))} {
        lappend bad "indices not onto 0..[expr {$n3 * $nl - 1}]"
    }
    return $bad
}

# Figure 3 style 2D grid: VGS and VSB 0..1.2 step 0.3, one VDS (0), VGB <= 1.2
# (one-sided), no VDB limit (VDB = VSB stays within 0..1.2 anyway), two L.
# Valid points per VSB row (VGS + VSB <= 1.2):
#   VSB 0   : VGS 0 .3 .6 .9 1.2 -> 5
#   VSB 0.3 : VGS 0 .3 .6 .9     -> 4
#   VSB 0.6 : VGS 0 .3 .6        -> 3
#   VSB 0.9 : VGS 0 .3           -> 2
#   VSB 1.2 : VGS 0              -> 1      total 15 of 25
# Rows r = kb (nvds = 1), lo = 0 in each; OS(r) = (points before r) - 5r:
#   0 - 0 = 0, 5 - 5 = 0, 9 - 10 = -1, 12 - 15 = -3, 14 - 20 = -6.
set ::g2 [dict create vgs {0 0.3 0.6 0.9 1.2} vds {0} vsb {0 0.3 0.6 0.9 1.2} l {1e-6 2e-6}]
set ::c2 [dict create vgb {{} 1.2} vdb {{} {}}]

test igrid-1.1 {figure 3 grid: 15 valid points, fix off stores exactly those} -body {
    set lay [apexgrid::igrid::layout $::g2 $::c2 0]
    list [dict get $lay nvalid3] [dict get $lay n3] [dict get $lay os]
} -result {15 15 {0 0 -1 -3 -6}}

test igrid-1.2 {figure 3 grid: index is a bijection, equations (4)/(12), pack round trip} -body {
    ::igt::check $::g2 [apexgrid::igrid::layout $::g2 $::c2 0]
} -result {}

test igrid-1.3 {figure 3 grid with the fix on: same checks, more points stored} -body {
    set lay [apexgrid::igrid::layout $::g2 $::c2 1]
    list [expr {[dict get $lay n3] > 15}] [dict get $lay nvalid3] [::igt::check $::g2 $lay]
} -result {1 15 {}}

# Figure 7 style two-sided case: VGS and VSB -0.6..1.2 step 0.3 (7 each), one
# VDS (0), 0 <= VGB <= 1.2. With i, k the indices, VGB = -1.2 + 0.3 (i + k),
# valid when 4 <= i + k <= 8:
#   k 0 (VSB -0.6): i 4..6 -> 3     k 4 (VSB 0.6): i 0..4 -> 5
#   k 1 (VSB -0.3): i 3..6 -> 4     k 5 (VSB 0.9): i 0..3 -> 4
#   k 2 (VSB 0)   : i 2..6 -> 5     k 6 (VSB 1.2): i 0..2 -> 3
#   k 3 (VSB 0.3) : i 1..5 -> 5                       total 29 of 49
# OS(r) = (points before r) - lo(r) - 7r:
#   r0: 0-4-0 = -4    r1: 3-3-7 = -7    r2: 7-2-14 = -9   r3: 12-1-21 = -10
#   r4: 17-0-28 = -11 r5: 22-0-35 = -13 r6: 26-0-42 = -16
set ::g7 [dict create vgs {-0.6 -0.3 0 0.3 0.6 0.9 1.2} vds {0} vsb {-0.6 -0.3 0 0.3 0.6 0.9 1.2} l {1e-6 2e-6 4e-6}]
set ::c7 [dict create vgb {0 1.2} vdb {{} {}}]

test igrid-2.1 {figure 7 two-sided grid: 29 valid points, hand offsets per row} -body {
    set lay [apexgrid::igrid::layout $::g7 $::c7 0]
    list [dict get $lay nvalid3] [dict get $lay n3] [dict get $lay vlo] [dict get $lay os]
} -result {29 29 {4 3 2 1 0 0 0} {-4 -7 -9 -10 -11 -13 -16}}

test igrid-2.2 {figure 7 grid: bijection, equation (12), pack round trip (fix off and on)} -body {
    list [::igt::check $::g7 [apexgrid::igrid::layout $::g7 $::c7 0]] \
         [::igt::check $::g7 [apexgrid::igrid::layout $::g7 $::c7 1]]
} -result {{} {}}

# 3D case with both constraints: VGS {0 .4 .8 1.2}, VDS {0 .6 1.2}, VSB
# {0 .6 1.2}, VGB and VDB in [0, 1.2]:
#   VSB 0  : every VDS, every VGS            -> 3 rows x 4 = 12
#   VSB 0.6: VDS 0, 0.6 (1.8 > 1.2 out); VGS 0, 0.4 -> 2 rows x 2 = 4
#   VSB 1.2: VDS 0 only; VGS 0 only          -> 1       total 17 of 36
# Rows r = jd + 3 kb: r0-2 lo 0 hi 3, r3-4 lo 0 hi 1, r5 empty, r6 lo 0 hi 0,
# r7-8 empty. OS(r) = (points before r) - lo - 4r (empty rows: before - 4r):
#   0, 4-4=0, 8-8=0, 12-12=0, 14-16=-2, 16-20=-4, 16-24=-8, 17-28=-11, 17-32=-15
set ::g3 [dict create vgs {0 0.4 0.8 1.2} vds {0 0.6 1.2} vsb {0 0.6 1.2} l {1e-6 2e-6}]
set ::c3 [dict create vgb {0 1.2} vdb {0 1.2}]

test igrid-3.1 {3D grid with VGB and VDB: 17 valid points, hand offsets} -body {
    set lay [apexgrid::igrid::layout $::g3 $::c3 0]
    list [dict get $lay nvalid3] [dict get $lay n3] [dict get $lay lo] [dict get $lay hi] [dict get $lay os]
} -result {17 17 {0 0 0 0 0 -1 0 -1 -1} {3 3 3 1 1 -1 0 -1 -1} {0 0 0 0 -2 -4 -8 -11 -15}}

test igrid-3.2 {3D grid: bijection, equations (4)/(12) with the L stride, pack round trip} -body {
    list [::igt::check $::g3 [apexgrid::igrid::layout $::g3 $::c3 0]] \
         [::igt::check $::g3 [apexgrid::igrid::layout $::g3 $::c3 1]]
} -result {{} {}}

test igrid-3.3 {the offset array has length(VDS) x length(VSB) entries (equation (11)), not growing with L} -body {
    set lay [apexgrid::igrid::layout $::g3 $::c3 1]
    llength [dict get $lay os]
} -result 9

# --- the edge fix (paper section 4, figure 13) ----------------------------

# Indices of the interpolation cell around Q in the sorted vector V: {i i+1},
# i the last grid index with V(i) <= Q (clamped so that i+1 exists); {0} for
# a one-point vector.
proc ::igt::cell {v q} {
    set n [llength $v]
    if {$n == 1} { return 0 }
    set i 0
    while {$i < $n - 2 && [lindex $v [expr {$i + 1}]] <= $q} { incr i }
    list $i [expr {$i + 1}]
}

# Number of valid random query points (fixed seed) of GRID under CONS whose
# interpolation cell has a corner that is not stored in the layout with
# fix EXTRA; also the number of valid points tried.
proc ::igt::lost {grid cons extra npts seed} {
    set lay [apexgrid::igrid::layout $grid $cons $extra]
    expr {srand($seed)}
    set ranges {}
    foreach k {vgs vds vsb} { lappend ranges [lindex [dict get $grid $k] 0] [lindex [dict get $grid $k] end] }
    set lost 0
    set tried 0
    for {set p 0} {$p < $npts} {incr p} {
        set q {}
        foreach {a b} $ranges { lappend q [expr {$a + rand() * ($b - $a)}] }
        lassign $q qg qd qb
        if {![apexgrid::igrid::valid $cons $qg $qd $qb]} continue
        incr tried
        set miss 0
        foreach ig [cell [dict get $grid vgs] $qg] {
            foreach jd [cell [dict get $grid vds] $qd] {
                foreach kb [cell [dict get $grid vsb] $qb] {
                    if {[apexgrid::igrid::index $lay $ig $jd $kb 0] < 0} { set miss 1 }
                }
            }
        }
        incr lost $miss
    }
    list $lost $tried
}

# Figure 13: a rectangular grid, VGS step 0.2, VSB step 0.3 (and VDS step 0.3).
set ::g13 [dict create vgs {0 0.2 0.4 0.6 0.8 1.0 1.2} vds {0 0.3 0.6 0.9 1.2} vsb {0 0.3 0.6 0.9 1.2} l {1e-6}]
set ::c13 [dict create vgb {0 1.2} vdb {0 1.2}]

test igrid-4.1 {figure 13: (VGS 0.85, VSB 0.3) is valid, its right neighbour (1.0, 0.3) is lost with the fix off, kept with it on} -body {
    set off [apexgrid::igrid::layout $::g13 $::c13 0]
    set on [apexgrid::igrid::layout $::g13 $::c13 1]
    list [apexgrid::igrid::valid $::c13 0.85 0 0.3] \
        [apexgrid::igrid::index $off 5 0 1 0] [expr {[apexgrid::igrid::index $on 5 0 1 0] >= 0}] \
        [apexgrid::igrid::index $off 4 0 2 0] [expr {[apexgrid::igrid::index $on 4 0 2 0] >= 0}]
} -result {1 -1 1 -1 1}

test igrid-4.2 {edge fix on: every cell corner of 3000 random valid points (seed 7) is stored; off: some are lost} -body {
    lassign [::igt::lost $::g13 $::c13 1 3000 7] lost_on tried
    lassign [::igt::lost $::g13 $::c13 0 3000 7] lost_off
    list $lost_on [expr {$lost_off > 0}] [expr {$tried > 500}]
} -result {0 1 1}

test igrid-4.3 {edge fix on a two-sided 3D grid (VGS, VSB from -0.6; VGB, VDB in [0, 1.2]): nothing lost; off: some lost} -body {
    set g [dict create vgs {-0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1.0 1.2} vds {0 0.25 0.5 0.75 1.0 1.2} \
        vsb {-0.6 -0.3 0 0.3 0.6 0.9 1.2} l {1e-6}]
    set c [dict create vgb {0 1.2} vdb {0 1.2}]
    lassign [::igt::lost $g $c 1 3000 11] lost_on tried
    lassign [::igt::lost $g $c 0 3000 11] lost_off
    list $lost_on [expr {$lost_off > 0}] [expr {$tried > 300}]
} -result {0 1 1}

# --- formulas (13) and (14) ---------------------------------------------------

# (13) by hand: N = 6, C = 15, L 10, VGS 23: 100 / (6*15*10*23) = 100/20700
# = 0.0048309178...; the paper's example N = 11, C = 1, L = VGS = 11:
# 100/1331 = 0.0751314800...
test igrid-5.1 {os_overhead is equation (13)} -body {
    list [format %.10f [apexgrid::igrid::os_overhead 6 15 10 23]] [format %.10f [apexgrid::igrid::os_overhead 11 1 11 11]]
} -result {0.0048309179 0.0751314801}

# (14) by hand: figure 3 grid 25 full, 15 kept: 100*10/25 = 40; n = 200 square
# grid, 8e6 full, 200*201*401/6 = 2686700 kept: 100*5313300/8e6 = 66.41625.
test igrid-5.2 {saving is equation (14)} -body {
    list [apexgrid::igrid::saving 25 15] [apexgrid::igrid::saving 8000000 2686700]
} -result {40.0 66.41625}

test igrid-5.3 {saving of the figure 3 grid from its layout} -body {
    set lay [apexgrid::igrid::layout $::g2 $::c2 0]
    apexgrid::igrid::saving [expr {5 * 1 * 5}] [dict get $lay n3]
} -result 40.0

# --- the report's direct count against igrid::layout -----------------------

test igrid-6.1 {fr_count equals igrid::layout (valid, stored with fix off and on) on square grids n = 2..30, uniform and non-uniform} -body {
    set bad {}
    set c [fr_table1]
    foreach kind {uniform nonuniform} {
        for {set n 2} {$n <= 30} {incr n} {
            set v [fr_$kind $n 1.2]
            set g [dict create vgs $v vds $v vsb $v l {1e-6}]
            foreach extra {0 1} {
                set lay [apexgrid::igrid::layout $g $c $extra]
                set d [fr_count $v $v $v $c $extra]
                if {[dict get $lay nvalid3] != [dict get $d valid] || [dict get $lay n3] != [dict get $d stored]
                    || [dict get $d full] != $n * $n * $n} {
                    lappend bad "$kind n=$n extra=$extra: layout [dict get $lay nvalid3]/[dict get $lay n3], direct [dict get $d valid]/[dict get $d stored]"
                }
            }
        }
    }
    set bad
} -result {}

test igrid-6.2 {fr_count equals igrid::layout on rectangular and two-sided grids} -body {
    set bad {}
    foreach {g c} [list $::g2 $::c2 $::g7 $::c7 $::g3 $::c3 $::g13 $::c13 \
            [dict create vgs [fr_uniform 23 1.65] vds [fr_nonuniform 16 1.5] vsb [fr_uniform 4 1.2] l {1}] \
            [dict create vgb {-1.65 1.65} vdb {-1.5 1.5}]] {
        foreach extra {0 1} {
            set lay [apexgrid::igrid::layout $g $c $extra]
            set d [fr_count [dict get $g vgs] [dict get $g vds] [dict get $g vsb] $c $extra]
            if {[dict get $lay nvalid3] != [dict get $d valid] || [dict get $lay n3] != [dict get $d stored]} {
                lappend bad "[dict get $g vgs]: $extra"
            }
        }
    }
    set bad
} -result {}

test igrid-6.3 {uniform square grids, fix off: n(n+1)(2n+1)/6 valid points, saving -> 2/3} -body {
    set bad {}
    foreach n {2 3 10 57 200} {
        set d [fr_square $n uniform]
        if {[dict get $d valid] != $n * ($n + 1) * (2 * $n + 1) / 6} { lappend bad $n }
    }
    list $bad [format %.3f [dict get [fr_square 200 uniform] saving_off]]
} -result {{} 66.416}

# --- planted fault --------------------------------------------------------

test igrid-7.1 {planted fault: an offset row shifted by one makes index retrieve the wrong value for that row only} -body {
    set lay [apexgrid::igrid::layout $::g3 $::c3 0]
    set packed [apexgrid::igrid::pack $lay [::igt::full $::g3]]
    # row 3 = (jd 0, kb 1), stored VGS 0..1; row 0 untouched
    set good [list [lindex $packed [apexgrid::igrid::index $lay 0 0 1 1]] [::igt::fval 0 0 1 1]]
    set os [dict get $lay os]
    lset os 3 [expr {[lindex $os 3] + 1}]
    dict set lay os $os
    set badv [lindex $packed [apexgrid::igrid::index $lay 0 0 1 1]]
    set other [lindex $packed [apexgrid::igrid::index $lay 2 1 0 1]]
    list [expr {[lindex $good 0] == [lindex $good 1]}] [expr {$badv != [::igt::fval 0 0 1 1]}] \
        [expr {$other == [::igt::fval 2 1 0 1]}] [expr {[::igt::check $::g3 $lay] ne ""}]
} -result {1 1 1 1}

cleanupTests
