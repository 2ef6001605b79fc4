#!/usr/bin/env tclsh
# apexgrid's own Liberty of the four holder cells at CORNER (default typ;
# char_cells, write_liberty without CCSN groups), for the timed-path check.
# CHAR files (written by tools/nldm_job.tcl: char_cells' data of one cell at
# CORNER) are taken instead of characterising those cells again; the cells
# without one are characterised here.
# Usage: tclsh tools/typ_library.tcl OUT.lib ?typ|slow|fast? ?CHAR ...?
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
set chars [lassign $argv out corner]
if {$corner eq ""} { set corner typ }
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-lib-$corner-[pid]]
set cells {sg13g2_inv_1 sg13g2_inv_4 sg13g2_nand2_2 sg13g2_buf_8}
set todo {}
foreach c $chars {
    set f [open $c]
    lassign [read $f] kc cell data
    close $f
    if {$kc ne $corner || $cell ni $cells || [dict get $data corner] ne $corner || [dict get $data cell] ne $cell} {
        error "$c holds $cell at $kc, not one of $cells at $corner"
    }
    dict set apexgrid::nldm::results $corner $cell $data
}
foreach cell $cells {
    if {![dict exists $apexgrid::nldm::results $corner $cell]} { lappend todo $cell }
}
if {[llength $todo]} { char_cells -cells $todo -corner $corner }
# the library's cells in the order of $cells whatever the order of loading
set r [dict get $apexgrid::nldm::results $corner]
dict set apexgrid::nldm::results $corner [dict create {*}[concat {*}[lmap c $cells { list $c [dict get $r $c] }]]]
file mkdir [file dirname [file normalize $out]]
write_liberty -file $out -library apexgrid_$corner -ccsn 0
