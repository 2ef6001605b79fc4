# Characterisation layer: the sweep job. One ngspice session per device x
# corner x temperature: models load once, VGS (inner) and VDS (outer) sweep in
# one .dc each, VSB steps in the control loop and every L is its own instance.

namespace eval apexgrid {
    variable luts
    array set luts {}
    # Stored per point (SI units: A, S, F, 1/V), all of them channel
    # quantities that scale with the finger count: ID is the current the
    # channel carries to the drain, PSP's ids plus its impact-ionisation
    # current iavl (which the channel drives into the bulk at high VDS: up to
    # 0.4 % of ID, and 5 to 9 % of gds, on the HV devices at VDS = 3 V); the
    # drain's gate-tunnelling, junction and GIDL currents are left out (they
    # do not scale with the fingers, and the acceptance's current floor is
    # their size). gm, gds and gmb are difference quotients of this ID
    # (sweep::runs): PSP's own gm, gds and gmb are derivatives of the whole
    # drain current (its gds holds the junction and GIDL conductance, 6e-16 S
    # against a channel 2e-21 S in HV NMOS cut-off). gmb (dID/dVBS) is
    # kept beside the six a designer asks for because it is the VSB
    # derivative of ID: with it ID interpolates in VSB by Hermite as it does
    # in VGS (gm) and VDS (gds). The second derivatives gmg = dgm/dVGS, gmx =
    # dgm/dVDS (= dgds/dVGS), gdx = dgds/dVDS and gdsb = dgds/dVSB give gm/ID
    # and gds their own Hermite slopes in VGS, VDS and VSB: the
    # triode-saturation knee of gds is too sharp for slopes guessed from
    # neighbouring nodes (reports/acceptance_notes.md), and along VSB the
    # grid is coarse and cut by the VDB rating. A table file holds the seven
    # values, gmx and gdx, and of gmg and gdsb those its grid's budget takes
    # (write_lut -params; tools/grids.tcl).
    variable lut_params {id gm gds gmb cgg cgd cdd gmg gmx gdx gdsb}
}

namespace eval apexgrid::sweep {
    # Each stored parameter as an ngspice vector expression over the PSP
    # operating-point variables of one instance (%s stands for the instance
    # path). The capacitances are the totals a designer means: PSP's intrinsic
    # cgg, cgd and cdd plus the parts it reports apart, the gate overlaps
    # (cgsol, cgdol), the gate-bulk overlap (lp_cgbov, a bias-independent
    # instance value: 0.13 fF at W = 1 um, L = 0.45 um on sg13_hv_nmos) and
    # the drain junction (cjd). reports/cap_check.md proves
    # the sums against imag(Y)/omega from a small-signal .ac.
    # (PSP's gm and gmb are read too, for capcheck; the tables take the
    # difference quotients of ID instead.)
    variable param_expr {
        id  {%s[ids] + %s[iavl]}
        gm  {%s[gm]}
        gmb {%s[gmb]}
        cgg {%s[cgg] + %s[cgsol] + %s[cgdol] + %s[lp_cgbov]}
        cgd {%s[cgd] + %s[cgdol]}
        cdd {%s[cdd] + %s[cgdol] + %s[cjd]}
    }
    # Terminal node voltages read back to prove the row order and polarity
    # of every sweep (node voltages, not PSP's vgs/vds/vsb: on the HV devices
    # PSP's vsb is taken at an internal bulk node that sits up to ~1 mV off
    # when avalanche current flows through the bulk resistance).
    variable checkvars {v(g) v(d) v(b)}
    # The step of the difference quotients (V) and the runs of every sweep,
    # as {name dVGS dVDS dVSB} in steps: the grid itself, then the points
    # that give gm, gmb, gds, gmg = d2ID/dVGS2, gdx = d2ID/dVDS2, gmx =
    # d2ID/dVGSdVDS and gdsb = d2ID/dVDSdVSB.
    # Central differences (error (dv / 20 mV)^2 / 6 at the sharpest knee,
    # under 0.05 %), but one-sided in VDS (second order, the same error) at
    # VDS = 0: below it PSP reports the operating point in the source-drain
    # swapped frame (at VDS = -1 mV its ids, gm and gds are those of the
    # swapped device).
    variable runs {
        {g 0 0 0} {dm 0 -1 0} {dp 0 1 0} {dp2 0 2 0} {dp3 0 3 0}
        {gp 1 0 0} {gm -1 0 0} {bp 0 0 1} {bm 0 0 -1}
        {gpdm 1 -1 0} {gpdp 1 1 0} {gmdm -1 -1 0} {gmdp -1 1 0} {gpdp2 1 2 0} {gmdp2 -1 2 0}
        {dmbp 0 -1 1} {dpbp 0 1 1} {dmbm 0 -1 -1} {dpbm 0 1 -1} {dp2bp 0 2 1} {dp2bm 0 2 -1}
    }
    variable dvds 1e-3
}

