#!/usr/bin/env tclsh
# Merge per-corner lut files into one library per device.
# Usage: merge.tcl OUT.aglib FILE.lut ...
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
set out [lindex $argv 0]
set bytes [apexgrid::store::library_bytes [lrange $argv 1 end]]
apexgrid::store::atomic_write $out $bytes 1
puts "$out: [llength [lrange $argv 1 end]] tables, [string length $bytes] bytes"
