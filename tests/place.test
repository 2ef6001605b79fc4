# Placed nodes (table format 5, lib/apexgrid/place.tcl, sweepp.tcl,
# queryp.tcl): the axes, the characterisation on them checked at the pins
# by direct ngspice .op, the file round trip and the query at the nodes.
source [file join [file dirname [info script]] common.tcl]

set gref {}
for {set i 0} {$i < 12} {incr i} { lappend gref [expr {1.65 * $i / 11}] }
set vref [grid_vector -from 0 -to 1.5 -n 8 -expo 2]

proc monotone {v} {
    for {set i 1} {$i < [llength $v]} {incr i} { if {!([lindex $v $i] > [lindex $v $i-1])} { return 0 } }
    return 1
}
proc steps {v} { lmap a [lrange $v 0 end-1] b [lrange $v 1 end] { expr {$b - $a} } }

test place-1 {a placed VGS axis keeps its ends and the nodes past the rating, is increasing, and is densest at VT} -body {
    set ax [apexgrid::place::vgs_axis $gref 8 0.5 {lam 0.5 width 0.25}]
    set st [steps [lrange $ax 0 8]]
    set imin [lsearch -real $st [tcl::mathfunc::min {*}$st]]
    list [llength $ax] [expr {[lindex $ax 0] == [lindex $gref 0]}] [expr {[lindex $ax 8] == [lindex $gref 8]}] \
        [expr {[lrange $ax 9 end] eq [lrange $gref 9 end]}] [monotone $ax] \
        [expr {[lindex $ax $imin] < 0.5 && [lindex $ax $imin+1] > 0.5 - 0.1}]
} -result {12 1 1 1 1 1}

test place-2 {the VGS density moves its nodes with VT (a wrong VT sense would not)} -body {
    set lo [apexgrid::place::vgs_axis $gref 8 0.3 {lam 0.5 width 0.25}]
    set hi [apexgrid::place::vgs_axis $gref 8 0.9 {lam 0.5 width 0.25}]
    expr {[lindex $lo 3] < [lindex $hi 3]}
} -result 1

test place-3 {a knee VDS axis keeps 0 and the last valid node, is increasing and gathers its nodes nearer 0 for a smaller knee} -body {
    set p $apexgrid::place::vds_defaults
    set a [apexgrid::place::vds_axis $vref 5 0.05 $p]
    set b [apexgrid::place::vds_axis $vref 5 0.5 $p]
    list [expr {[lindex $a 0] == 0}] [expr {[lindex $a 5] == [lindex $vref 5]}] [expr {[lrange $a 6 end] eq [lrange $vref 6 end]}] \
        [monotone $a] [monotone $b] [expr {[lindex $a 1] < [lindex $b 1]}]
} -result {1 1 1 1 1 1}

test place-4 {the knee voltage: gds/gmx soft-saturated at asat, plus kut UT; vkmax where gds or gmx is not positive} -body {
    set p $apexgrid::place::vds_defaults
    set T 0.025
    lmap {got want} [list [apexgrid::place::knee_vk 1e-6 1e-5 $T $p] [expr {0.1 / 1.1 + 0.075}] \
        [apexgrid::place::knee_vk 1e-6 0 $T $p] [expr {3.0 / 4.0 + 0.075}] \
        [apexgrid::place::knee_vk -1e-20 1e-5 $T $p] [expr {3.0 / 4.0 + 0.075}] \
        [apexgrid::place::knee_vk 1e-6 1e-3 $T $p] [expr {1e-3 / 1.001 + 0.075}]] { expr {abs($got - $want) < 1e-12} }
} -result {1 1 1 1}

test place-5 {the slope of a knee node against ln Vk agrees with a difference of axes} -body {
    set p $apexgrid::place::vds_defaults
    set d [apexgrid::place::vds_axis_dlnvk $vref 5 0.2 $p]
    set a [apexgrid::place::vds_axis $vref 5 [expr {0.2 * exp(0.01)}] $p]
    set b [apexgrid::place::vds_axis $vref 5 [expr {0.2 * exp(-0.01)}] $p]
    expr {abs(([lindex $a 3] - [lindex $b 3]) / 0.02 - [lindex $d 3]) < 1e-3 * abs([lindex $d 3])}
} -result 1

test place-6 {define_grid -place refuses an unknown axis, a knee without VDS = 0 and -allow_negative} -body {
    define_device pl6 -model sg13_lv_pmos -wref 1e-6
    list [errcode { define_grid pl6 -vgs {0 0.8 1.6} -vds {0 0.5 1.5} -vsb {0 0.6} -l {0.13e-6 1e-6} -place {vgs vbs} }] \
        [errcode { define_grid pl6 -vgs {0 0.8 1.6} -vds {0.1 0.5 1.5} -vsb {0 0.6} -l {0.13e-6 1e-6} -place vds }] \
        [errcode { define_grid pl6 -vgs {-0.2 0.8 1.6} -vds {0 0.5 1.5} -vsb {0 0.6} -l {0.13e-6 1e-6} -place vgs -allow_negative }]
} -result {{APEXGRID 107} {APEXGRID 105} {APEXGRID 520}}

# a small placed LV PMOS table, both axes placed
set plgrid [list -vgs [grid_vector -from 0 -to 1.65 -n 10] -vds [grid_vector -from 0 -to 1.5 -n 7 -expo 2] \
    -vsb {0 0.4 1.2} -l {0.13e-6 0.5e-6 2e-6}]