# PWL argument list "0,v0, 1,v1, ..." (a lone value is doubled: PWL needs two).
proc apexgrid::sweep::pwl {vec} {
    if {[llength $vec] == 1} { lappend vec [lindex $vec 0] }
    set out {}
    set i 0
    foreach v $vec { lappend out "$i,[format %.9g $v]"; incr i }
    return [join $out ", "]
}

# Build the sweep deck for DEV at CORNER/TEMP. SWEEPS is a list of
# {vsb_index imin imax jmin jmax}: per VSB value the VGS indices imin..imax
# and the VDS indices jmin..jmax are swept (igrid::sweeps gives them).
proc apexgrid::sweep::mos_deck {dev corner temp sweeps} {
    variable checkvars
    set d [::apexgrid::device_get $dev]
    set model [dict get $d model]
    set grid [dict get $d grid]
    set inner [::apexgrid::kit::device $model inner]
    set pol [dict get $d polarity]
    set sign [expr {$pol eq "p" ? "-" : ""}]
    set bsign [expr {$pol eq "p" ? 1 : -1}]
    set inst {}
    set vecs {}
    set k 0
    set saves {}
    set lets {}
    # a shifted device: the derived mismatch subcircuit, shifts per instance
    set shift [expr {[dict exists $d shift] ? [dict get $d shift] : {}}]
    set sub $model
    set extra ""
    if {[dict size $shift]} {
        lappend inst ".include [::apexgrid::mismatch::derived_lib $model $corner]"
        set sub ${model}_mm
        set extra [::apexgrid::mismatch::instance_params $shift]
    }
    foreach l [dict get $grid l] {
        lappend inst [format "XM%d d g s b %s w=%.9g l=%.9g ng=%d%s" $k $sub [dict get $d wref] $l [dict get $d ng] $extra]
        set path "@n.xm$k.$inner"
        instance_vectors $k $path lets vecs saves
        incr k
    }
    foreach v $checkvars {
        lappend saves $v
        lappend vecs $v
    }
    set saves [lsort -unique $saves]
    set cmds {}
    set files {}
    set vsbv [dict get $grid vsb]
    variable dvds
    variable runs
    set dsign [expr {$pol eq "p" ? -1 : 1}]
    foreach s $sweeps {
        lassign $s kb imin imax jmin jmax
        foreach run $runs {
            lassign $run name dg dd db
            set f out_${kb}_$name.raw
            lappend cmds [format "alter Vgx dc=%.9g" [expr {$dg * $dsign * $dvds}]] \
                [format "alter Vdx dc=%.9g" [expr {$dd * $dsign * $dvds}]] \
                [format "alter Vb dc=%.9g" [expr {$bsign * ([lindex $vsbv $kb] + $db * $dvds)}]] \
                "dc Vi $imin $imax 1 Vj $jmin $jmax 1" {*}$lets "write $f [join $vecs]"
            lappend files $f
        }
    }
    set map [dict create JOB [job_name $dev $corner $temp] MODEL $model POLARITY [string toupper $pol] \
        SECTION mos_$corner TEMP $temp WREF [format %.9g [dict get $d wref]] NG [dict get $d ng] \
        CORNERLIB [file tail [dict get $d corner_lib]] SIGN $sign \
        VGS_PWL [pwl [dict get $grid vgs]] VDS_PWL [pwl [dict get $grid vds]] \
        INSTANCES [join $inst \n] SAVES [join $saves] SWEEPS [join $cmds \n]]
    return [dict create deck [::apexgrid::ngspice::render mos_dc.sp $map] files $files vecs $vecs]
}

