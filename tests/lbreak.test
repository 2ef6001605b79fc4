# Kinks of the models in L (the lkinks kit facts) and the tables' breaks:
# the end-rule slope, the L stencil that stops at a break, the lbreak header
# line and its refusal, the gm/ID blend of files without gmg, and the HV
# NMOS kink at 1.162 um in ngspice itself.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::lbt {}

# Query DEV (already read) at one point; {id gm gds}.
proc ::lbt::q {dev c t vgs vds vsb l} {
    set r [query_lut $dev -corner $c -temp $t -vgs $vgs -vds $vds -vsb $vsb -l $l]
    list [dict get $r id] [dict get $r gm] [dict get $r gds]
}

# LUT with every packed value of L plane ML multiplied by F.
proc ::lbt::scale_plane {lut ml f} {
    set n3 [dict get $lut layout n3]
    foreach p [dict keys [dict get $lut packed]] {
        set v [dict get $lut packed $p]
        for {set x [expr {$ml * $n3}]} {$x < ($ml + 1) * $n3} {incr x} { lset v $x [expr {[lindex $v $x] * $f}] }
        dict set lut packed $p $v
    }
    dict unset lut ekv
    return [apexgrid::query::prepare $lut]
}

test lbreak-1.1 {end_slope is the parabola's slope at its end node, on either side} -body {
    # y = (x - 3)^2: slope -6 at 0 (nodes 1, 2 to the right), 4 at 5 (nodes 4, 3 to the left)
    list [apexgrid::interp::end_slope 0.0 9.0 1.0 4.0 2.0 1.0] [apexgrid::interp::end_slope 5.0 4.0 4.0 1.0 3.0 0.0]
} -result {-6.0 4.0}

test lbreak-1.2 {end_slope is limited: kept with the first secant's sign, three secants past a turn, 0 against the secant} -body {
    # y = x^2 from 0.1: 0.2, the parabola's own; a turn (0, 1, 0 at 0, 1,
    # 1.1): 11 capped at 3; y = x^2 - 0.9 x: -2.3 against the secant 0.1: 0
    lmap s [list [apexgrid::interp::end_slope 0.1 0.01 1.1 1.21 2.1 4.41] \
        [apexgrid::interp::end_slope 0.0 0.0 1.0 1.0 1.1 0.0] \
        [apexgrid::interp::end_slope 0.0 0.0 1.0 0.1 2.0 5.0]] { format %.9f $s }
} -result {0.200000000 3.000000000 0.000000000}

test lbreak-1.3 {cubic4 with END differs from without only where an outer node is missing} -body {
    set xs {0.0 1.0 2.0 3.0}
    set ys {0.0 1.0 4.0 9.0}
    set a [apexgrid::interp::cubic4 $xs $ys 1.4 1]
    set b [apexgrid::interp::cubic4 $xs $ys 1.4 0]
    # first cell: x^2 with its exact end slope 0 at node 0 and the pchip slope at 1
    set c [apexgrid::interp::cubic4 {"" 0.0 1.0 2.0} {"" 0.0 1.0 4.0} 0.4 1]
    set d [apexgrid::interp::cubic4 {"" 0.0 1.0 2.0} {"" 0.0 1.0 4.0} 0.4 0]
    list [expr {$a == $b}] [expr {abs($c - 0.16) < abs($d - 0.16)}]
} -result {1 1}

test lbreak-1.4 {r_blend: the EKV slope from u = min(R) h = 1, pchip's below 0.5, linear between} -body {
    list [apexgrid::query::r_blend 2.0 1.0 10.0 12.0 0.1] [apexgrid::query::r_blend 2.0 1.0 1.0 1.2 0.3] \
        [apexgrid::query::r_blend 2.0 1.0 5.0 6.0 0.125] [apexgrid::query::r_blend 2.0 "" 1.0 1.2 0.3]
} -result {2.0 1.0 1.25 2.0}

