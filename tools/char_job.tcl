#!/usr/bin/env tclsh
# One make job: characterise DEVICE at CORNER and TEMP on the table grid
# (tools/grids.tcl, committed_choice) and write its lut file.
# Usage: char_job.tcl DEVICE CORNER TEMP OUTFILE (TEMP m40 means -40).
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools grids.tcl]

lassign $argv model corner temp out
set temp [string map {m -} $temp]
define_device $model -model $model -wref 1e-6
set choice [committed_choice $model $corner $temp]
define_grid $model {*}[grid_of $model $choice]
set r [char_lut $model -corner $corner -temp $temp]
set bytes [write_lut $model -corner $corner -temp $temp -file $out {*}[write_args $choice]]
puts [format "%s: %d of %d grid points simulated (%.0f %% saved), %d stored, %d bytes" $out \
    [dict get $r simulated] [dict get $r points] [expr {100.0 * (1 - double([dict get $r simulated]) / [dict get $r points])}] \
    [dict get $r stored] $bytes]
