# The judge of grid choices (validate::stats, row_stats, draw, judge_ref,
# judge_load, judge; tools/format5_report.tcl): its statistics on planted
# errors at the gates' edges, the report on a planted build folder, its
# errors, and the seed rule: the judge never draws with an acceptance seed.
source [file join [file dirname [file normalize [info script]]] common.tcl]

test judge-1.1 {stats: worst, median (even count: mean of the middle two) and points over the gate} -body {
    set s [apexgrid::validate::stats {0.01 -0.03 0.02 0.06 0.04 -0.005} mos.id]
    list [dict get $s worst] [dict get $s median] [dict get $s over] [dict get $s n]
} -match glob -result {0.06 0.025* 1 6}

test judge-1.2 {stats: odd count takes the middle value; an empty list gives zeros} -body {
    list [dict get [apexgrid::validate::stats {0.3 0.1 0.2} mos.gm] median] [apexgrid::validate::stats {} mos.gm]
} -result {0.2 {worst 0.0 median 0.0 over 0 n 0}}

test judge-1.3 {stats at the 5 % gates of ID, gm, gds: +-(bound + 1e-9) counts as over, +-(bound - 1e-9) and the bound itself do not} -body {
    lmap p {id gm gds} {
        set b [apexgrid::gate::bound mos.$p]
        set e 1e-9
        list [dict get [apexgrid::validate::stats [list [expr {$b + $e}] [expr {-$b - $e}]] mos.$p] over] \
            [dict get [apexgrid::validate::stats [list [expr {$b - $e}] [expr {-$b + $e}] $b] mos.$p] over]
    }
} -result {{2 0} {2 0} {2 0}}

test judge-1.4 {row_stats: ID, gm, gds and Cgg of planted rows, each against its own gate (Cgg 25 %)} -body {
    set rows {}
    foreach e {0.01 0.051 0.049 0.2501} { lappend rows [dict create err_id $e err_gm [expr {$e / 2}] err_gds $e err_cgg $e] }
    set s [apexgrid::validate::row_stats $rows]
    lmap p {id gm gds cgg} { list $p [dict get $s $p over] [dict get $s $p worst] }
} -result {{id 2 0.2501} {gm 1 0.12505} {gds 2 0.2501} {cgg 1 0.2501}}

# a grid and constraint for the drawing tests
set grid {vgs {0 0.5 1.0 1.65} vds {0 0.1 0.75 1.5} vsb {0 0.4 0.8 1.2} l {1.3e-07 2.0e-07 1e-06 5e-06}}
set cons {vgb {-1.65 1.65} vdb {-1.5 1.5}}

test judge-2.1 {draw with axes on nodes: VSB and L take nodes, VGS and VDS lie in their span, every point valid} -body {
    set bad {}
    foreach p [apexgrid::validate::draw $grid $cons 200 12 {vsb l} 0] {
        lassign $p vg vd vb l
        if {[lsearch -exact -real [dict get $grid vsb] $vb] < 0 || [lsearch -exact -real [dict get $grid l] $l] < 0 || $vg < 0 || $vg > 1.65 || $vd < 0 || $vd > 1.5
            || ![apexgrid::igrid::valid $cons $vg $vd $vb]} { lappend bad $p }
    }
    set bad
} -result {}

test judge-2.2 {draw: the same seed gives the same points; points is draw with no axis on nodes and off the nodes} -body {
    set lut [dict create grid $grid constraint $cons]
    list [expr {[apexgrid::validate::draw $grid $cons 30 5] eq [apexgrid::validate::points $lut 30 5]}] \
        [expr {[apexgrid::validate::draw $grid $cons 30 5 {} 0] eq [apexgrid::validate::draw $grid $cons 30 5 {} 0]}]
} -result {1 1}

test judge-2.3 {draw in a region the constraint leaves empty stops after 1000 N candidates with error 1200} -body {
    errcode { apexgrid::validate::draw {vgs {1.7 1.8} vds {0 1} vsb {0 1} l {1e-7 1e-6}} $cons 2 3 }
} -result {APEXGRID 1200}