# The vectors of instance K (inner PSP path PATH) for every parameter of
# param_expr, appended to the caller's lists LETSV (the let commands), VECSV
# (the vector names written) and SAVESV (the operating-point variables saved).
proc apexgrid::sweep::instance_vectors {k path letsv vecsv savesv} {
    variable param_expr
    upvar 1 $letsv lets $vecsv vecs $savesv saves
    dict for {p e} $param_expr {
        lappend lets "let ${p}_$k = [string map [list %s $path] $e]"
        lappend vecs ${p}_$k
        foreach {- v} [regexp -all -inline {\[(\w+)\]} $e] { lappend saves "$path\[$v\]" }
    }
}

proc apexgrid::sweep::job_name {dev corner temp} {
    return [string map {- m . p} "${dev}_${corner}_${temp}"]
}

proc apexgrid::sweep::coords {grid ig jd kb ml} {
    format "VGS=%g VDS=%g VSB=%g L=%g" [lindex [dict get $grid vgs] $ig] \
        [lindex [dict get $grid vds] $jd] [lindex [dict get $grid vsb] $kb] [lindex [dict get $grid l] $ml]
}

# Run (or fetch from the cache) the deck and return the job folder.
proc apexgrid::sweep::run_cached {job deck model_files files force} {
    set ver [::apexgrid::ngspice::version]
    set key [::apexgrid::cache::key $deck $model_files $ver]
    if {!$force} {
        set hit [::apexgrid::cache::lookup $key]
        if {$hit ne ""} { return [list $hit $key 1] }
    }
    set dir [::apexgrid::ngspice::run $job $deck]
    set paths [lmap f $files { file join $dir $f }]
    foreach p $paths {
        if {![file exists $p]} { ::apexgrid::err 305 $job $p }
    }
    set entry [::apexgrid::cache::store $key [concat $paths [list [file join $dir deck.sp] [file join $dir ngspice.log]]]]
    file delete -force $dir
    return [list $entry $key 0]
}

# Read the raw files of a sweep job into the incomplete-grid 1D vector of
# every parameter (LAYOUT, by default the device's). Every value is checked
# finite and every row's coordinates are checked against the grid (with gate,
# drain and bulk SHIFT = {dVGS dVDS dVSB} volts off the grid in the difference
# sweeps).
proc apexgrid::sweep::collect {job dir dev sweeps files {layout {}} {shift {0 0 0}}} {
    variable param_expr
    variable checkvars
    set grid [::apexgrid::device_get $dev grid]
    set vgsv [dict get $grid vgs]
    set vdsv [dict get $grid vds]
    set vsbv [dict get $grid vsb]
    set nvgs [llength $vgsv]
    set nvds [llength $vdsv]
    set nl [llength [dict get $grid l]]
    set params [dict keys $param_expr]
    set np [llength $params]
    set nvar [expr {1 + $nl * $np + [llength $checkvars]}]
    if {$layout eq ""} {
        set cons [::apexgrid::device_constraint $dev]
        set layout [::apexgrid::igrid::layout $grid $cons [dict get $cons extra_point]]
    }
    if {[llength [info commands ::apexgrid_c::raw_collect]] && ![::apexgrid::fast_disabled]} {
        set out [collect_c $dir $dev $sweeps $files $layout $nvar $shift]
        if {$out ne ""} { return $out }
    }
    foreach s $sweeps f $files {
        lassign $s kb imin imax jmin jmax
        set ni [expr {$imax - $imin + 1}]
        set raw [::apexgrid::ngspice::raw_columns $job [file join $dir $f]]
        set want [expr {$ni * ($jmax - $jmin + 1)}]
        set npt [dict get $raw npoints]
        if {[llength [dict get $raw names]] != $nvar} { ::apexgrid::err 305 $job [file join $dir $f] }
        if {$npt != $want} {
            ::apexgrid::err 303 $job $npt $f $want \
                [coords $grid [expr {$imin + $npt % $ni}] [expr {$jmin + $npt / $ni}] $kb 0]
        }
        set i 0
        foreach c [dict get $raw columns] { set L$i $c; incr i }
        set bad [dict get $raw nonfinite]
        if {[llength $bad]} {
            lassign $bad row var
            set what [lindex [dict get $raw names] $var]
            ::apexgrid::err 304 $job [lindex [set L$var] $row] $what \
                [coords $grid [expr {$imin + $row % $ni}] [expr {$jmin + $row / $ni}] $kb \
                     [expr {$var >= 1 && $var <= $nl * $np ? ($var - 1) / $np : 0}]]
        }
        # the row order and polarity, from the terminal node voltages
        set s [expr {[::apexgrid::device_get $dev polarity] eq "p" ? -1.0 : 1.0}]
        lassign $shift sg sd sb
        set vb [expr {-$s * ([lindex $vsbv $kb] + $sb)}]
        set egs [lrepeat [expr {$jmax - $jmin + 1}] {*}[lmap v [lrange $vgsv $imin $imax] { expr {$s * ($v + $sg)} }]]
        set eds [concat {*}[lmap v [lrange $vdsv $jmin $jmax] { lrepeat $ni [expr {$s * ($v + $sd)}] }]]
        foreach {name k exp} [list V(g) 3 $egs V(d) 2 $eds V(b) 1 [lrepeat $npt $vb]] {
            set got [set L[expr {$nvar - $k}]]
            if {[catch {::tcl::mathfunc::max {*}[lmap g $got e $exp { expr {abs($g - $e)} }]} worst] || $worst > 1e-6} {
                set row 0
                foreach g $got e $exp {
                    if {[catch {expr {abs($g - $e) > 1e-6}} bad] || $bad} { ::apexgrid::err 307 $job $f $row $name $g $e }
                    incr row
                }
            }
        }
        set rect($kb) [list $imin $ni $jmin]
        set i 1
        for {set ml 0} {$ml < $nl} {incr ml} {
            foreach p $params {
                set col($p,$ml,$kb) [set L$i]
                incr i
            }
        }
    }
    # the incomplete-grid 1D vectors: L outermost, then rows r = jd + nVDS*kb,
    # each row's stored interval cut from its sweep's column
    set out [dict create]
    foreach p $params {
        set all {}
        for {set ml 0} {$ml < $nl} {incr ml} {
            set r 0
            foreach lo [dict get $layout lo] hi [dict get $layout hi] {
                if {$lo >= 0} {
                    set kb [expr {$r / $nvds}]
                    lassign $rect($kb) imin ni jmin
                    set o [expr {($r % $nvds - $jmin) * $ni + $lo - $imin}]
                    lappend all {*}[lrange $col($p,$ml,$kb) $o [expr {$o + $hi - $lo}]]
                }
                incr r
            }
        }
        dict set out $p $all
    }
    return $out
}

