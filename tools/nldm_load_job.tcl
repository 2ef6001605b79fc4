#!/usr/bin/env tclsh
# One job of the insertion study (reports/nldm_loads.md, make
# report-nldm-loads): direct transients of CELL at CORNER at one slew (index
# SI into study_slews of tools/nldm_load_common.tcl: the kit's 7 slews, the 6
# midpoints between them, then the slews that insertions into the kit's first
# slew cell would add and the centres of the cells they make) and, inside the
# kit's first load cell (its index_2 values 1 and 2), at the loads that the
# load choices would add, at the centres of the cells each makes and at the
# centre of the kit's own first load cell. tools/nldm_load_report.tcl builds,
# per choice, the tables those points give and interpolates them at the
# centres.
# Writes one line per transient: pin edge slew load oedge delay transition.
# Usage: tclsh tools/nldm_load_job.tcl CELL CORNER SI OUT
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
lassign $argv cell corner si out
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-nldmloads-[pid]]
source [file join $repo tools nldm_load_common.tcl]
set kit [apexgrid::nldm::kit_cell $corner $cell]
set h [dict get $kit header]
set tt [apexgrid::nldm::truth $cell]
set cases {}
foreach a [dict get $kit arcs] {
    set p [dict get $a related]
    lassign [apexgrid::nldm::sensitise $tt $p] ok side
    set t0 [dict get $a tables cell_rise]
    lassign [dict get $t0 index_2] l0 l1
    lassign [study_slews [dict get $t0 index_1]] S n1
    if {$si < $n1} { set L [study_loads $l0 $l1 $study_choices] } else { set L [study_loads $l0 $l1 $slew_load_choices] }
    set s [lindex $S $si]
    foreach l $L { foreach e {rise fall} { lappend cases [dict create pin $p side $side slew $s load $l edge $e] } }
}
lassign [apexgrid::nldm::simulate study_${cell}_${corner}_$si $cell $corner $cases $tt $h] meas
set text ""
foreach c $cases m $meas {
    append text [list [dict get $c pin] [dict get $c edge] [format %.6g [dict get $c slew]] [dict get $c load] [dict get $m oedge] [dict get $m delay] [dict get $m trans]] \n
}
file mkdir [file dirname [file normalize $out]]
apexgrid::store::atomic_write [file normalize $out] $text
