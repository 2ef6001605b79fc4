#!/usr/bin/env tclsh
# The README's default job: characterise sg13_lv_nmos at mos_tt, 27 C on the
# small default grid with ngspice, write its raw table under build/, and
# print a few gm/ID figures (at the VDS grid point nearest 0.6 V, VSB = 0).
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools default_grid.tcl]

set m sg13_lv_nmos
default_grid $m
set r [char_lut $m -corner tt -temp 27]
set out [file join $repo build tables ${m}_tt_27.raw]
write_lut $m -corner tt -temp 27 -file $out -format raw
set lut [apexgrid::lut_get $m tt 27]
set g [dict get $lut grid]
set nvgs [llength [dict get $g vgs]]
set nvds [llength [dict get $g vds]]
set nvsb [llength [dict get $g vsb]]
set jd 0
foreach v [dict get $g vds] { if {abs($v - 0.6) < abs([lindex [dict get $g vds] $jd] - 0.6)} { set jd [lsearch -exact [dict get $g vds] $v] } }
puts "$m mos_tt 27 C, W = 1 um: [dict get $r points] points, cache hit [dict get $r cache_hit]; table in $out"
puts [format "VDS = %.4f V, VSB = 0" [lindex [dict get $g vds] $jd]]
puts [format "%8s %10s %12s %12s %12s" L/um VGS/V ID/A gm/S gm/ID(1/V)]
set fid [apexgrid::lut_full $lut id]
set fgm [apexgrid::lut_full $lut gm]
set ml 0
foreach l [dict get $g l] {
    foreach ig [list 4 6 8 10 12] {
        set i [expr {$ig + $nvgs * ($jd + $nvds * (0 + $nvsb * $ml))}]
        set id [lindex $fid $i]
        set gm [lindex $fgm $i]
        puts [format "%8.3f %10.4f %12.4e %12.4e %12.2f" [expr {$l * 1e6}] [lindex [dict get $g vgs] $ig] $id $gm [expr {$gm / $id}]]
    }
    incr ml
}
