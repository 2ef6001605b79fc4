# Characterisation against ngspice: physics the tables must show, PMOS
# polarity, the cache, the raw store round trip and the .ac capacitance check.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc idx {lut ig jd kb ml} {
    set g [dict get $lut grid]
    set nvgs [llength [dict get $g vgs]]
    set nvds [llength [dict get $g vds]]
    set nvsb [llength [dict get $g vsb]]
    expr {$ig + $nvgs * ($jd + $nvds * ($kb + $nvsb * $ml))}
}
proc val {lut p ig jd kb ml} { lindex [apexgrid::lut_full $lut $p] [idx $lut $ig $jd $kb $ml] }

set vg [grid_vector -from 0 -to 1.5 -step 0.025]
foreach m {sg13_lv_nmos sg13_lv_pmos} {
    define_device $m -model $m -wref 1e-6
    define_grid $m -vgs $vg -vds {0 0.05 0.6 1.2} -vsb {0 0.4} -l {0.13e-6 1e-6}
}

test char-1 {lv_nmos tt 27: one session characterises 61x4x2x2 points} -body {
    dict get [char_lut sg13_lv_nmos -corner tt -temp 27 -force] points
} -result 976

test char-2 {gm is dID/dVGS: centred difference of the stored ID within 2% in strong inversion} -body {
    set lut [apexgrid::lut_get sg13_lv_nmos tt 27]
    set worst 0
    foreach ig {30 36 40 48} {
        set d [expr {([val $lut id [expr {$ig+1}] 2 0 1] - [val $lut id [expr {$ig-1}] 2 0 1]) / 0.05}]
        set worst [expr {max($worst, abs($d / [val $lut gm $ig 2 0 1] - 1))}]
    }
    expr {$worst < 0.02}
} -result 1

test char-3 {ID rises with VGS everywhere at VDS > 0 and is zero at VDS = 0} -body {
    set lut [apexgrid::lut_get sg13_lv_nmos tt 27]
    set bad 0
    for {set ig 1} {$ig < 61} {incr ig} {
        if {[val $lut id $ig 2 0 0] <= [val $lut id [expr {$ig-1}] 2 0 0]} { incr bad }
        if {[val $lut id $ig 0 0 0] != 0} { incr bad }
    }
    set bad
} -result 0

test char-4 {body bias raises the threshold: ID at VSB 0.4 below ID at VSB 0} -body {
    set lut [apexgrid::lut_get sg13_lv_nmos tt 27]
    expr {[val $lut id 24 2 1 1] < 0.8 * [val $lut id 24 2 0 1]}
} -result 1

test char-5 {gm/ID in weak inversion approaches 1/(n UT): between 20 and 40 S/A} -body {
    set lut [apexgrid::lut_get sg13_lv_nmos tt 27]
    set gmid [expr {[val $lut gm 4 2 0 1] / [val $lut id 4 2 0 1]}]
    expr {$gmid > 20 && $gmid < 40}
} -result 1

test char-6 {PMOS stored as magnitudes: positive ID rising with VSG} -body {
    char_lut sg13_lv_pmos -corner tt -temp 27
    set lut [apexgrid::lut_get sg13_lv_pmos tt 27]
    list [expr {[val $lut id 40 2 0 0] > 1e-5}] [expr {[val $lut id 48 2 0 0] > [val $lut id 40 2 0 0]}] \
        [expr {[val $lut gm 40 2 0 0] > 0}] [expr {[val $lut cgg 40 2 0 0] > 0}]
} -result {1 1 1 1}

test char-7 {the hot corner conducts less in strong inversion (mobility) and more in weak (threshold)} -body {
    char_lut sg13_lv_nmos -corner tt -temp 125
    set hot [apexgrid::lut_get sg13_lv_nmos tt 125]
    set cold [apexgrid::lut_get sg13_lv_nmos tt 27]
    list [expr {[val $hot id 60 3 0 0] < [val $cold id 60 3 0 0]}] [expr {[val $hot id 8 3 0 1] > [val $cold id 8 3 0 1]}]
} -result {1 1}

test char-8 {ss is slower than ff} -body {
    char_lut sg13_lv_nmos -corner ss -temp 27
    char_lut sg13_lv_nmos -corner ff -temp 27
    expr {[val [apexgrid::lut_get sg13_lv_nmos ss 27] id 48 3 0 0] < [val [apexgrid::lut_get sg13_lv_nmos ff 27] id 48 3 0 0]}
} -result 1

test char-9 {cache: a second run hits and gives identical values} -body {
    set a [dict get [apexgrid::lut_get sg13_lv_nmos tt 27] packed]
    set r [char_lut sg13_lv_nmos -corner tt -temp 27]
    list [dict get $r cache_hit] [string equal $a [dict get [apexgrid::lut_get sg13_lv_nmos tt 27] packed]]
} -result {1 1}

test char-10 {cache: -force runs ngspice again} -body {
    dict get [char_lut sg13_lv_nmos -corner tt -temp 27 -force] cache_hit
} -result 0

