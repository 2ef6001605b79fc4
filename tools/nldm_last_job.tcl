#!/usr/bin/env tclsh
# Part 3 of the insertion study (reports/nldm_loads.md): one slew inserted
# (log) into the kit's last slew cell (1.263 to 2.507 ns). A library of CELL
# at CORNER written without it (the package's inserts otherwise: LIB, or
# characterised here with -insert_slews minus its last-cell entry) has its
# last slew cell interpolated at the centres of that cell x every load cell,
# as it is, and with a row of transients at the inserted slew added, at the
# centres of the two cells the insertion makes; every reference a direct
# transient. Writes dict cell corner without with (worst relative errors).
# Usage: tclsh tools/nldm_last_job.tcl CELL CORNER OUT ?LIB?
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
lassign $argv cell corner out lib
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-nldmlast-[pid]]
if {$lib eq ""} {
    set spec {}
    foreach {c n} $apexgrid::nldm::insert_slews { if {$c ne "end"} { lappend spec $c $n } }
    apexgrid::char_cells -cells $cell -corner $corner -insert_slews $spec
    set lib [file rootname [file normalize $out]].lib
    apexgrid::write_liberty -file $lib -corner $corner -ccsn 0
}
set lc [apexgrid::nldm::lib_cell [read [set f [open $lib]]][close $f] $cell $lib]
set kit [apexgrid::nldm::kit_cell $corner $cell]
set h [dict get $kit header]
set tt [apexgrid::nldm::truth $cell]
set klast [lrange [dict get [lindex [dict get $kit arcs] 0] tables cell_rise index_1] end-1 end]
set cases {}
set sm {}
foreach a [dict get $lc arcs] {
    set p [dict get $a related]
    lassign [apexgrid::nldm::sensitise $tt $p] ok side
    set i1 [dict get $a tables cell_rise index_1]
    set i2 [dict get $a tables cell_rise index_2]
    lassign [lrange $i1 end-1 end] sa sb
    if {![apexgrid::nldm::on_axis $sa [lrange $klast 0 0]] || ![apexgrid::nldm::on_axis $sb [lrange $klast 1 1]]} {
        error "$lib: its last slew cell is not the kit's ($klast): a slew is inserted there already"
    }
    # the inserted slew, as index_axis makes it
    set sm [lindex [apexgrid::nldm::index_axis [list $sa $sb] {0 1} 1e-9] 1]
    set lcs {}
    for {set k 0} {$k < [llength $i2] - 1} {incr k} { lappend lcs [expr {0.5 * ([lindex $i2 $k] + [lindex $i2 $k+1])}] }
    foreach l $i2 { foreach e {rise fall} { lappend cases [dict create pin $p side $side slew $sm load $l edge $e tag row] } }
    foreach s [list [expr {0.5 * ($sa + $sm)}] [expr {0.5 * ($sm + $sb)}] [expr {0.5 * ($sa + $sb)}]] {
        foreach l $lcs { foreach e {rise fall} { lappend cases [dict create pin $p side $side slew $s load $l edge $e tag chk] } }
    }
}
lassign [apexgrid::nldm::simulate last_[string map {. p - m} ${cell}_$corner] $cell $corner $cases $tt $h] meas
foreach c $cases m $meas { set V([dict get $c pin],[dict get $c edge],[dict get $c slew],[dict get $c load]) $m }
set w0 0.0
set w1 0.0
set n0 0
set n1 0
foreach a [dict get $lc arcs] {
    set p [dict get $a related]
    set i1 [dict get $a tables cell_rise index_1]
    set i2 [dict get $a tables cell_rise index_2]
    lassign [lrange $i1 end-1 end] sa sb
    set i1n [linsert $i1 end $sb]
    lset i1n end-1 $sm
    foreach c $cases m $meas {
        if {[dict get $c pin] ne $p || [dict get $c tag] ne "chk"} continue
        set oe [dict get $m oedge]
        foreach {k q} [list cell_$oe delay ${oe}_transition trans] {
            set v [dict get $m $q]
            set vals [dict get $a tables $k values]
            set row [lmap l $i2 { dict get $V($p,[dict get $c edge],$sm,$l) $q }]
            set valsn [linsert $vals end-1 $row]
            set s [dict get $c slew]
            set l [dict get $c load]
            if {abs($s - 0.5 * ($sa + $sb)) < 1e-6 * $s} {
                set w0 [expr {max($w0, abs([apexgrid::interp::bilinear $i1 $i2 $vals $s $l] / $v - 1))}]
                incr n0
            } else {
                set w1 [expr {max($w1, abs([apexgrid::interp::bilinear $i1n $i2 $valsn $s $l] / $v - 1))}]
                incr n1
            }
        }
    }
}
file mkdir [file dirname [file normalize $out]]
apexgrid::store::atomic_write [file normalize $out] [list cell $cell corner $corner slew $sm without $w0 points_without $n0 with $w1 points_with $n1]\n
