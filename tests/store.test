# The incomplete-grid table file and query_lut: round trip, refusals,
# boundary flags, width scaling, gm/ID look-ups and a planted offset fault.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# a small table characterised afresh: lv NMOS, tt, 27 C
define_device n -model sg13_lv_nmos -wref 1e-6
define_grid n -vgs [grid_vector -from 0 -to 1.65 -n 12] -vds [grid_vector -from 0 -to 1.5 -n 9 -power 1.7] \
    -vsb {0 0.4 0.8 1.2} -l {0.13e-6 0.2e-6 0.5e-6 2e-6}
set charinfo [char_lut n -corner tt -temp 27]
set lutfile [makeFile {} n_tt_27.lut]
set bytes [write_lut n -corner tt -temp 27 -file $lutfile]


test store-1 {the incomplete grid stores fewer points than the full grid and simulates only what it stores} -body {
    list [expr {[dict get $charinfo stored] < [dict get $charinfo points]}] \
        [expr {[dict get $charinfo valid] <= [dict get $charinfo stored]}] \
        [expr {[dict get $charinfo simulated] == [dict get $charinfo stored]}]
} -result {1 1 1}

test store-2 {round trip: grid, constraints, offsets equal; every value within half its code step (0.33 % for ID, gm, gds; 0.65 % for the capacitances; 1.3 % for the slopes)} -body {
    read_lut -file $lutfile -device back
    set a [apexgrid::lut_get n tt 27]
    set b [apexgrid::lut_get back tt 27]
    set bad {}
    foreach p $apexgrid::lut_params {
        set m [lindex [dict get $apexgrid::store::file_units $p] 2 1]
        set tol [expr {(pow(10, $apexgrid::store::step * $m / 2) - 1) * 1.0001}]
        set worst 0
        foreach x [dict get $a packed $p] y [dict get $b packed $p] {
            # below 1e-40 a value is written as zero
            if {abs($x) > 1e-40} { set worst [expr {max($worst, abs($y / $x - 1))}] } elseif {$y != 0} { set worst 1 }
        }
        if {$worst > $tol} { lappend bad $p $worst }
    }
    list $bad [string equal [dict get $a grid] [dict get $b grid]] \
        [string equal [dict get $a layout os] [dict get $b layout os]] [dict get $b corner] [dict get $b temp]
} -result {{} 1 1 tt 27}

test store-3 {the header carries what a reader needs; the provenance prose is in the sidecar PATH.prov, whose SHA-256 the header holds} -body {
    set h [slurp $lutfile rb]
    set h [string range $h 0 [string first "\npayload " $h]]
    set side [slurp $lutfile.prov rb]
    list [lmap k {format device model corner temp grid constraint units encoding predictor params rows n3 nl points ngspice provenance} {
        regexp -line "^$k " $h
    }] [lmap k {model_files corner_lib constraint_provenance} { regexp -line "^$k " $side }] \
        [regexp -line {^model_files } $h] [regexp {provenance \{} $h] \
        [regexp -line "^provenance [apexgrid::cache::sha256_bytes $side]\$" $h]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} {1 1 1} 0 0 1}

test store-4 {over the byte budget: 504 names the size, and the old file stays} -body {
    set before [slurp $lutfile rb]
    set code [apexgrid::gate::with lut.budget 1000 { errcode { write_lut n -corner tt -temp 27 -file $lutfile } }]
    list $code [string equal $before [slurp $lutfile rb]] [expr {[apexgrid::gate::bound lut.budget] == [dict get [apexgrid::gate::decl lut.budget] bound]}]
} -result {{APEXGRID 504} 1 1}

test store-5 {read_lut refuses a header whose point count disagrees with its grid: 503} -setup {
    set bad [makeFile {} bad.lut]
    set d [slurp $lutfile rb]
    regexp {\nn3 (\d+)\n} $d -> n3
    spit $bad [string map [list "\nn3 $n3\n" "\nn3 [expr {$n3 + 1}]\n"] $d] wb
} -body {
    catch { read_lut -file $bad -device x } m
    set m
} -match glob -result {APEXGRID-503: *n3 * but the grid and constraints give *}

