#!/usr/bin/env tclsh
# The judge of one grid choice (reports/format5.md): choice CHOICE of
# f5_choices (tools/grids.tcl) for MODEL, characterised at CORNER/TEMP,
# written under a raised budget (its bytes include the quantisation), read
# back and queried at the reference set of make judge-ref, and at the
# direction sets simulated here (validate::judge_sets). Prints the figures;
# with OUT, writes them as a Tcl dict.
# Usage: tclsh tools/judge.tcl MODEL CORNER TEMP CHOICE ?OUT?
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools grids.tcl]
if {[llength $argv] ni {4 5}} { puts stderr "usage: tclsh tools/judge.tcl MODEL CORNER TEMP CHOICE ?OUT?"; exit 2 }
lassign $argv model corner temp name out
set t0 [clock milliseconds]
set ref [apexgrid::validate::judge_load [judge_ref_path $model $corner $temp] $model $corner $temp]
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-judge-[pid]]
lassign [char_choice $model [f5_choices $model] $name $corner $temp] choice bytes r
set dev r_${model}_$name
set j [apexgrid::validate::judge $dev [apexgrid::lut_get $dev $corner $temp] $ref]
file delete -force $::env(APEXGRID_SCRATCH)
set res [dict create model $model corner $corner temp $temp name $name bytes $bytes judge $j]
puts [format "%s %s %s C, choice %s: %d bytes (budget %d)" $model $corner $temp $name $bytes [apexgrid::gate::bound lut.budget]]
puts [format "%-34s %-22s %-22s %-22s %-22s" "set (points, seed)" "ID worst/median/over" gm gds Cgg]
foreach {set what} {ref "reference" plane "VSB, L on nodes" vsb "L on a node, VSB free" l "VSB on a node, L free"} {
    lassign [dict get $apexgrid::validate::judge_sets $set] n seed
    set cells [lmap p {id gm gds cgg} {
        set s [dict get $j $set $p]
        format "%.2f/%.2f %% %d" [expr {100 * [dict get $s worst]}] [expr {100 * [dict get $s median]}] [dict get $s over]
    }]
    puts [format "%-34s %-22s %-22s %-22s %-22s" "$what ($n, $seed)" {*}$cells]
}
puts [format "%.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$out ne ""} { apexgrid::store::atomic_write $out $res }