# collect through the C kernel ::apexgrid_c::raw_collect (csrc/rawcol.c): per
# sweep file it makes the same checks as collect (variable and point counts,
# every value finite, every row's node voltages within 1e-6) and cuts each
# row's stored interval in C. Returns "" when any file fails a check; collect
# then runs its Tcl reference, which raises the error it names.
proc apexgrid::sweep::collect_c {dir dev sweeps files layout nvar shift} {
    variable param_expr
    set grid [::apexgrid::device_get $dev grid]
    set vgsv [dict get $grid vgs]
    set vdsv [dict get $grid vds]
    set vsbv [dict get $grid vsb]
    set nvds [llength $vdsv]
    set nl [dict get $layout nl]
    set params [dict keys $param_expr]
    set np [llength $params]
    set s [expr {[::apexgrid::device_get $dev polarity] eq "p" ? -1.0 : 1.0}]
    set lo [dict get $layout lo]
    set hi [dict get $layout hi]
    lassign $shift sg sd sb
    set parts {}
    foreach sw $sweeps f $files {
        lassign $sw kb imin imax jmin jmax
        set ni [expr {$imax - $imin + 1}]
        # the stored interval of each row of this VSB value, as
        # {offset count} into the sweep's rows (VGS inner)
        set segs {}
        for {set r [expr {$nvds * $kb}]} {$r < $nvds * ($kb + 1)} {incr r} {
            set l [lindex $lo $r]
            if {$l >= 0} {
                lappend segs [expr {($r % $nvds - $jmin) * $ni + $l - $imin}] [expr {[lindex $hi $r] - $l + 1}]
            }
        }
        set cols [::apexgrid_c::raw_collect [file join $dir $f] $nvar \
            [lmap v [lrange $vgsv $imin $imax] { expr {$s * ($v + $sg)} }] \
            [lmap v [lrange $vdsv $jmin $jmax] { expr {$s * ($v + $sd)} }] \
            [expr {-$s * ([lindex $vsbv $kb] + $sb)}] $segs]
        if {$cols eq ""} { return "" }
        lappend parts $kb $cols
    }
    # L outermost, then rows r = jd + nVDS*kb (kb ascending)
    set parts [lsort -integer -index 0 -stride 2 $parts]
    set out [dict create]
    set pi 0
    foreach p $params {
        set all {}
        for {set ml 0} {$ml < $nl} {incr ml} {
            set c [expr {$ml * $np + $pi}]
            foreach {kb cols} $parts { lappend all {*}[lindex $cols $c] }
        }
        dict set out $p $all
        incr pi
    }
    return $out
}

