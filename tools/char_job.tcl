#!/usr/bin/env tclsh
# One make job: characterise DEVICE at CORNER and TEMP on the small default
# grid and write its raw table. Usage: char_job.tcl DEVICE CORNER TEMP OUTFILE
# (TEMP as in the target name: m40 means -40).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require apexgrid
namespace import apexgrid::*

lassign $argv model corner temp out
set temp [string map {m -} $temp]
source [file join [file dirname [file normalize [info script]]] default_grid.tcl]
default_grid $model
char_lut $model -corner $corner -temp $temp
write_lut $model -corner $corner -temp $temp -file $out -format raw
