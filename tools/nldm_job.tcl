#!/usr/bin/env tclsh
# One job of the NLDM report (issue 6A): char_cells CELL at CORNER, the
# library written (build/nldm/CELL__CORNER.lib, CCSN groups included), that
# file read back and checked against direct transients of the kit netlist at
# the centre of every cell of its own table and of the kit's table, and the kit's shipped tables for the same
# cell/arcs/corner (read here only as the comparison reference).
# Writes one result dict to OUT and the characterised data to OUT's .char.
# Usage: tclsh tools/nldm_job.tcl CELL CORNER OUT ?INSERT_LOADS INSERT_SLEWS?
# (char_cells -insert_loads / -insert_slews specs; default the package's choice)
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
lassign $argv cell corner out insert insert_s
if {$insert eq ""} { set insert $apexgrid::nldm::insert_loads }
if {$insert_s eq ""} { set insert_s $apexgrid::nldm::insert_slews }
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-nldm-[pid]]
set t0 [clock milliseconds]
apexgrid::char_cells -cells $cell -corner $corner -insert_loads $insert -insert_slews $insert_s
set tchar [expr {([clock milliseconds] - $t0) / 1000.0}]
set lib [file rootname $out].lib
# the characterised data as char_cells left it (a Tcl dict, doubles kept
# exactly), for tools/typ_library.tcl: the four-cell libraries of the path
# check are written from these instead of characterising the cells again
apexgrid::store::atomic_write [file normalize [file rootname $out].char] \
    [list $corner $cell [dict get $apexgrid::nldm::results $corner $cell]]\n
apexgrid::write_liberty -file $lib -corner $corner -library apexgrid_${cell}_$corner
set ours [apexgrid::nldm::lib_cell [read [set f [open $lib]]][close $f] $cell $lib]
set kit [apexgrid::nldm::kit_cell $corner $cell]
# position of the kit's index value X in our axis XS (relative 1e-6)
proc at {xs x} {
    set i 0
    foreach v $xs { if {abs($v - $x) <= 1e-6 * abs($x)} { return $i }; incr i }
    error "kit index value $x is not in our axis $xs"
}
# relative errors against the kit, per table kind, every kit point of every arc
set kitcmp [dict create]
foreach a [dict get $ours arcs] {
    set ka {}
    foreach x [dict get $kit arcs] { if {[dict get $x related] eq [dict get $a related]} { set ka $x } }
    # at the kit's own index points only (our axes also hold the values
    # inserted into the kit's first slew and load cells)
    foreach k $apexgrid::nldm::kinds {
        set t [dict get $a tables $k]
        set kt [dict get $ka tables $k]
        foreach ks [dict get $kt index_1] kr [dict get $kt values] {
            set i [at [dict get $t index_1] $ks]
            foreach kc [dict get $kt index_2] kv $kr {
                set v [lindex [dict get $t values] $i [at [dict get $t index_2] $kc]]
                dict lappend kitcmp $k [expr {($v - $kv) / $kv}]
            }
        }
    }
    dict lappend kitcmp sense [list [dict get $a related] [dict get $a sense] [dict get $ka sense]]
}
set pins {}
dict for {p pd} [dict get $ours pins] {
    if {[dict get $pd direction] ne "input"} continue
    lappend pins [list $p [dict get $pd capacitance] [dict get $kit pins $p capacitance]]
}
# leakage_power_unit of a Liberty file in W
proc pw_scale {path} {
    set t [apexgrid::nldm::readfile $path]
    if {![regexp {leakage_power_unit\s*:\s*"1(pW|nW|uW|mW)"} $t -> u]} { error "$path: leakage_power_unit" }
    dict get {pW 1e-12 nW 1e-9 uW 1e-6 mW 1e-3} $u
}
set t1 [clock milliseconds]
set direct [apexgrid::nldm::check_direct $lib $cell $corner]
set tcheck [expr {([clock milliseconds] - $t1) / 1000.0}]
set f [open $out w]
set i1 [dict get [lindex [dict get $ours arcs] 0] tables cell_rise index_1]
set ki [dict get [lindex [dict get $kit arcs] 0] tables cell_rise]
set i2 [dict get [lindex [dict get $ours arcs] 0] tables cell_rise index_2]
puts $f [list cell $cell corner $corner insert $insert insert_s $insert_s index_1 $i1 index_2 $i2 kit_index_1 [dict get $ki index_1] kit_index_2 [dict get $ki index_2] tchar $tchar tcheck $tcheck kit $kitcmp pins $pins \
    leak [list [expr {[dict get $ours leakage] * [pw_scale $lib]}] [expr {[dict get $kit leakage] * [pw_scale [apexgrid::nldm::kitlib_path $corner]]}]] \
    function [list [dict get $ours pins [dict get $apexgrid::nldm::results $corner $cell out] function] \
                   [dict get $kit pins [dict get $apexgrid::nldm::results $corner $cell out] function]] \
    area [list [dict get $ours area] [dict get $kit area]] direct [dict get $direct points] sense_ok [dict get $direct sense_ok]]
close $f
