# The reference side of the table acceptance check: direct ngspice .op points
# (apexgrid::directop::run) against char_lut tables, width scaling, a long
# point list in one session, and the numbered errors.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set vg {0 0.3 0.6 0.9 1.2}
foreach m {sg13_lv_nmos sg13_lv_pmos} {
    define_device $m -model $m -wref 1e-6
    define_grid $m -vgs $vg -vds {0 0.05 0.6 1.2} -vsb {0 0.4} -l {0.13e-6 1e-6}
}

# The table value of parameter P at grid point PT ({vgs vds vsb l}, all on
# the grid).
proc table_val {lut p pt} {
    set g [dict get $lut grid]
    set ix {}
    foreach k {vgs vds vsb l} v $pt {
        set i [lsearch -exact -real [dict get $g $k] $v]
        if {$i < 0} { error "$k = $v is not on the grid" }
        lappend ix $i
    }
    lassign $ix ig jd kb ml
    set nvgs [llength [dict get $g vgs]]
    set nvds [llength [dict get $g vds]]
    set nvsb [llength [dict get $g vsb]]
    lindex [apexgrid::lut_full $lut $p] [expr {$ig + $nvgs * ($jd + $nvds * ($kb + $nvsb * $ml))}]
}

# On-grid points for the W = 2*wref check, weak to strong inversion, both
# lengths, both VSB.
set onpts {
    {0.6 0.6 0 0.13e-6} {1.2 0.05 0.4 1e-6} {0.3 1.2 0.4 1e-6}
    {0.9 0.6 0 1e-6} {1.2 1.2 0.4 0.13e-6} {0.3 0.05 0 0.13e-6}
}

# Every point of the small grid (80), the lengths alternating point by point.
set allpts {}
foreach b {0 0.4} { foreach d {0 0.05 0.6 1.2} { foreach v $vg { foreach l {0.13e-6 1e-6} {
    lappend allpts [list $v $d $b $l]
}}}}

# worst |direct/(k*table) - 1| over the points for the parameters PS
proc worst_ratio {rows lut ps k} {
    set worst 0
    foreach r $rows {
        set pt [lmap c {vgs vds vsb l} { dict get $r $c }]
        foreach p $ps {
            set t [expr {$k * [table_val $lut $p $pt]}]
            set x [dict get $r $p]
            if {$t == 0} {
                if {$x != 0} { return Inf }
                continue
            }
            set worst [expr {max($worst, abs($x / $t - 1))}]
        }
    }
    return $worst
}

foreach m {sg13_lv_nmos sg13_lv_pmos} {
    test directop-1-$m "$m tt 27: direct .op equals the char_lut table on all 80 grid points: ID and the capacitances to 1e-6, gm and gds (difference quotients) to 1e-5" -body {
        char_lut $m -corner tt -temp 27
        set lut [apexgrid::lut_get $m tt 27]
        set rows [apexgrid::directop::run $m tt 27 [dict get $lut wref] $allpts]
        # measured: ID and capacitances within 5e-11 (the 11 printed digits);
        # gm within 3e-8, gds within 2e-6 (pmos, cut-off, VDS = 1.2 V: the
        # difference of two printed 11-digit currents 2 mV apart)
        list [llength $rows] [expr {[worst_ratio $rows $lut {id cgg cgd cdd} 1] < 1e-6}] \
            [expr {[worst_ratio $rows $lut {gm gds} 1] < 1e-5}]
    } -result {80 1 1}

    # Linear width scaling holds for Cgg only. Measured on these points at
    # W = 2*wref: Cgg within 1.84% (nmos) / 0.66% (pmos); over the whole
    # small grid up to 2.1% (nmos) / 0.95% (pmos). ID, gm, gds do not scale
    # linearly: PSP's narrow-width terms move them by up to +36% (nmos,
    # weak inversion, L = 0.13 um) and -16% (pmos); even in strong inversion
    # at L = 1 um nmos ID is +2.6..2.9% and pmos ID -5.4..-5.8% off 2x (the
    # same ratio from a plain two-instance ngspice deck). So a table at wref is no
    # reference for another width: simulate at the width in question.
    test directop-2-$m "$m tt 27: at W = 2*wref Cgg is 2x the table within 3%; W is read back" -body {
        set lut [apexgrid::lut_get $m tt 27]
        set rows [apexgrid::directop::run $m tt 27 [expr {2 * [dict get $lut wref]}] $onpts]
        expr {[worst_ratio $rows $lut cgg 2] < 0.03}
    } -result 1

    test directop-3-$m "$m tt 27: 100 points in one session, all finite" -body {
        set pts [apexgrid::capcheck::points $m 100 11 {0.13e-6 0.5e-6 2e-6}]
        set rows [apexgrid::directop::run $m tt 27 1e-6 $pts]
        set bad 0
        foreach r $rows {
            foreach p {id gm gds cgg cgd cdd} {
                set v [dict get $r $p]
                if {![string is double -strict $v] || [catch {expr {abs($v) > 1e300}} big] || $big} { incr bad }
            }
        }
        # one session: its deck holds all 100 operating points, each with
        # the four beside it that give gm and gds
        set f [open [file join $::env(APEXGRID_SCRATCH) directop_${m}_tt_27 deck.sp]]
        set nop [llength [lsearch -all -exact [split [read $f] \n] op]]
        close $f
        list [llength $rows] $bad $nop
    } -result {100 0 500}

    test directop-4-$m "$m: print carries at least 9 significant digits (numdgt=10)" -body {
        set rows [apexgrid::directop::run $m tt 27 1e-6 {{0.7 0.6 0.2 0.5e-6}}]
        set short {}
        foreach p {id gm gds cgg cgd cdd} {
            set v [dict get [lindex $rows 0] $p]
            regexp {^-?([0-9.]+)[eE]} $v -> mant
            set digits [string length [string trimleft [string map {. {}} $mant] 0]]
            if {$digits < 9} { lappend short $p=$v }
        }
        set short
    } -result {}
}