test store-6 {read_lut refuses a file whose constraints disagree with its offsets: 503} -setup {
    set bad [makeFile {} bad.lut]
    set d [slurp $lutfile rb]
    spit $bad [regsub {vgb \{-1.65 1.65\}} $d {vgb {-1.65 1.5}}] wb
} -body {
    errcode { read_lut -file $bad -device x }
} -result {APEXGRID 503}

test store-7 {read_lut refuses a truncated payload, another version and a foreign file} -setup {
    set bad [makeFile {} bad.lut]
    set d [slurp $lutfile rb]
} -body {
    spit $bad [string range $d 0 end-10] wb
    set a [errcode { read_lut -file $bad -device x }]
    spit $bad [string map {"format apexgrid-lut 5" "format apexgrid-lut 9"} $d] wb
    set b [errcode { read_lut -file $bad -device x }]
    spit $bad "hello\n" wb
    set c [errcode { read_lut -file $bad -device x }]
    list $a $b $c
} -result {{APEXGRID 503} {APEXGRID 505} {APEXGRID 502}}

test store-8 {an offset-array row shifted by one in the file is refused: 503 names the row} -setup {
    set bad [makeFile {} bad.lut]
    set d [slurp $lutfile rb]
    set pos [string first "\npayload " $d]
    set eol [string first \n $d [expr {$pos + 1}]]
    set raw [zlib decompress [string range $d [expr {$eol + 1}] end]]
    binary scan $raw i3 os3
    set raw [string replace $raw 8 11 [binary format i [expr {[lindex $os3 2] + 1}]]]
    set pay [zlib compress $raw 9]
    spit $bad "[string range $d 0 $pos]payload [string length $pay]\n$pay" wb
} -body {
    catch { read_lut -file $bad -device x } m
    set m
} -match glob -result {APEXGRID-503: *offset array row 2 is *}

test store-9 {planted fault: one offset row shifted in memory moves a queried value beyond 5 %} -body {
    set lut [apexgrid::lut_get n tt 27]
    set good [dict get [query_lut n -corner tt -temp 27 -vgs 0.7 -vds 0.2 -vsb 0.2 -l 0.3e-6] id]
    set layout [dict get $lut layout]
    set g [dict get $lut grid]
    # the row of VDS bracket start and VSB 0 holds a cell corner of that point
    set r [apexgrid::interp::bracket [dict get $g vds] 0.2]
    dict set layout os [lreplace [dict get $layout os] $r $r [expr {[lindex [dict get $layout os] $r] + 1}]]
    dict set lut layout $layout
    set apexgrid::luts([list n tt 27]) $lut
    set bad [dict get [query_lut n -corner tt -temp 27 -vgs 0.7 -vds 0.2 -vsb 0.2 -l 0.3e-6] id]
    expr {![apexgrid::gate::within mos.id [expr {$bad / $good - 1}]]}
} -cleanup {
    read_lut -file $lutfile -device n
} -result 1

test store-10 {query: outside the valid region is 603, outside the grid 602} -body {
    list [errcode { query_lut n -corner tt -temp 27 -vgs 1.6 -vds 0.6 -vsb 0.5 -l 1e-6 }] \
        [errcode { query_lut n -corner tt -temp 27 -vgs 0.6 -vds 0.6 -vsb 0.1 -l 3e-6 }]
} -result {{APEXGRID 603} {APEXGRID 602}}

test store-11 {query: -w must be whole fingers (605); list lengths must agree (601); unknown -param (107)} -body {
    list [errcode { query_lut n -corner tt -temp 27 -vgs 0.6 -vds 0.6 -vsb 0 -l 1e-6 -w 1.5e-6 }] \
        [errcode { query_lut n -corner tt -temp 27 -vgs {0.6 0.7} -vds 0.6 -vsb 0 -l 1e-6 }] \
        [errcode { query_lut n -corner tt -temp 27 -vgs 0.6 -vds 0.6 -vsb 0 -l 1e-6 -param {id vth} }]
} -result {{APEXGRID 605} {APEXGRID 601} {APEXGRID 107}}