# Collect the runs of each VSB value (sweep::runs: the grid and its
# difference points) and make the packed parameters from them: ID, the
# capacitances from the grid run; gm = dID/dVGS, gmb = dID/dVBS, gds =
# dID/dVDS, gmg = d2ID/dVGS2, gmx = d2ID/dVGSdVDS, gdx = d2ID/dVDS2 and
# gdsb = d2ID/dVDSdVSB by difference quotients
# of ID, central, but one-sided in VDS at VDS = 0 (see runs). Deep in
# cut-off a difference of ID can fall under the resolution of ID itself
# (gds of -1e-19 S at ID = 1e-17 A, LV PMOS at -40 C): such values are
# stored as measured, signed, and the query leaves the logarithm there.
proc apexgrid::sweep::derived {job dir dev sweeps files layout} {
    variable dvds
    variable runs
    set nr [llength $runs]
    set k 0
    foreach run $runs {
        lassign $run name dg dd db
        set fl {}
        for {set i $k} {$i < [llength $files]} {incr i $nr} { lappend fl [lindex $files $i] }
        set c [collect $job $dir $dev $sweeps $fl $layout [lmap x [list $dg $dd $db] { expr {$x * $dvds} }]]
        if {$name eq "g"} { set out $c }
        set I($name) [dict get $c id]
        incr k
    }
    # the VDS of each packed point: zero-VDS points take the one-sided form
    set grid [::apexgrid::device_get $dev grid]
    set vdsv [dict get $grid vds]
    set nvds [llength $vdsv]
    set zero {}
    for {set ml 0} {$ml < [dict get $layout nl]} {incr ml} {
        set r 0
        foreach lo_ [dict get $layout lo] hi_ [dict get $layout hi] {
            if {$lo_ >= 0} { lappend zero {*}[lrepeat [expr {$hi_ - $lo_ + 1}] [expr {[lindex $vdsv [expr {$r % $nvds}]] == 0}]] }
            incr r
        }
    }
    set q [quotients [array get I] $zero [lrepeat [llength $zero] $dvds]]
    return [dict merge $out $q]
}

