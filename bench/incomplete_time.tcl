#!/usr/bin/env tclsh
# Run time of the incomplete-grid sweep against the full-grid sweep of the
# same table grid (sg13_lv_nmos and sg13_hv_nmos, mos_tt, 27 C), bare ngspice
# on both decks, alternating, 5 pairs. Prints Markdown.
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
namespace import apexgrid::*
source [file join $repo tools grids.tcl]
set scr [file join /tmp apexgrid-inc-[pid]]
file mkdir $scr
set ::env(PDK) ihp-sg13g2
proc median {l} { lindex [lsort -real $l] [expr {[llength $l] / 2}] }
puts "| device | full-grid points | simulated points | saving in points | full sweep (s) | incomplete sweep (s) | saving in time |"
puts "| --- | --- | --- | --- | --- | --- | --- |"
foreach m {sg13_lv_nmos sg13_hv_nmos} {
    define_device $m -model $m -wref 1e-6
    define_grid $m {*}[grid_of $m [table_choice $m]]
    set g [apexgrid::device_get $m grid]
    set layout [apexgrid::igrid::layout $g [apexgrid::device_constraint $m] 1]
    set inc [apexgrid::igrid::sweeps $layout]
    set nvgs [llength [dict get $g vgs]]
    set nvds [llength [dict get $g vds]]
    set full {}
    for {set kb 0} {$kb < [llength [dict get $g vsb]]} {incr kb} { lappend full [list $kb 0 [expr {$nvgs - 1}] 0 [expr {$nvds - 1}]] }
    foreach {name sw} [list full $full inc $inc] {
        file mkdir $scr/$name
        file copy -force [apexgrid::kit::spiceinit] $scr/$name/.spiceinit
        set f [open $scr/$name/deck.sp w]
        puts -nonewline $f [dict get [apexgrid::sweep::mos_deck $m tt 27 $sw] deck]
        close $f
        set n($name) 0
        foreach s $sw { lassign $s kb i0 i1 j0 j1; incr n($name) [expr {($i1 - $i0 + 1) * ($j1 - $j0 + 1) * [llength [dict get $g l]]}] }
    }
    set tf {}; set ti {}
    for {set k 0} {$k < 5} {incr k} {
        foreach name {full inc} {
            cd $scr/$name
            set t0 [clock microseconds]
            exec ngspice -b deck.sp >& log
            lappend t$name [expr {([clock microseconds] - $t0) / 1e6}]
        }
    }
    cd $repo
    set a [median $tfull]
    set b [median $tinc]
    puts [format "| %s | %d | %d | %.1f %% | %.3f | %.3f | %.1f %% |" $m $n(full) $n(inc) \
        [expr {100.0 * (1 - double($n(inc)) / $n(full))}] $a $b [expr {100 * (1 - $b / $a)}]]
}
file delete -force $scr
