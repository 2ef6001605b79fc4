#!/usr/bin/env tclsh
# One row of the format-5 study (reports/format5.md): grid choice CHOICE of
# f5_choices (tools/grids.tcl) for MODEL, characterised afresh at
# CORNER/TEMP, written under a raised budget (bytes recorded with the
# verdict of the budget gate lut.budget), read back, checked at the
# acceptance sets (validate::accept_sets: 200 points seed 1, 1000 points
# seed 2) against direct ngspice .op at two fingers, and judged
# (validate::judge: the reference set of make judge-ref and the direction
# sets). Writes a Tcl dict to OUT.
# Usage: tclsh tools/f5_job.tcl MODEL CORNER TEMP CHOICE OUT
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools grids.tcl]
if {[llength $argv] != 5} { puts stderr "usage: tclsh tools/f5_job.tcl MODEL CORNER TEMP CHOICE OUT"; exit 2 }
lassign $argv model corner temp name out
set ref [apexgrid::validate::judge_load [judge_ref_path $model $corner $temp] $model $corner $temp]
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-f5-[pid]]
set dev ${model}_$name
lassign [char_choice $model [f5_choices $model] $name $corner $temp] choice bytes r
# the format the file was written in (its second line: format apexgrid-lut N)
set f [open [file join $::env(APEXGRID_SCRATCH) $dev.lut] rb]
gets $f
set format [lindex [gets $f] end]
close $f
set lut [apexgrid::lut_get r_$dev $corner $temp]
set g [dict get $lut grid]
set res [dict create model $model corner $corner temp $temp name $name text [dict get $choice text] format $format \
    bytes $bytes within [apexgrid::gate::within lut.budget $bytes] \
    shape [join [lmap k {vgs vds vsb l} { llength [dict get $g $k] }] " x "] stored [dict get $r stored]]
# the committed format-4 grid T at the same points and references, so
# format 4 and format 5 are compared side by side on one point set
if {$name ne "T"} {
    char_choice $model [f5_choices $model] T $corner $temp
    set tlut [apexgrid::lut_get r_${model}_T $corner $temp]
}
foreach {n seed} $apexgrid::validate::accept_sets {
    set a [apexgrid::validate::accept r_$dev $lut $n $seed 2]
    dict set res n$n [apexgrid::validate::row_stats [dict get $a rows]]
    dict set res floor$n [dict get $a floor]
    if {[info exists tlut]} {
        set pts [lmap row [dict get $a rows] { dict get $row point }]
        set refs [lmap row [dict get $a rows] {
            set d {}
            foreach p {id gm gds cgg cgd cdd} { dict set d $p [dict get $row ref_$p] }
            set d
        }]
        set c [apexgrid::validate::compare r_${model}_T $tlut $pts $refs [dict get $a floor] [dict get $a T] \
            [expr {2 * [dict get $tlut wref]}]]
        dict set res t_same$n [apexgrid::validate::row_stats [dict get $c rows]]
    }
}
dict set res committed [expr {[dict get [committed_choice $model $corner $temp] name] eq $name}]
dict set res judge [apexgrid::validate::judge r_$dev $lut $ref]
dict set res judge_floor [dict get $ref floor]
apexgrid::store::atomic_write $out $res
file delete -force $::env(APEXGRID_SCRATCH)