# The difference quotients gm, gmb, gds, gmg, gmx, gdx and gdsb of ID at
# every point from the ID columns of the runs (dict I: run name -> list, the
# runs of sweep::runs), central, but one-sided in VDS where ZERO is 1 (VDS
# = 0); HD is each point's drain step (V), the gate and bulk steps are dvds.
proc apexgrid::sweep::quotients {I zero hd} {
    variable dvds
    set hg [expr {0.5 / $dvds}]
    set h2g [expr {1.0 / ($dvds * $dvds)}]
    foreach p {gm gmb gds gmg gmx gdx gdsb} { set col($p) {} }
    foreach n {g dm dp dp2 dp3 gp gm bp bm gpdm gpdp gmdm gmdp gpdp2 gmdp2 dmbp dpbp dmbm dpbm dp2bp dp2bm} {
        set L($n) [dict get $I $n]
    }
    foreach z $zero hdv $hd i0 $L(g) dm $L(dm) dp $L(dp) dp2 $L(dp2) dp3 $L(dp3) gp $L(gp) gm $L(gm) bp $L(bp) bm $L(bm) \
            gpdm $L(gpdm) gpdp $L(gpdp) gmdm $L(gmdm) gmdp $L(gmdp) gpdp2 $L(gpdp2) gmdp2 $L(gmdp2) \
            dmbp $L(dmbp) dpbp $L(dpbp) dmbm $L(dmbm) dpbm $L(dpbm) dp2bp $L(dp2bp) dp2bm $L(dp2bm) {
        set h [expr {0.5 / $hdv}]
        set h2 [expr {1.0 / ($hdv * $hdv)}]
        if {$z} {
            set d1 [expr {(4 * $dp - $dp2 - 3 * $i0) * $h}]
            set d2 [expr {(2 * $i0 - 5 * $dp + 4 * $dp2 - $dp3) * $h2}]
            set dx [expr {((4 * $gpdp - $gpdp2 - 3 * $gp) - (4 * $gmdp - $gmdp2 - 3 * $gm)) * $h * $hg}]
            set db [expr {((4 * $dpbp - $dp2bp - 3 * $bp) - (4 * $dpbm - $dp2bm - 3 * $bm)) * $h * $hg}]
        } else {
            set d1 [expr {($dp - $dm) * $h}]
            set d2 [expr {($dp - 2 * $i0 + $dm) * $h2}]
            set dx [expr {($gpdp - $gpdm - $gmdp + $gmdm) * $h * $hg}]
            set db [expr {($dpbp - $dmbp - $dpbm + $dmbm) * $h * $hg}]
        }
        lappend col(gdsb) $db
        lappend col(gm) [expr {($gp - $gm) * $hg}]
        lappend col(gmb) [expr {($bm - $bp) * $hg}]
        lappend col(gds) $d1
        lappend col(gmg) [expr {($gp - 2 * $i0 + $gm) * $h2g}]
        lappend col(gmx) $dx
        lappend col(gdx) $d2
    }
    dict create gm $col(gm) gmb $col(gmb) gds $col(gds) gmg $col(gmg) gmx $col(gmx) gdx $col(gdx) gdsb $col(gdsb)
}

apexgrid::define_cmd_args char_lut {DEVICE -corner tt|ss|ff|sf|fs -temp T ?-extrapolate? ?-force?}

# Characterise DEVICE at one process corner and temperature with ngspice and
# keep the table in memory (write_lut saves it). -extrapolate allows 150 C
# (flagged 'model extrapolation'); -force skips the cache.
proc apexgrid::char_lut {args} {
    if {[bjt::owns $args]} { return [bjt::char_lut {*}$args] }
    parse_key_args char_lut args keys {-corner -temp} flags {-extrapolate -force}
    check_required char_lut keys {-corner -temp}
    set dev [one_positional char_lut $args DEVICE]
    set d [device_get $dev]
    set grid [device_get $dev grid]
    set model [dict get $d model]
    set corners [kit::corner_names mos]
    if {$keys(-corner) ni $corners} { err 207 $keys(-corner) $model [join $corners ", "] }
    set corner $keys(-corner)
    set temp [check_temp char_lut $keys(-temp) $flags(-extrapolate) $model]
    set cons [device_constraint $dev]
    set layout [igrid::layout $grid $cons [dict get $cons extra_point]]
    set sweeps [igrid::sweeps $layout]
    set job [sweep::job_name $dev $corner $temp]
    if {![igrid::covers $layout $sweeps]} { err 311 $job }
    set t0 [clock microseconds]
    set mfiles [concat [kit::model_files $model] [list [kit::spiceinit]]]
    if {[dict exists $d place] && [llength [dict get $d place]]} {
        if {[dict exists $d shift] && [dict size [dict get $d shift]]} { err 313 $dev }
        set pr [sweep::char_placed $dev $corner $temp $layout $sweeps $flags(-force)]
        set key [dict get $pr key]
        set hit [dict get $pr hit]
        set packed [dict get $pr packed]
        set t1 [clock microseconds]
        set t2 $t1
    } else {
        set deck [sweep::mos_deck $dev $corner $temp $sweeps]
        if {[dict exists $d shift] && [dict size [dict get $d shift]]} { lappend mfiles [dict get [mismatch::kit_stats $model $corner] model_file] }
        lassign [sweep::run_cached $job [dict get $deck deck] $mfiles [dict get $deck files] $flags(-force)] dir key hit
        set t1 [clock microseconds]
        set packed [sweep::derived $job $dir $dev $sweeps [dict get $deck files] $layout]
        set t2 [clock microseconds]
    }
    set hashes [lmap f $mfiles { list [file tail $f] [cache::sha256_file $f] }]
    set lut [dict create device $dev model $model wref [dict get $d wref] ng [dict get $d ng] \
        polarity [dict get $d polarity] corner $corner section mos_$corner temp $temp \
        extrapolation [expr {$temp > [kit::fact $model tmax] || $temp < [kit::fact $model tmin]}] grid $grid \
        constraint $cons layout $layout packed $packed \
        deck_hash $key ngspice [ngspice::version] model_files $hashes \
        corner_lib [dict get $d corner_lib] cache_hit $hit \
        times [dict create simulate_us [expr {$t1 - $t0}] collect_us [expr {$t2 - $t1}]]]
    set lb [sweep::lbreaks $model [dict get $grid l]]
    if {[llength $lb]} { dict set lut lbreak $lb }
    if {[info exists pr]} { dict set lut place [dict get $pr place]; dict set lut pax [dict get $pr pax] }
    variable luts
    set luts([list $dev $corner $temp]) [query::prepare $lut]
    set nl [dict get $layout nl]
    set simulated 0
    foreach sw $sweeps {
        lassign $sw kb imin imax jmin jmax
        incr simulated [expr {($imax - $imin + 1) * ($jmax - $jmin + 1) * $nl}]
    }
    return [dict create job $job points [expr {[dict get $layout nvgs] * [dict get $layout nvds] * [dict get $layout nvsb] * $nl}] \
        valid [expr {[dict get $layout nvalid3] * $nl}] stored [expr {[dict get $layout n3] * $nl}] \
        simulated $simulated cache_hit $hit]
}