test lbreak-2.1 {the lkinks kit facts are measured, and the HV NMOS tables carry the 1.162 um break} -body {
    set prov [lmap m {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
        string match "measured:*" [apexgrid::kit::fact_provenance $m lkinks]
    }]
    lassign [read_lut -file [file join $::repo tables sg13_hv_nmos_tt_27.lut] -device lb_hv] d c t
    set lut [apexgrid::lut_get lb_hv $c $t]
    set b [apexgrid::query::lbreak_nodes $lut]
    list $prov [dict get $lut lbreak] [llength $b] [lindex [dict get $lut grid l] $b] \
        [apexgrid::sweep::lbreaks sg13_hv_nmos {0.45e-6 1.162e-6 2e-6}] [apexgrid::sweep::lbreaks sg13_hv_nmos {0.45e-6 1.2e-6 2e-6}] \
        [apexgrid::sweep::lbreaks sg13_hv_nmos {1.162e-6 2e-6}]
} -result {{1 1 1 1} 1.162e-6 1 1.162e-6 1.162e-6 {} {}}

test lbreak-2.2 {at a break the L stencil stops: the plane beyond it does not move the answer, without the break it does} -body {
    lassign [read_lut -file [file join $::repo tables sg13_hv_nmos_tt_27.lut] -device lb_hv] d c t
    set lut [apexgrid::lut_get lb_hv $c $t]
    set key [list lb_hv $c $t]
    set b [apexgrid::query::lbreak_nodes $lut]
    set ls [dict get $lut grid l]
    # mid-cell lengths right and left of the break at node b
    set lr [expr {sqrt([lindex $ls $b] * [lindex $ls $b+1])}]
    set ll [expr {sqrt([lindex $ls $b-1] * [lindex $ls $b])}]
    set right [::lbt::q lb_hv $c $t 0.9 0.8 0.3 $lr]
    set left [::lbt::q lb_hv $c $t 0.9 0.8 0.3 $ll]
    # plane b - 1 is left of the break, plane b + 1 right of it
    set apexgrid::luts($key) [::lbt::scale_plane $lut [expr {$b - 1}] 1.3]
    set a [expr {[::lbt::q lb_hv $c $t 0.9 0.8 0.3 $lr] eq $right}]
    set apexgrid::luts($key) [::lbt::scale_plane $lut [expr {$b + 1}] 1.3]
    set bb [expr {[::lbt::q lb_hv $c $t 0.9 0.8 0.3 $ll] eq $left}]
    set nob [dict remove $lut lbreak]
    set base2 [apexgrid::query::at $nob 0.9 0.8 0.3 $lr {id}]
    set nobm [::lbt::scale_plane $nob [expr {$b - 1}] 1.3]
    set moved [expr {[apexgrid::query::at $nobm 0.9 0.8 0.3 $lr {id}] ne $base2}]
    list $a $bb $moved
} -result {1 1 1} -cleanup {
    read_lut -file [file join $::repo tables sg13_hv_nmos_tt_27.lut] -device lb_hv
}

test lbreak-3.1 {read_lut refuses an lbreak that is not an interior L node of the grid} -body {
    set f [open [file join $::repo tables sg13_hv_nmos_tt_27.lut] rb]
    set d [read $f]
    close $f
    set bad [file join [temporaryDirectory] lbreak_bad.lut]
    set f [open $bad wb]
    puts -nonewline $f [string map {"\nlbreak 1.162e-6\n" "\nlbreak 1.17e-6\n"} $d]
    close $f
    list [errcode { read_lut -file $bad -device lb_bad }] [catch { read_lut -file $bad -device lb_bad } msg] \
        [string match "*lbreak 1.17e-6 is not an interior L node*" $msg]
} -result {{APEXGRID 503} 1 1} -cleanup {
    file delete $bad
}

test lbreak-4.1 {ngspice: the HV NMOS slope of ln ID along ln L jumps at 1.162 um (the lkinks fact)} -body {
    set pts {}
    foreach l {1.150e-6 1.155e-6 1.160e-6 1.164e-6 1.169e-6 1.174e-6} { lappend pts [list 0.75 0.5 1.5 $l] }
    set r [apexgrid::directop::run sg13_hv_nmos tt -40 1e-6 $pts 1]
    set y [lmap x $r { expr {log([dict get $x id])} }]
    set x [lmap p $pts { expr {log([lindex $p 3])} }]
    set left [expr {([lindex $y 2] - [lindex $y 0]) / ([lindex $x 2] - [lindex $x 0])}]
    set right [expr {([lindex $y 5] - [lindex $y 3]) / ([lindex $x 5] - [lindex $x 3])}]
    list [expr {$left > -1.2 && $left < -0.6}] [expr {$right < -2.4}]
} -result {1 1}

cleanupTests