test store-12 {query: W of three fingers gives three times ID, gm, gds and the capacitances} -body {
    set a [query_lut n -corner tt -temp 27 -vgs 0.63 -vds 0.41 -vsb 0.1 -l 0.7e-6]
    set b [query_lut n -corner tt -temp 27 -vgs 0.63 -vds 0.41 -vsb 0.1 -l 0.7e-6 -w 3e-6]
    lmap p {id gm gds cgg cgd cdd gmid} { format %.6f [expr {[dict get $b $p] / [dict get $a $p]}] }
} -result {3.000000 3.000000 3.000000 3.000000 3.000000 3.000000 1.000000}

test store-13 {query: a grid node returns the stored value; a list query equals single queries} -body {
    set g [dict get [apexgrid::lut_get n tt 27] grid]
    set vg [lindex [dict get $g vgs] 5]
    set vd [lindex [dict get $g vds] 4]
    set node [apexgrid::query::node [apexgrid::lut_get n tt 27] id 5 4 0 2]
    set q [dict get [query_lut n -corner tt -temp 27 -vgs $vg -vds $vd -vsb 0 -l 0.5e-6] id]
    set many [query_lut n -corner tt -temp 27 -vgs [list 0.3 $vg] -vds [list 0.2 $vd] -vsb {0.1 0} -l {0.3e-6 0.5e-6}]
    list [expr {abs($q / $node - 1) < 1e-9}] [expr {[dict get [lindex $many 1] id] == $q}] \
        [expr {[dict get [lindex $many 0] id] == [dict get [query_lut n -corner tt -temp 27 -vgs 0.3 -vds 0.2 -vsb 0.1 -l 0.3e-6] id]}]
} -result {1 1 1}

test store-14 {near flag: set where the cell reaches a stored invalid point, ok inside} -body {
    list [dict get [query_lut n -corner tt -temp 27 -vgs 1.2 -vds 0.6 -vsb 0.43 -l 1e-6] flag] \
        [dict get [query_lut n -corner tt -temp 27 -vgs 0.6 -vds 0.6 -vsb 0.1 -l 1e-6] flag]
} -result {near ok}

test store-15 {gm/ID look-up: the VGS it returns gives that gm/ID; beyond the peak is 606} -body {
    set r [lookup_gmid n -corner tt -temp 27 -gmid 12 -l 0.5e-6 -vds 0.6 -vsb 0]
    set q [query_lut n -corner tt -temp 27 -vgs [dict get $r vgs] -vds 0.6 -vsb 0 -l 0.5e-6]
    list [expr {abs([dict get $q gmid] - 12) < 1e-4}] [expr {abs([dict get $r id_w] - [dict get $q id] / 1e-6) < 1e-9 * [dict get $r id_w]}] \
        [errcode { lookup_gmid n -corner tt -temp 27 -gmid 80 -l 0.5e-6 -vds 0.6 -vsb 0 }]
} -result {1 1 {APEXGRID 606}}

test store-16 {query on the table grid against direct ngspice .op at 20 off-grid points: ID, gm and gds within 5 % above the floor} -setup {
    source [file join $::repo tools grids.tcl]
    define_device t -model sg13_lv_nmos -wref 1e-6
    define_grid t {*}[grid_of sg13_lv_nmos [table_choice]]
    char_lut t -corner tt -temp 27
    set tf [makeFile {} t_tt_27.lut]
    write_lut t -corner tt -temp 27 -file $tf -params [dict get [table_choice] params]
    read_lut -file $tf -device t
} -body {
    set lut [apexgrid::lut_get t tt 27]
    set pts [apexgrid::validate::points $lut 20 3]
    set ref [apexgrid::directop::run sg13_lv_nmos tt 27 2e-6 $pts 2]
    set floor [apexgrid::validate::floor $lut 2e-6 2]
    set T [expr {8.617333262e-5 * 300.15}]
    set q [query_lut t -corner tt -temp 27 -w 2e-6 -vgs [lmap p $pts { lindex $p 0 }] \
        -vds [lmap p $pts { lindex $p 1 }] -vsb [lmap p $pts { lindex $p 2 }] -l [lmap p $pts { lindex $p 3 }]]
    set ok 1
    foreach a $ref b $q {
        foreach p {id gm gds} {
            set e [apexgrid::validate::deviation $p [dict get $a $p] [dict get $b $p] $floor $T]
            if {![apexgrid::gate::within mos.$p $e]} { puts "$p $e"; set ok 0 }
        }
    }
    set ok
} -result 1