test judge-3.1 {the seed rule: no judge set draws with a seed of the acceptance sets} -body {
    set acc [dict values $apexgrid::validate::accept_sets]
    set seeds [lmap {k s} $apexgrid::validate::judge_sets { lindex $s 1 }]
    list [lmap s $seeds { expr {$s in $acc} }] [llength [lsort -unique $seeds]] [lsort -integer $acc]
} -result {{0 0 0 0 0} 5 {1 2}}

test judge-4.1 {judge_load: a missing reference set is error 1201, one of another table 1202} -body {
    set f [makeFile {model sg13_hv_pmos corner ss temp 27} ref_other.ref]
    list [errcode { apexgrid::validate::judge_load [file join [temporaryDirectory] none.ref] sg13_hv_pmos ss 27 }] \
        [errcode { apexgrid::validate::judge_load $f sg13_hv_pmos ss -40 }] \
        [errcode { apexgrid::validate::judge_load $f sg13_hv_nmos ss 27 }] \
        [dict get [apexgrid::validate::judge_load $f sg13_hv_pmos ss 27.0] corner]
} -result {{APEXGRID 1201} {APEXGRID 1202} {APEXGRID 1202} ss}

test judge-4.2 {judge: a choice whose axis falls short of the reference span is error 1203 (by 1 nm in L, at either end)} -body {
    set ref [dict create span {vgs {0 1.65} vds {0 1.5} vsb {0 1.2} l {1.3e-07 5e-06}}]
    set short [dict replace $grid l {1.31e-07 5e-06}]
    set short2 [dict replace $grid l {1.3e-07 4.999e-06}]
    list [errcode { apexgrid::validate::judge d [dict create grid $short] $ref }] \
        [errcode { apexgrid::validate::judge d [dict create grid $short2] $ref }]
} -result {{APEXGRID 1203} {APEXGRID 1203}}

# One small judge end to end (ngspice): a tiny LV grid, the judge's sets cut
# to a few points (their seeds kept), every srand recorded.
test judge-5.1 {judge_ref, judge_load and judge end to end on a tiny grid: every set measured, no acceptance seed drawn} -setup {
    need ngspice
    set saved $apexgrid::validate::judge_sets
    set apexgrid::validate::judge_sets [dict map {k s} $saved { lreplace $s 0 0 [expr {$k eq "ref" ? 24 : 8}] }]
    rename ::tcl::mathfunc::srand ::judge_srand
    set ::seeds {}
    proc ::tcl::mathfunc::srand {s} { lappend ::seeds $s; ::judge_srand $s }
} -body {
    define_device jn -model sg13_lv_nmos -wref 1e-6
    define_grid jn -vgs {0 0.4 0.8 1.2 1.65} -vds {0 0.05 0.3 0.8 1.5} -vsb {0 0.6 1.2} -l {0.13e-6 0.5e-6 2e-6}
    set ref [apexgrid::validate::judge_ref jn tt 27 2]
    set f [makeFile {} jn.ref]
    apexgrid::store::atomic_write $f $ref
    char_lut jn -corner tt -temp 27
    set j [apexgrid::validate::judge jn [apexgrid::lut_get jn tt 27] [apexgrid::validate::judge_load $f sg13_lv_nmos tt 27]]
    set acc [dict values $apexgrid::validate::accept_sets]
    list [expr {[dict get $ref w] == 2e-6}] [llength [dict get $ref ref]] [lmap s {ref plane vsb l vds} { dict get $j $s gds n }] \
        [lsort -integer -unique [lmap s $::seeds { if {$s in $acc} { set s } else continue }]] \
        [lsort -integer -unique [lmap s $::seeds { if {$s >= 11} { set s } else continue }]] \
        [expr {[dict get $j ref id worst] > 0 && [dict get $j ref id worst] < 1}]
} -cleanup {
    set apexgrid::validate::judge_sets $saved
    rename ::tcl::mathfunc::srand {}
    rename ::judge_srand ::tcl::mathfunc::srand
} -result {1 24 {24 8 8 8 8} {} {11 12 13 14 15} 1}

