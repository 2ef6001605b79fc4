#!/usr/bin/env tclsh
# Run every tests/*.test file in its own tclsh, sum the counts and end with
# the plain line "N passed, N failed" that CI reads.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set ::env(APEXGRID_TEST_TMP) [file join /tmp apexgrid-test-[pid]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} { set files [lmap a $argv { file normalize $a }] }
foreach f $files {
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p
        incr failed $fl
        incr skipped $s
    } else {
        puts "[file tail $f]: no tcltest summary (exit $rc); counted as one failure"
        incr failed
    }
}
file delete -force $::env(APEXGRID_TEST_TMP)
puts "$skipped skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
