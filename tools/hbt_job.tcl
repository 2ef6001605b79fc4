#!/usr/bin/env tclsh
# One make job: characterise npn13G2 at CORNER and TEMP on the table grid
# (tools/hbt_grid.tcl) and write its table file.
# Usage: hbt_job.tcl DEVICE CORNER TEMP OUTFILE (TEMP m40 means -40).
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools hbt_grid.tcl]

lassign $argv model corner temp out
set temp [string map {m -} $temp]
define_device $model -model $model
define_grid $model {*}[hbt_grid]
set r [char_lut $model -corner $corner -temp $temp]
set bytes [write_lut $model -corner $corner -temp $temp -file $out]
set lut [apexgrid::lut_get $model $corner $temp]
puts [format "%s: %d of %d grid points stored (%d valid), %d bytes, cold-start fallbacks %s, path refinement %s" $out \
    [dict get $r stored] [dict get $r points] [dict get $r valid] $bytes [dict get $lut op_fallbacks] [dict get $lut refine]]
