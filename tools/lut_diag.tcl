#!/usr/bin/env tclsh
# Diagnosis of a committed table's worst acceptance points: for each of the
# worst N points of a parameter, the error again with one coordinate snapped
# to its nearest grid node (the others kept), against a fresh ngspice .op, so
# the interpolation direction that carries the error shows.
# Usage: tclsh tools/lut_diag.tcl DEVICE CORNER TEMP ?PARAM? ?N?
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-diag-[pid]]
lassign $argv dev corner temp param n
if {$param eq ""} { set param gds }
if {$n eq ""} { set n 8 }
set f [file join $repo tables [format %s_%s_%s.lut $dev $corner [string map {- m} $temp]]]
lassign [read_lut -file $f -device diag] d cc tt
set lut [apexgrid::lut_get diag $cc $tt]
set res [apexgrid::validate::accept diag $lut 200 1 2]
set rows [lsort -real -decreasing -index end [lmap r [dict get $res rows] { list $r [dict get $r err_$param] }]]
set grid [dict get $lut grid]
set w [expr {2 * [dict get $lut wref]}]
puts "$dev $corner $temp: worst $n of $param (floor [dict get $res floor] A)"
puts [format "%-44s %8s | %8s %8s %8s %8s | id gm gds err" point err snapVGS snapVDS snapVSB snapL]
foreach item [lrange $rows 0 [expr {$n - 1}]] {
    set r [lindex $item 0]
    set pt [dict get $r point]
    set snaps {}
    foreach k {0 1 2 3} name {vgs vds vsb l} {
        set v [lindex $pt $k]
        set best ""
        foreach g [dict get $grid $name] { if {$best eq "" || abs($g - $v) < abs($best - $v)} { set best $g } }
        set p2 [lreplace $pt $k $k $best]
        if {![apexgrid::igrid::valid [dict get $lut constraint] {*}[lrange $p2 0 2]]} { lappend snaps --; continue }
        set a [lindex [apexgrid::directop::run [dict get $lut model] $cc $tt $w [list $p2] 2] 0]
        set b [query_lut diag -corner $cc -temp $tt -w $w -vgs [lindex $p2 0] -vds [lindex $p2 1] -vsb [lindex $p2 2] -l [lindex $p2 3]]
        lappend snaps [format %.2f [expr {100 * [apexgrid::validate::deviation $param [dict get $a $param] [dict get $b $param] [dict get $res floor] [dict get $res T]]}]]
    }
    puts [format "%-44s %7.2f%% | %8s %8s %8s %8s | %.3g %.3g %.3g %s" [lmap x $pt { format %.4g $x }] [expr {100 * [dict get $r err_$param]}] {*}$snaps \
        [dict get $r ref_id] [dict get $r ref_gm] [dict get $r ref_gds] [lmap p {id gm gds} { format %.1f [expr {100 * [dict get $r err_$p]}] }]]
}
file delete -force $::env(APEXGRID_SCRATCH)
