# The EKV map of the VGS interpolation (lib/apexgrid/interp.tcl ekv_v,
# ekv_i, ekv_hermite, ekv_is; query::prepare): inverse pairs, exact nodes and
# slopes, the specific current recovered from an ideal EKV row, and the
# per-row IS of a committed table. No ngspice.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::ekvt {}

# Ideal EKV row: Q(VGS) = IS ln(1 + exp(v/2))^2, v = (VGS - VT) / (n UT), and
# R = dlnQ/dVGS; returns {Q R}.
proc ::ekvt::ideal {IS vt nut vgs} {
    set v [expr {($vgs - $vt) / $nut}]
    set g [expr {log(1.0 + exp(0.5 * $v))}]
    set q [expr {$IS * $g * $g}]
    # dQ/dv = IS g exp(v/2) / (1 + exp(v/2)), R = (dQ/dv) / (Q nUT)
    set r [expr {$IS * $g * exp(0.5 * $v) / (1.0 + exp(0.5 * $v)) / ($q * $nut)}]
    list $q $r
}

test ekv-1.1 {ekv_i inverts ekv_v from deep weak to strong inversion, with the same k} -body {
    set out {}
    foreach i {1e-14 1e-9 1e-5 0.01 0.3 1.0 7.0 300.0 1e5} {
        lassign [apexgrid::interp::ekv_v $i] v k
        lassign [apexgrid::interp::ekv_i $v] i2 k2
        lappend out [expr {abs($i2 / $i - 1) < 1e-9 && abs($k2 / $k - 1) < 1e-6}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}

test ekv-1.2 {ekv_v is ln i in weak inversion and 2 sqrt(i) in strong inversion; k = i dv/di} -body {
    lassign [apexgrid::interp::ekv_v 1e-8] vw kw
    lassign [apexgrid::interp::ekv_v 400.0] vs ks
    set h 1e-6
    lassign [apexgrid::interp::ekv_v [expr {0.5 * (1 + $h)}]] vp
    lassign [apexgrid::interp::ekv_v [expr {0.5 * (1 - $h)}]] vm
    lassign [apexgrid::interp::ekv_v 0.5] - k5
    # v - ln i, v / 2 sqrt(i) - 1, numeric dv/di at i = 0.5 (central, i from 0.5 (1 - h) to 0.5 (1 + h)) times i / k - 1
    set a [expr {abs($vw - log(1e-8))}]
    set b [expr {abs($vs / (2 * sqrt(400.0)) - 1)}]
    set c [expr {abs(($vp - $vm) / $h * 0.5 / $k5 - 1)}]
    expr {max($a, $b, $c)}
} -match tol -result {0 0 2e-3}

test ekv-2.1 {ekv_hermite keeps the node values and the node slopes (F and R) exactly} -body {
    lassign [::ekvt::ideal 2e-7 0.9 0.03 0.8] q0 r0
    lassign [::ekvt::ideal 2e-7 0.9 0.03 0.95] q1 r1
    set F0 [expr {log($q0)}]
    set F1 [expr {log($q1)}]
    set IS 5e-7
    lassign [apexgrid::interp::ekv_hermite 0.8 0.95 $F0 $F1 $r0 $r1 $IS 0.8] Fa Ra
    lassign [apexgrid::interp::ekv_hermite 0.8 0.95 $F0 $F1 $r0 $r1 $IS 0.95] Fb Rb
    expr {max(abs($Fa - $F0), abs($Fb - $F1), abs($Ra / $r0 - 1), abs($Rb / $r1 - 1))}
} -match tol -result {0 0 1e-9}

test ekv-2.2 {on an ideal EKV row through moderate inversion the map is exact where ln Q by Hermite is not} -body {
    set IS 2e-7
    lassign [::ekvt::ideal $IS 0.9 0.03 0.85] q0 r0
    lassign [::ekvt::ideal $IS 0.9 0.03 0.99] q1 r1
    set F0 [expr {log($q0)}]
    set F1 [expr {log($q1)}]
    set ekv 0
    set lnq 0
    for {set x 0.86} {$x < 0.985} {set x [expr {$x + 0.01}]} {
        lassign [::ekvt::ideal $IS 0.9 0.03 $x] q r
        lassign [apexgrid::interp::ekv_hermite 0.85 0.99 $F0 $F1 $r0 $r1 $IS $x] F R
        set ekv [expr {max($ekv, abs(exp($F) / $q - 1), abs($R / $r - 1))}]
        set h [apexgrid::interp::hermite 0.85 0.99 $F0 $F1 $r0 $r1 $x]
        set lnq [expr {max($lnq, abs(exp($h) / $q - 1))}]
    }
    list [expr {$ekv < 1e-9}] [expr {$lnq > 1e-3}]
} -result {1 1}

# nUT is taken from the row's largest gm/ID, at VGS = 0 (1.8e-5 below the ideal 1/nUT here)
test ekv-3.1 {ekv_is recovers the specific current of an ideal EKV row on the HV VGS grid} -body {
    set qs {}
    set rs {}
    for {set k 0} {$k < 24} {incr k} {
        lassign [::ekvt::ideal 3e-7 0.7 0.032 [expr {$k * 3.3 / 23}]] q r
        lappend qs $q
        lappend rs $r
    }
    apexgrid::interp::ekv_is $qs $rs
} -match tol -result {3e-7 1e-3}

test ekv-3.2 {ekv_is is 0 (no map) for a row without a moderate-inversion node or without current} -body {
    list [apexgrid::interp::ekv_is {1e-12 1e-11 1e-10} {40.0 40.0 40.0}] \
        [apexgrid::interp::ekv_is {0.0 0.0} {0.0 0.0}]
} -result {0.0 0.0}

test ekv-4.1 {query::prepare: one IS per stored VGS row of a committed HV table, most rows mapped} -body {
    lassign [read_lut -file [file join $::repo tables sg13_hv_nmos_tt_27.lut] -device ekv_hv] d c t
    set lut [apexgrid::lut_get ekv_hv $c $t]
    set ly [dict get $lut layout]
    set ekv [dict get $lut ekv]
    set n 0
    foreach is $ekv { if {$is > 0} { incr n } }
    list [expr {[llength $ekv] == [dict get $ly nvds] * [dict get $ly nvsb] * [dict get $ly nl]}] \
        [expr {$n > 0.8 * [llength $ekv]}]
} -result {1 1}

cleanupTests