test store-17 {a device library holds the 15 corner tables and reads back} -setup {
    set f1 [makeFile {} n_ss_27.lut]
    char_lut n -corner ss -temp 27
    write_lut n -corner ss -temp 27 -file $f1
    set libf [makeFile {} n.aglib]
    apexgrid::store::atomic_write $libf [apexgrid::store::library_bytes [list $lutfile $f1]] 1
} -body {
    lsort [read_lut -file $libf -device libdev]
} -result {{libdev ss 27} {libdev tt 27}}

test store-18 {the range coder: C and Tcl give the same bytes and the same residuals back; a cut block is refused} -body {
    set lut [apexgrid::lut_get n tt 27]
    set res [apexgrid::store::predict [apexgrid::store::encode gds [dict get $lut packed gds]] [dict get $lut layout] 1]
    set res [lmap r $res { expr {$r >= 32768 ? $r - 65536 : $r} }]
    lappend res 131071 -131071 0 1 -1
    set c [apexgrid::store::rc_encode $res]
    set saved [array get ::env APEXGRID_NO_C]
    set ::env(APEXGRID_NO_C) 1
    set t [apexgrid::store::rc_encode $res]
    set back [apexgrid::store::rc_decode $c [llength $res]]
    set cut [catch { apexgrid::store::rc_decode [string range $c 0 end-8] [llength $res] }]
    unset ::env(APEXGRID_NO_C)
    array set ::env $saved
    list [expr {[llength [info commands ::apexgrid_c::rc_encode]] == 0 || $c eq $t}] [expr {$back eq $res}] $cut
} -cleanup {
    unset -nocomplain ::env(APEXGRID_NO_C)
} -result {1 1 1}

test store-19 {the stored derivatives are the channel current's: against direct .op (gds within the 0.33 % code step and 0.07 % more) and its differences at 5 mV (second derivatives 2 %)} -body {
    set lut [apexgrid::lut_get n tt 27]
    set g [dict get $lut grid]
    set out {}
    # nodes (ig, jd, kb, ml) in moderate and strong inversion, saturation and triode
    foreach node {{5 3 1 2} {7 5 0 1} {8 2 2 3}} {
        lassign $node ig jd kb ml
        set v [list [lindex [dict get $g vgs] $ig] [lindex [dict get $g vds] $jd] [lindex [dict get $g vsb] $kb] [lindex [dict get $g l] $ml]]
        set pts [list $v]
        foreach {k d} {0 0.005 0 -0.005 1 0.005 1 -0.005 2 0.005 2 -0.005} {
            set p $v
            lset p $k [expr {[lindex $p $k] + $d}]
            lappend pts $p
        }
        set r [apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 $pts 1]
        lassign $r c gp gm dp dm bp bm
        set want [dict create gds [dict get $c gds] \
            gmg [expr {([dict get $gp gm] - [dict get $gm gm]) / 0.01}] \
            gmx [expr {([dict get $dp gm] - [dict get $dm gm]) / 0.01}] \
            gdx [expr {([dict get $dp gds] - [dict get $dm gds]) / 0.01}] \
            gdsb [expr {([dict get $bp gds] - [dict get $bm gds]) / 0.01}]]
        dict for {p w} $want {
            set got [apexgrid::query::node $lut $p $ig $jd $kb $ml]
            set tol [expr {$p eq "gds" ? 0.004 : 0.02}]
            if {abs($got / $w - 1) > $tol} { lappend out [list $node $p $got $w] }
        }
    }
    set out
} -result {}