define_device plp -model sg13_lv_pmos -wref 1e-6
define_grid plp {*}$plgrid -place {vgs vds}
define_device plu -model sg13_lv_pmos -wref 1e-6
define_grid plu {*}$plgrid
set plchar [char_lut plp -corner ss -temp -40]
set pllut [apexgrid::lut_get plp ss -40]

test place-7 {a placed table keeps the reference grid's layout: offset array and counts, equations (11)-(14)} -body {
    char_lut plu -corner ss -temp -40
    set ul [dict get [apexgrid::lut_get plu ss -40] layout]
    set pl [dict get $pllut layout]
    list [expr {[dict get $ul os] eq [dict get $pl os]}] [expr {[dict get $ul n3] == [dict get $pl n3]}] \
        [expr {[dict get $plchar stored] == [dict get $pl n3] * 3}]
} -result {1 1 1}

test place-8 {the placed nodes are what ngspice simulated: stored ID, gm, gds equal direct .op at the placed voltages} -body {
    set layout [dict get $pllut layout]
    set pts {}
    set want {}
    expr {srand(5)}
    while {[llength $pts] < 12} {
        set ig [expr {int(rand() * 10)}]
        set jd [expr {1 + int(rand() * 6)}]
        set kb [expr {int(rand() * 3)}]
        set ml [expr {int(rand() * 3)}]
        if {[apexgrid::igrid::index $layout $ig $jd $kb $ml] < 0} continue
        set gv [apexgrid::place::plane_vgs $pllut $kb $ml]
        set dv [apexgrid::place::row_vds $pllut $ig $kb $ml]
        lappend pts [list [lindex $gv $ig] [lindex $dv $jd] [lindex [dict get $pllut grid vsb] $kb] [lindex [dict get $pllut grid l] $ml]]
        set x [apexgrid::igrid::index $layout $ig $jd $kb $ml]
        lappend want [list [lindex [dict get $pllut packed id] $x] [lindex [dict get $pllut packed gm] $x] [lindex [dict get $pllut packed gds] $x]]
    }
    set rows [apexgrid::directop::run sg13_lv_pmos ss -40 1e-6 $pts 1]
    set bad {}
    foreach r $rows w $want p $pts {
        # ID and gm at the same steps as the reference (1 mV); gds with the
        # table's own drain step (up to 20 mV where ID is small, sweepp.tcl
        # drain_steps), whose truncation moved gds by at most 1.1e-4 here
        foreach q {id gm gds} v $w tol {1e-4 1e-4 1e-3} {
            if {abs([dict get $r $q] - $v) > $tol * abs($v) + 1e-18} { lappend bad [list $p $q [dict get $r $q] $v] }
        }
    }
    set bad
} -result {}

test place-9 {write and read back: the reader rebuilds the same placed nodes, bit for bit} -body {
    set f [file join [temporaryDirectory] plp.lut]
    write_lut plp -corner ss -temp -40 -file $f
    read_lut -file $f -device plp_r
    set r [apexgrid::query::prepare [apexgrid::lut_get plp_r ss -40]]
    set same 1
    dict for {k v} [dict get $pllut pax] { if {$v ne [dict get $r pax $k]} { set same 0 } }
    file delete $f $f.prov
    list $same [dict size [dict get $pllut pax]]
} -result {1 279}

test place-10 {the query at a stored node gives the node: ID, gm and gds at placed VGS and VDS nodes} -body {
    set layout [dict get $pllut layout]
    set lut [apexgrid::query::prepare $pllut]
    set bad {}
    foreach {ig jd kb ml} {3 2 0 1  5 4 1 0  6 3 0 2  2 5 1 1} {
        set gv [apexgrid::place::plane_vgs $lut $kb $ml]
        set dv [apexgrid::place::row_vds $lut $ig $kb $ml]
        set q [query_lut plp -corner ss -temp -40 -vgs [lindex $gv $ig] -vds [lindex $dv $jd] \
            -vsb [lindex [dict get $lut grid vsb] $kb] -l [lindex [dict get $lut grid l] $ml]]
        set x [apexgrid::igrid::index $layout $ig $jd $kb $ml]
        foreach p {id gm gds} {
            set v [lindex [dict get $lut packed $p] $x]
            if {abs([dict get $q $p] / $v - 1) > 1e-6} { lappend bad [list $ig $jd $kb $ml $p [dict get $q $p] $v] }
        }
    }
    set bad
} -result {}

test place-12 {a place line this reader cannot use is error 523, naming the file} -body {
    set f [file join [temporaryDirectory] plp12.lut]
    write_lut plp -corner ss -temp -40 -file $f
    set data [slurp $f rb]
    regsub {vt \{[^\}]*\}} $data {vt {0.5 0.6}} b1
    set b2 [string map [list "place \{vgs" "place \{vbs"] $data]
    set b3 [string map {"kut " "kux "} $data]
    set g [file join [temporaryDirectory] plp12b.lut]
    set out {}
    foreach b [list $b1 $b2 $b3] {
        spit $g $b wb
        lappend out [errcode { read_lut -file $g -device plp12x }]
    }
    file delete $f $f.prov $g
    set out
} -result {{APEXGRID 523} {APEXGRID 523} {APEXGRID 523}}

test place-11 {write_lut refuses a raw file of a placed table and codes for gds or gmx other than the knee was placed with} -body {
    set f [file join [temporaryDirectory] plp.raw]
    list [errcode { write_lut plp -corner ss -temp -40 -file $f -format raw }] \
        [errcode { write_lut plp -corner ss -temp -40 -file $f.lut -steps {gmx 8} }] \
        [file exists $f] [file exists $f.lut]
} -result {{APEXGRID 521} {APEXGRID 522} 0 0}

cleanupTests
