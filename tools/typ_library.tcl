#!/usr/bin/env tclsh
# apexgrid's own Liberty of the four holder cells at CORNER (default typ;
# char_cells, write_liberty without CCSN groups), for the timed-path check.
# Usage: tclsh tools/typ_library.tcl OUT.lib ?typ|slow|fast?
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
lassign $argv out corner
if {$corner eq ""} { set corner typ }
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-lib-$corner-[pid]]
char_cells -cells {sg13g2_inv_1 sg13g2_inv_4 sg13g2_nand2_2 sg13g2_buf_8} -corner $corner
file mkdir [file dirname [file normalize $out]]
write_liberty -file $out -library apexgrid_$corner -ccsn 0