# the report tool on a planted build folder: T at the budget, F1 one byte
# over it and better in all three, F2 larger and no better than F1
proc planted {name format bytes w1000} {
    set s {}
    foreach p {id gm gds cgg} w $w1000 { dict set s $p [dict create worst $w median 0.001 over 3 n 1000] }
    set j {}
    foreach set {ref plane vsb l} k {0.5 0.1 0.2 0.3} {
        foreach p {id gm gds cgg} { dict set j $set $p [dict create worst $k median 0.001 over 1 n 300] }
    }
    dict create model sg13_hv_nmos corner tt temp -40 name $name text "grid $name" format $format bytes $bytes \
        within 1 shape "24 x 12 x 6 x 9" stored 11025 n200 $s floor200 2.6e-16 n1000 $s floor1000 2.6e-16 \
        judge $j judge_floor 2.6e-16
}

test judge-6.1 {format5_report on planted rows: one table row per choice (T first), bytes at and past the budget, the frontier} -setup {
    set dir [file join [temporaryDirectory] f5planted]
    file mkdir $dir
    spit [file join $dir a__T.res] [planted T 4 51200 {0.0856 0.0801 0.2777 0.3}]
    spit [file join $dir a__F1.res] [planted F1 5 51201 {0.04 0.045 0.049999 0.2}]
    spit [file join $dir a__F2.res] [planted F2 5 60000 {0.05 0.045 0.05 0.1}]
} -body {
    set out [exec [info nameofexecutable] [file join $::repo tools format5_report.tcl] $dir]
    set want {
        {| T | 4 | 24 x 12 x 6 x 9 | 51200 | yes | 8.56 (3) | 8.01 (3) | 27.77 (3) | 8.56 (3) | 8.01 (3) | 27.77 (3) | 30.00 (3) | 50.00 (1) | 50.00 (1) | 50.00 (1) |}
        {| F1 | 5 | 24 x 12 x 6 x 9 | 51201 | no | 4.00 (3) | 4.50 (3) | 5.00 (3) | 4.00 (3) | 4.50 (3) | 5.00 (3) | 20.00 (3) | 50.00 (1) | 50.00 (1) | 50.00 (1) |}
        {| F2 | 5 | 24 x 12 x 6 x 9 | 60000 | no | 5.00 (3) | 4.50 (3) | 5.00 (3) | 5.00 (3) | 4.50 (3) | 5.00 (3) | 10.00 (3) | 50.00 (1) | 50.00 (1) | 50.00 (1) |}
        {| T | - | 10.00 (1) / 10.00 (1) / 10.00 (1) | 20.00 (1) / 20.00 (1) / 20.00 (1) | 30.00 (1) / 30.00 (1) / 30.00 (1) |}
        {| sg13_hv_nmos tt -40 C | T | 4 | 51200 | 8.56 | 8.01 | 27.77 | yes |}
        {| sg13_hv_nmos tt -40 C | F1 | 5 | 51201 | 4.00 | 4.50 | 5.00 | yes |}
        {| sg13_hv_nmos tt -40 C | F2 | 5 | 60000 | 5.00 | 4.50 | 5.00 | no |}
    }
    set lines [split $out \n]
    list [lmap w $want { expr {[lsearch -exact $lines $w] >= 0 ? "ok" : $w} }] \
        [expr {[lsearch -exact $lines [lindex $want 0]] < [lsearch -exact $lines [lindex $want 1]]}] \
        [expr {[lsearch -exact $lines [lindex $want 1]] < [lsearch -exact $lines [lindex $want 2]]}]
} -cleanup {
    file delete -force $dir
} -result {{ok ok ok ok ok ok ok} 1 1}

test judge-6.2 {format5_report on a folder without rows fails} -body {
    set dir [file join [temporaryDirectory] f5empty]
    file mkdir $dir
    catch {exec [info nameofexecutable] [file join $::repo tools format5_report.tcl] $dir} msg
    set msg
} -cleanup {
    file delete -force $dir
} -match glob -result {no rows (*.res) in *}

cleanupTests
