# Store layer: node coordinates of a table's stored points, as the lut codec
# (store.tcl, format 5) needs them. This stub gives the tensor grid's answer,
# the one of an unplaced table; placed VGS and VDS nodes replace it, keeping
# the two signatures.

namespace eval apexgrid::place {}

# VGS of every stored point of table LUT (packed order, all L planes); needs
# only the grid and layout, no stored values.
proc apexgrid::place::vgs_coords {lut} {
    set layout [dict get $lut layout]
    set vgs [dict get $lut grid vgs]
    set plane {}
    foreach lo [dict get $layout lo] hi [dict get $layout hi] {
        if {$lo >= 0} { lappend plane {*}[lrange $vgs $lo $hi] }
    }
    concat {*}[lrepeat [dict get $layout nl] $plane]
}

# VGS and VDS of every stored point of table LUT (packed order, all L
# planes) as dict {vgs LIST vds LIST}. A placed table may take its VDS nodes
# from packed gds and gmx at VDS = 0 (decoded before the coordinates are
# asked for); the tensor grid needs none.
proc apexgrid::place::coords {lut} {
    set layout [dict get $lut layout]
    set vds [dict get $lut grid vds]
    set nvds [dict get $layout nvds]
    set plane {}
    set r 0
    foreach lo [dict get $layout lo] hi [dict get $layout hi] {
        if {$lo >= 0} { lappend plane {*}[lrepeat [expr {$hi - $lo + 1}] [lindex $vds [expr {$r % $nvds}]]] }
        incr r
    }
    dict create vgs [vgs_coords $lut] vds [concat {*}[lrepeat [dict get $layout nl] $plane]]
}

