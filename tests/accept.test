# LUT acceptance, CI sample: tables characterised afresh on the committed
# table grid, written, read back and queried against direct ngspice .op; and
# the planted faults, each of which must push a checked point out of bounds
# while ngspice finishes normally.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::repo tools grids.tcl]
source [file join $::testdir cases accept_sample.tcl]

set dev [dict get $sample device]
define_device $dev -model $dev -wref 1e-6
define_grid $dev {*}[grid_of $dev [table_choice $dev]]
foreach {c t} [dict get $sample runs] {
    char_lut $dev -corner $c -temp $t -force
    set file($c,$t) [makeFile {} ${dev}_${c}_$t.lut]
    write_lut $dev -corner $c -temp $t -file $file($c,$t) {*}[write_args [table_choice $dev]]
}

# accept the table read from PATH (as device NAME) at corner C, temp T
proc accept_file {path name c t} {
    global sample
    read_lut -file $path -device $name
    apexgrid::validate::accept $name [apexgrid::lut_get $name $c $t] [dict get $sample points] [dict get $sample seed] [dict get $sample fingers]
}

foreach {c t} [dict get $sample runs] {
    test accept-$c-$t "sample $dev $c $t C: ID, gm and gds within 5 % (absolute below the measured floor), Cgg within 25 %" -body {
        set r [accept_file $file($c,$t) clean $c $t]
        apexgrid::validate::outside $r
    } -result {}
}

test accept-fault-1 {planted fault 1: one offset-array row shifted by one pushes checked points out of bounds} -body {
    read_lut -file $file(tt,27) -device f1
    set lut [apexgrid::lut_get f1 tt 27]
    set layout [dict get $lut layout]
    set os [dict get $layout os]
    # shift every row of the VSB = 0 block with VDS above the first node
    set r [expr {[llength [dict get $lut grid vds]] / 2}]
    lset os $r [expr {[lindex $os $r] + 1}]
    dict set layout os $os
    dict set lut layout $layout
    set apexgrid::luts([list f1 tt 27]) $lut
    set res [apexgrid::validate::accept f1 $lut 200 [dict get $sample seed] 2]
    set out [apexgrid::validate::outside $res]
    expr {[dict exists $out id] || [dict exists $out gm]}
} -result 1

test accept-fault-2 {planted fault 2: capacitances written in F where the header says fF} -body {
    set saved $apexgrid::store::file_units
    dict set apexgrid::store::file_units cgg {fF 1.0 {log 2}}
    dict set apexgrid::store::file_units cgd {fF 1.0 {log 2}}
    dict set apexgrid::store::file_units cdd {fF 1.0 {log 2}}
    set bad [makeFile {} f2.lut]
    catch { write_lut $dev -corner tt -temp 27 -file $bad {*}[write_args [table_choice $dev]] } msg
    set apexgrid::store::file_units $saved
    set res [accept_file $bad f2 tt 27]
    dict exists [apexgrid::validate::outside $res] cgg
} -cleanup {
    set apexgrid::store::file_units $saved
} -result 1

test accept-fault-3 {planted fault 3: the -40 C and 125 C tables swapped} -body {
    proc swapped {from to path} {
        set f [open $from rb]; set d [read $f]; close $f
        set d [regsub -line {^temp .*$} $d "temp $to"]
        set f [open $path wb]; puts -nonewline $f $d; close $f
    }
    set bad [makeFile {} f3.lut]
    swapped $file(tt,-40) 125 $bad
    set res [accept_file $bad f3 tt 125]
    dict exists [apexgrid::validate::outside $res] id
} -result 1

remove_sidecars
cleanupTests
