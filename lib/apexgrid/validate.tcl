# Validation: query points for the acceptance checks, the current floor and
# the error rule they share.

namespace eval apexgrid::validate {
    variable floors [dict create]
}

# N points drawn with SEED uniformly inside the valid region of LUT in VGS,
# VDS and VSB (rejection on equations (7)-(10)) and log-uniformly in L, each
# off every grid node by at least 2 % of the local grid step.
proc apexgrid::validate::points {lut n seed} {
    set g [dict get $lut grid]
    set cons [dict get $lut constraint]
    expr {srand($seed)}
    set out {}
    set lmin [lindex [dict get $g l] 0]
    set lmax [lindex [dict get $g l] end]
    while {[llength $out] < $n} {
        set p {}
        foreach k {vgs vds vsb} {
            set v [dict get $g $k]
            lappend p [expr {[lindex $v 0] + rand() * ([lindex $v end] - [lindex $v 0])}]
        }
        lappend p [expr {exp(log($lmin) + rand() * (log($lmax) - log($lmin)))}]
        if {![::apexgrid::igrid::valid $cons {*}[lrange $p 0 2]]} continue
        set off 1
        foreach k {vgs vds vsb l} x $p {
            set v [dict get $g $k]
            if {[llength $v] < 2} continue
            set i [::apexgrid::interp::bracket $v $x]
            set h [expr {[lindex $v $i+1] - [lindex $v $i]}]
            if {min($x - [lindex $v $i], [lindex $v $i+1] - $x) < 0.02 * $h} { set off 0 }
        }
        if {$off} { lappend out [lmap x $p { format %.6g $x }] }
    }
    return $out
}

# The current floor of MODEL at CORNER/TEMP for width W: the largest drain
# current that is not channel current (gate tunnelling, junction and avalanche
# currents at the drain, ide - ids) over 300 points of the valid region of
# LUT. Below it the drain terminal does not carry the table's ID, so ID is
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
# 0.05 is the 5 % bound.
proc apexgrid::validate::error {p ref q floor T} {
    set f [expr {$p eq "id" ? $floor : $floor / $T}]
    if {$p in {id gm gds} && abs($ref) < $f} {
        return [expr {abs($q - $ref) / $f}]
    }
    expr {abs($q / $ref - 1)}
}
