# The holder cells' transistors, read from the kit's CDL at run time.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc brief {cell} {
    lmap d [dict get [apexgrid::cells::subckt $cell] devices] {
        format "%s %s %s %s %s %s %.3g/%d %.3g" [dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] \
            [dict get $d model] [dict get $d b] [expr {[dict get $d w] * 1e6}] [dict get $d ng] [expr {[dict get $d l] * 1e6}]
    }
}

test cells-1 {sg13g2_inv_1: one NMOS and one PMOS at minimum length} -body {
    brief sg13g2_inv_1
} -result {{MN0 Y A VSS sg13_lv_nmos VSS 0.74/1 0.13} {MP0 Y A VDD sg13_lv_pmos VDD 1.12/1 0.13}}

test cells-2 {sg13g2_nand2_2: the series NMOS stack has an internal node} -body {
    lmap d [dict get [apexgrid::cells::subckt sg13g2_nand2_2] devices] {
        if {[dict get $d model] ne "sg13_lv_nmos"} continue
        list [dict get $d name] [dict get $d d] [dict get $d s]
    }
} -result {{MN1 net1 VSS} {MN0 Y net1}}

test cells-3 {sg13g2_buf_8: two stages; the fingers of each transistor share one width} -body {
    lmap d [dict get [apexgrid::cells::subckt sg13g2_buf_8] devices] {
        format "%s %.3g" [dict get $d name] [expr {[dict get $d w] / [dict get $d ng] * 1e6}]
    }
} -result {{MN0 0.74} {MN1 0.74} {MP1 1.12} {MP0 1.12}}

test cells-4 {pins in order; an unknown cell is 209} -body {
    list [dict get [apexgrid::cells::subckt sg13g2_inv_4] pins] [errcode { apexgrid::cells::subckt sg13g2_inv_99 }]
} -result {{Y A VDD VSS} {APEXGRID 209}}

test cells-5 {SPICE numbers with scale suffixes} -body {
    lmap t {740.00n 2.22u 130.00n 1.5 3meg 10f} { format %.6g [apexgrid::cells::number $t] }
} -result {7.4e-07 2.22e-06 1.3e-07 1.5 3e+06 1e-14}

cleanupTests
