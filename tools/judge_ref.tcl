#!/usr/bin/env tclsh
# The judge's reference set of one table (make judge-ref): the points of
# validate::judge_sets ref over the span of the committed grid T of MODEL,
# simulated by direct ngspice .op at two fingers of 1 um, with the floor.
# Writes a Tcl dict to OUT (build/judge, outside the repository).
# Usage: tclsh tools/judge_ref.tcl MODEL CORNER TEMP OUT
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools grids.tcl]
if {[llength $argv] != 4} { puts stderr "usage: tclsh tools/judge_ref.tcl MODEL CORNER TEMP OUT"; exit 2 }
lassign $argv model corner temp out
set t0 [clock milliseconds]
set dev ${model}_judge
define_device $dev -model $model -wref 1e-6
define_grid $dev {*}[grid_of $model [table_choice $model]]
set ref [apexgrid::validate::judge_ref $dev $corner $temp 2]
file mkdir [file dirname $out]
apexgrid::store::atomic_write $out $ref
puts [format "%s %s %s C: %d reference points, floor %.3g A, %.1f s" $model $corner $temp \
    [llength [dict get $ref points]] [dict get $ref floor] [expr {([clock milliseconds] - $t0) / 1000.0}]]