test char-11 {cache: a changed model file misses (a kit copy outside the repository)} -setup {
    set saved $::env(PDK_ROOT)
    set kit [file join $::env(APEXGRID_TEST_TMP) kitcopy]
    file delete -force $kit
    file mkdir $kit/ihp-sg13g2/libs.tech/ngspice
    file copy $saved/ihp-sg13g2/libs.tech/ngspice/models $kit/ihp-sg13g2/libs.tech/ngspice/models
    file link -symbolic $kit/ihp-sg13g2/libs.tech/ngspice/osdi $saved/ihp-sg13g2/libs.tech/ngspice/osdi
    file copy $saved/ihp-sg13g2/libs.tech/ngspice/.spiceinit $kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit
    set ::env(PDK_ROOT) $kit
} -body {
    set first [dict get [char_lut sg13_lv_nmos -corner tt -temp 27] cache_hit]
    set again [dict get [char_lut sg13_lv_nmos -corner tt -temp 27] cache_hit]
    after 1100
    set f [open $kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib a]
    puts $f "* a comment that changes the file"
    close $f
    set changed [dict get [char_lut sg13_lv_nmos -corner tt -temp 27] cache_hit]
    list $first $again $changed
} -cleanup {
    set ::env(PDK_ROOT) $saved
    file delete -force $kit
} -result {1 1 0}

test char-12 {write_lut / read_lut round trip keeps every value to 9 digits} -setup {
    set path [makeFile {} rt.raw]
} -body {
    write_lut sg13_lv_nmos -corner tt -temp 27 -file $path -format raw
    read_lut -file $path -device copy
    set a [apexgrid::lut_get sg13_lv_nmos tt 27]
    set b [apexgrid::lut_get copy tt 27]
    set worst 0
    foreach p {id gm gds cgg cgd cdd} {
        foreach x [apexgrid::lut_full $a $p] y [apexgrid::lut_full $b $p] {
            if {$x != 0} { set worst [expr {max($worst, abs($y / $x - 1))}] }
        }
    }
    list [expr {$worst < 1e-8}] [dict get $b grid] [dict get $b model] [dict get $b corner]
} -cleanup {
    removeFile rt.raw
} -result [list 1 [dict get [apexgrid::lut_get sg13_lv_nmos tt 27] grid] sg13_lv_nmos tt]

test char-13 {.ac check: stored Cgg, Cgd and Cdd sums within 2% of imag(Y)/w on 20 lv_nmos points} -body {
    set pts [apexgrid::capcheck::points sg13_lv_nmos 20 7 {0.13e-6 0.5e-6 2e-6}]
    set ok 1
    foreach r [apexgrid::capcheck::run sg13_lv_nmos tt 27 1e-6 $pts] {
        if {![apexgrid::capcheck::within $r]} { set ok 0 }
    }
    set ok
} -result 1

test char-14 {.ac check: without the gate-resistance term Cdd misses by more than 2% somewhere (the term is real)} -body {
    set pts [apexgrid::capcheck::points sg13_lv_nmos 20 7 {0.13e-6 0.5e-6 2e-6}]
    set out 0
    foreach r [apexgrid::capcheck::run sg13_lv_nmos tt 27 1e-6 $pts] {
        if {![apexgrid::capcheck::within $r err_cdd_raw]} { set out 1 }
    }
    set out
} -result 1

test char-15 {150 C runs only with -extrapolate and the file says 'model extrapolation'} -setup {
    set path [makeFile {} hot.raw]
} -body {
    char_lut sg13_lv_nmos -corner tt -temp 150 -extrapolate
    write_lut sg13_lv_nmos -corner tt -temp 150 -file $path
    set f [open $path]; set text [read $f]; close $f
    list [dict get [apexgrid::lut_get sg13_lv_nmos tt 150] extrapolation] \
        [regexp -line {^flag \{model extrapolation\}$} $text] \
        [regexp -line {^flag } [apexgrid::store::raw_text [apexgrid::lut_get sg13_lv_nmos tt 27]]]
} -cleanup {
    removeFile hot.raw
    file delete $path.prov
} -result {1 1 0}

# the C kernel, loaded here under APEXGRID_NO_C=1 too (collect then keeps
# to its Tcl reference, which these tests compare against)
set so [file normalize [file join [file dirname [info script]] .. build libapexgrid_c[info sharedlibextension]]]
if {![llength [info commands ::apexgrid_c::raw_collect]] && [file exists $so]} { catch {load $so Apexgrid_c} }

test char-16 {collect: the C kernel (raw_collect) gives the Tcl reference's vectors, NMOS and PMOS, on the grid run and on a difference run (gate and drain shifted)} -body {
    need_c raw_collect
    set out {}
    set runs $apexgrid::sweep::runs
    set nr [llength $runs]
    foreach m {sg13_lv_nmos sg13_lv_pmos} {
        set lut [apexgrid::lut_get $m tt 27]
        set dir [apexgrid::cache::lookup [dict get $lut deck_hash]]
        set layout [dict get $lut layout]
        set sweeps [apexgrid::igrid::sweeps $layout]
        set files [dict get [apexgrid::sweep::mos_deck $m tt 27 $sweeps] files]
        set nvar [expr {1 + [dict size $apexgrid::sweep::param_expr] * [dict get $layout nl] + 3}]
        foreach name {g gpdm} {
            set k [lsearch -index 0 $runs $name]
            set shift [lmap x [lrange [lindex $runs $k] 1 3] { expr {$x * $apexgrid::sweep::dvds} }]
            set fl {}
            for {set i $k} {$i < [llength $files]} {incr i $nr} { lappend fl [lindex $files $i] }
            set c [apexgrid::sweep::collect_c $dir $m $sweeps $fl $layout $nvar $shift]
            set saved [array get ::env APEXGRID_NO_C]
            set ::env(APEXGRID_NO_C) 1
            set t [apexgrid::sweep::collect job $dir $m $sweeps $fl $layout $shift]
            unset ::env(APEXGRID_NO_C)
            array set ::env $saved
            lappend out [expr {$c ne "" && $c eq $t}] [llength [dict get $c id]]
        }
    }
    set out
} -result {1 976 1 976 1 976 1 976}

cleanupTests
