# Shared set-up for the test files: the package from this checkout, a cache
# and scratch folder of the test run's own (outside the repository), and a
# numeric tolerance matcher.
package require tcltest 2
namespace import ::tcltest::*
set ::testdir [file dirname [file normalize [info script]]]
set ::repo [file dirname $::testdir]
lappend auto_path [file join $::repo lib]
if {![info exists ::env(APEXGRID_TEST_TMP)]} {
    set ::env(APEXGRID_TEST_TMP) [file join /tmp apexgrid-test-[pid]]
    # a test file run on its own removes this folder at exit (tests/all.tcl
    # removes the one it sets)
    trace add execution exit enter [list apply {{dir args} { catch {file delete -force $dir} }} $::env(APEXGRID_TEST_TMP)]
}
file mkdir [file join $::env(APEXGRID_TEST_TMP) files]
configure -tmpdir [file join $::env(APEXGRID_TEST_TMP) files]
set ::env(APEXGRID_CACHE) [file join $::env(APEXGRID_TEST_TMP) cache]
set ::env(APEXGRID_SCRATCH) [file join $::env(APEXGRID_TEST_TMP) scratch]
package require apexgrid
namespace import apexgrid::*

# -match tol: expected is "VALUE ?RELTOL? ?ABSTOL?" (defaults 1e-6, 0); a
# list of actual values is compared element by element.
proc tol_match {expected actual} {
    lassign $expected want rel abs
    if {$rel eq ""} { set rel 1e-6 }
    if {$abs eq ""} { set abs 0 }
    if {![string is double -strict $actual] || ![string is double -strict $want]} { return 0 }
    return [expr {abs($actual - $want) <= max($abs, $rel * abs($want))}]
}
customMatch tol tol_match

# Nothing is skipped: a test that needs a tool or the C kernel calls need
# first, and fails with a message naming what is missing.
proc need {tool} {
    if {[auto_execok $tool] eq ""} {
        error "needs '$tool', which is not on PATH (install it: nothing is skipped)"
    }
}
proc need_c {cmd} {
    set so [file join $::repo build libapexgrid_c[info sharedlibextension]]
    if {![llength [info commands ::apexgrid_c::$cmd]] && [file exists $so]} { catch {load $so Apexgrid_c} }
    if {![llength [info commands ::apexgrid_c::$cmd]]} {
        error "needs the C kernel ::apexgrid_c::$cmd ($so, built by `make c`), which is not loaded"
    }
}

# The contents of file PATH (MODE rb for a table's bytes), and DATA written
# to PATH (MODE wb for bytes); spit returns PATH.
proc slurp {path {mode r}} { set f [open $path $mode]; set d [read $f]; close $f; return $d }
proc spit {path data {mode w}} { set f [open $path $mode]; puts -nonewline $f $data; close $f; return $path }

# The error code of the last error (for checking message numbers).
proc errcode {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [dict get $opts -errorcode] }
    return "no error"
}


# Remove the provenance sidecars (PATH.prov) write_lut left beside the table
# files of this test file in the test folder.
proc remove_sidecars {} {
    foreach f [glob -nocomplain -directory [temporaryDirectory] *.prov] { file delete $f }
}