test directop-5 {a malformed point gives a numbered error} -body {
    errcode { apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 0.6 0 0.13e-6} {0.5 0.5}} }
} -result {APEXGRID 309}

test directop-6 {a non-numeric point value or a bad width gives a numbered error} -body {
    list [errcode { apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 x 0 0.13e-6}} }] \
        [errcode { apexgrid::directop::run sg13_lv_nmos tt 27 0 {{0.6 0.6 0 0.13e-6}} }]
} -result {{APEXGRID 309} {APEXGRID 310}}

test directop-7 {a failing ngspice run is a numbered error} -setup {
    set saved [expr {[info exists ::env(APEXGRID_NGSPICE)] ? $::env(APEXGRID_NGSPICE) : ""}]
    set ::env(APEXGRID_NGSPICE) [file join $::testdir cases fake_ngspice_crash.sh]
} -body {
    errcode { apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 0.6 0 0.13e-6}} }
} -cleanup {
    set ::env(APEXGRID_NGSPICE) $saved
} -result {APEXGRID 301}

test directop-8 {results do not depend on the order of the lengths (no instance is re-sized)} -body {
    set pts {{1.2 0.05 0.4 1e-6} {0.9 0.6 0 0.13e-6} {0.6 0.05 0 1e-6}}
    set a [apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 $pts]
    set b [lreverse [apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 [lreverse $pts]]]
    string equal $a $b
} -result 1

# A stand-in ngspice that writes op.txt with the given body (written to the
# test run's temporary folder, outside the repository).
proc fake_ngspice {name body} {
    set script {#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake"; exit 0; fi
cat > op.txt <<EOF
}
    set p [makeFile "$script$body\nEOF\n" $name]
    file attributes $p -permissions 0755
    return $p
}

test directop-9 {a non-finite value is 304, a short result file 303, a wrong node voltage 307} -setup {
    set saved [expr {[info exists ::env(APEXGRID_NGSPICE)] ? $::env(APEXGRID_NGSPICE) : ""}]
    set vals "p_idg = 1.1e-5\np_idh = 1.2e-5\np_ida = 1.1e-5\np_idb = 1.2e-5\np_id = nan\np_gm = 1e-4\np_gmb = 1e-6\np_cgg = 1e-15\np_cgd = 1e-16\np_cdd = 1e-15\np_leak = 1e-14\np_l = 1.3e-07\np_w = 1e-06\nc_vg = 6e-01\nc_vd = 6e-01\nc_vb = 0"
} -body {
    set ::env(APEXGRID_NGSPICE) [fake_ngspice fake_nan.sh $vals]
    set a [errcode { apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 0.6 0 0.13e-6}} }]
    set ::env(APEXGRID_NGSPICE) [fake_ngspice fake_short.sh [string map {nan 1e-5} $vals]]
    set b [errcode { apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 0.6 0 0.13e-6} {0.7 0.6 0 0.13e-6}} }]
    set ::env(APEXGRID_NGSPICE) [fake_ngspice fake_vd.sh [string map {nan 1e-5 "c_vd = 6e-01" "c_vd = 5e-01"} $vals]]
    set c [errcode { apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 0.6 0 0.13e-6}} }]
    list $a $b $c
} -cleanup {
    set ::env(APEXGRID_NGSPICE) $saved
    removeFile fake_nan.sh
    removeFile fake_short.sh
    removeFile fake_vd.sh
} -result {{APEXGRID 304} {APEXGRID 303} {APEXGRID 307}}

cleanupTests