test store-20 {write_lut -params: the seven values and gmx, gdx are required (507); an unknown name is refused; a file without gmg and gdsb reads and queries} -body {
    set f [makeFile {} n9.lut]
    set a [errcode { write_lut n -corner tt -temp 27 -file $f -params {id gm gds gmb cgg cgd cdd gmx} }]
    set b [errcode { write_lut n -corner tt -temp 27 -file $f -params {id gm gds gmb cgg cgd cdd gmx gdx vth} }]
    write_lut n -corner tt -temp 27 -file $f -params {id gm gds gmb cgg cgd cdd gmx gdx}
    read_lut -file $f -device n9
    set q9 [query_lut n9 -corner tt -temp 27 -vgs 0.63 -vds 0.41 -vsb 0.1 -l 0.7e-6]
    set q [query_lut n -corner tt -temp 27 -vgs 0.63 -vds 0.41 -vsb 0.1 -l 0.7e-6]
    list $a $b [lsort [dict keys [dict get [apexgrid::lut_get n9 tt 27] packed]]] \
        [expr {abs([dict get $q9 id] / [dict get $q id] - 1) < 0.02}]
} -result {{APEXGRID 507} {APEXGRID 107} {cdd cgd cgg gds gdx gm gmb gmx id} 1}

test store-22 {write_lut -steps: coarser codes are smaller, recorded in the header, read back within half a step; a bad name or multiple is refused} -body {
    set f1 [makeFile {} s1.lut]
    set f4 [makeFile {} s4.lut]
    set a [errcode { write_lut n -corner tt -temp 27 -file $f4 -steps {vth 4} }]
    set b [errcode { write_lut n -corner tt -temp 27 -file $f4 -steps {cgg 0} }]
    set c [errcode { write_lut n -corner tt -temp 27 -file $f4 -steps {cgg} }]
    set n1 [write_lut n -corner tt -temp 27 -file $f1]
    set n4 [write_lut n -corner tt -temp 27 -file $f4 -steps {cgg 8 gdx 16}]
    read_lut -file $f4 -device s4
    set h [dict get [apexgrid::lut_get s4 tt 27] packed]
    set lut [apexgrid::lut_get n tt 27]
    # worst relative change of cgg and gdx against the table, against half
    # of their steps (8 and 16 times 46/16382 decades)
    set w {}
    foreach p {cgg gdx} m {8 16} {
        set e 0.0
        foreach x [dict get $lut packed $p] y [dict get $h $p] {
            if {$x != 0} { set e [expr {max($e, abs(log10(abs($y / $x))))}] }
        }
        lappend w [expr {$e <= 0.5 * $m * 46.0 / 16382 * 1.0001}]
    }
    set fh [open $f4 rb]; set head [read $fh 4000]; close $fh
    list $a $b $c [expr {$n4 < $n1}] {*}$w [expr {[string match "*cgg {log 8}*" $head] && [string match "*gdx {log 16}*" $head]}]
} -result {{APEXGRID 107} {APEXGRID 105} {APEXGRID 104} 1 1 1 1}

test store-21 {grid_vector -expo: geometric steps from -from to -to; -expo with -power is refused} -body {
    set v [grid_vector -from 0 -to 1.5 -n 5 -expo 2]
    set r [expr {([lindex $v 2] - [lindex $v 1]) / ([lindex $v 1] - [lindex $v 0])}]
    list [lindex $v 0] [lindex $v end] [format %.4f $r] [format %.4f [expr {exp(0.5)}]] \
        [errcode { grid_vector -from 0 -to 1 -n 5 -expo 2 -power 2 }]
} -result {0.0 1.5 1.6487 1.6487 {APEXGRID 403}}

remove_sidecars
cleanupTests
