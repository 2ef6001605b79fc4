#!/usr/bin/env tclsh
# One job of the mismatch report (issue 7): HOLDER held at STATE, tt, TEMP,
# on the representative network of apexgrid::mismatch::network.
#  - glitch_sigma: the Pelgrom-style sum through glitch_estimate (LUT model);
#  - the same central differences on the kit-netlist transistor transient
#    (the transistor-level sensitivities, for the reasons);
#  - the Monte Carlo: SAMPLES decks, one per sample, the fixed seed's draws
#    scaled by the kit's sigmas written into each deck.
# Writes one result dict (Tcl list) to OUT.
# Usage: tclsh tools/mismatch_job.tcl HOLDER STATE TEMP OUT ?SAMPLES?
set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require apexgrid
lassign $argv holder state temp out samples
if {$samples eq ""} { set samples $apexgrid::mismatch::samples }
set ::env(APEXGRID_SCRATCH) [file join /tmp apexgrid-mismatch-[pid]]
set corner tt
set net $apexgrid::mismatch::network
set opts [list -holder $holder -state $state -cc [dict get $net cc] -cload [dict get $net cload] \
    -rwire [dict get $net rwire] -slew [dict get $net slew] -corner $corner -temp $temp]
array set keys $opts
set c [apexgrid::glitch::case_from_keys mismatch_job keys]

set t0 [clock milliseconds]
set gs [apexgrid::glitch_sigma {*}$opts]
set t_pel [expr {[clock milliseconds] - $t0}]

# transistor-level central differences, the same steps
set t0 [clock milliseconds]
set p0 [dict get [apexgrid::mismatch::tran_peak $c {} nominal] peak]
# the transient's own step error: the nominal and the largest term again at a
# four times finer max step
set hs $apexgrid::mismatch::tran_hshare
set apexgrid::mismatch::tran_hshare [expr {4 * $hs}]
set p0_fine [dict get [apexgrid::mismatch::tran_peak $c {} nominal_fine] peak]
set big [lindex [lsort -decreasing -command {apply {{a b} { set x [expr {abs([dict get $a contrib])}]; set y [expr {abs([dict get $b contrib])}]; expr {$x < $y ? -1 : $x > $y ? 1 : 0} }}} [dict get $gs terms]] 0]
set fine {}
foreach sg {1 -1} {
    set sh [dict create [dict get $big device] [dict create [dict get $big param] [expr {$sg * [dict get $big sigma_param]}]]]
    lappend fine [dict get [apexgrid::mismatch::tran_peak $c $sh fine_$sg] peak]
}
set apexgrid::mismatch::tran_hshare $hs
set tterms {}
set ss 0.0
foreach t [dict get $gs terms] {
    set h [dict get $t sigma_param]
    set pk {}
    foreach sg {1 -1} {
        set sh [dict create [dict get $t device] [dict create [dict get $t param] [expr {$sg * $h}]]]
        lappend pk [dict get [apexgrid::mismatch::tran_peak $c $sh fd_[dict get $t device]_[dict get $t param]_$sg] peak]
    }
    set dp [expr {([lindex $pk 0] - [lindex $pk 1]) / (2.0 * $h)}]
    set ss [expr {$ss + ($dp * $h) ** 2}]
    lappend tterms [dict create device [dict get $t device] param [dict get $t param] dpeak $dp contrib [expr {$dp * $h}]]
}
set t_fd [expr {[clock milliseconds] - $t0}]

# Monte Carlo
set t0 [clock milliseconds]
set peaks [apexgrid::mismatch::monte_carlo $c 0 $samples]
set t_mc [expr {[clock milliseconds] - $t0}]
# the linear (Pelgrom) model on the same draws: p0 + sum dpeak * shift
set lin {}
set dps [dict create]
foreach t [dict get $gs terms] { dict set dps [dict get $t device] [dict get $t param] [dict get $t dpeak] }
for {set k 0} {$k < $samples} {incr k} {
    set sh [apexgrid::mismatch::shifts_of $holder $corner [apexgrid::mismatch::draws $holder $k]]
    set v 0.0
    dict for {d ps} $sh { dict for {p x} $ps { set v [expr {$v + [dict get $dps $d $p] * $x}] } }
    lappend lin $v
}
set result [dict create holder $holder state $state corner $corner temp $temp network $net \
    seed $apexgrid::mismatch::seed samples $samples \
    peak_est [dict get $gs peak] sigma_pel [dict get $gs sigma] terms [dict get $gs terms] \
    peak_tran $p0 peak_tran_fine $p0_fine big_term [dict get $big device]/[dict get $big param] big_fine $fine \
    peak_tran $p0 sigma_tran_pel [expr {sqrt($ss)}] tran_terms $tterms \
    mc [apexgrid::mismatch::sample_stats $peaks] peaks $peaks lin $lin \
    seconds [dict create pelgrom [expr {$t_pel / 1000.0}] tran_fd [expr {$t_fd / 1000.0}] mc [expr {$t_mc / 1000.0}]] \
    ngspice [apexgrid::ngspice::version]]
file mkdir [file dirname $out]
set f [open $out.tmp w]
puts $f [list $result]
close $f
file rename -force $out.tmp $out
file delete -force $::env(APEXGRID_SCRATCH)
puts "$holder $state $temp: sigma_pel [format %.3e [dict get $gs sigma]] mc [format %.3e [dict get $result mc sigma]] -> $out"