# Temperature in C within the kit's range of MODEL (its facts tmin, tmax),
# or up to the gate temp.extrapolate (gates.tcl) with the extrapolation flag.
proc apexgrid::check_temp {cmd t extrapolate model} {
    set t [check_float $cmd -temp $t]
    set lo [kit::fact $model tmin]
    set top [kit::fact $model tmax]
    set hi [expr {$extrapolate ? [gate::bound temp.extrapolate] : $top}]
    if {[gate::beyond $t $lo min [kit::fact_unit $model tmin]] || [gate::beyond $t $hi max [kit::fact_unit $model tmax]]} {
        if {$extrapolate} {
            set why "above $top C a model extrapolation, as char_lut -extrapolate makes"
        } elseif {[bjt::is_bipolar $model]} {
            set why "the kit's range; the bipolar model is not extrapolated"
        } else {
            set why "the kit's range; up to [gate::bound temp.extrapolate] C with -extrapolate"
        }
        err 208 $cmd $t $lo $hi $model $why
    }
    if {$t == round($t)} { set t [expr {int($t)}] }
    return $t
}

# Parameter P of table LUT as a full-grid flat list (index ig + nvgs*(jd +
# nvds*(kb + nvsb*ml))), "" where the incomplete grid stores nothing.
proc apexgrid::lut_full {lut p} {
    igrid::unpack [dict get $lut layout] [dict get $lut packed $p]
}

# The in-memory table of DEV at CORNER/TEMP. When there is none: error 207
# for a corner the kit does not have, else 402 naming the tables DEV has.
proc apexgrid::lut_get {dev corner temp} {
    variable luts
    set d [device_get $dev]
    set k [list $dev $corner $temp]
    if {![info exists luts($k)]} {
        set kind [expr {[dict exists $d kind] && [dict get $d kind] eq "bjt" ? "hbt" : "mos"}]
        set corners [kit::corner_names $kind]
        if {$corner ni $corners} { err 207 $corner [dict get $d model] [join $corners ", "] }
        set have [lmap x [lsort [array names luts [list $dev *]]] { format "%s %s C" [lindex $x 1] [lindex $x 2] }]
        err 402 $dev $corner $temp [expr {[llength $have] ? [join $have ", "] : "none"}]
    }
    return $luts($k)
}

# The interior L nodes of a grid (LS) that lie on a kink of MODEL in L (the
# lkinks kit facts, measured by tools/lkink_scan.tcl): the table's breaks,
# which the query's L stencil does not cross.
proc apexgrid::sweep::lbreaks {model ls} {
    if {[catch {::apexgrid::kit::fact $model lkinks} kinks]} { return {} }
    set out {}
    foreach k $kinks {
        set i [::apexgrid::query::lbreak_index $ls $k]
        if {$i >= 0} { lappend out [lindex $ls $i] }
    }
    return $out
}
