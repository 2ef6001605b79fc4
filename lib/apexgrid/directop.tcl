# Reference side of the table acceptance check: bias points simulated
# directly with ngspice .op, one ngspice session per call (models load once;
# each point alters the bias sources, runs op and prints the values), in the
# style of capcheck.tcl. Each distinct length is its own instance, as in the
# sweep deck: ngspice 45 with the PSP OSDI model does not rescale the gate
# tunnelling current of an instance whose l is altered (igs, igd stay those of
# the length it was built with; through the gate resistance that moves gm by
# 1e-4 relative at VGS = 1.2 V, VDS = 0.05 V, L = 1 um), so altering l would
# not reproduce the tables. Every value comes from the sweep's own
# expressions ($::apexgrid::sweep::param_expr), so the reference and the
# tables cannot drift apart.

namespace eval apexgrid::directop {
    # The deck sets numdgt=10: print then gives 11 significant digits for a
    # positive value (8.5700105040e-05) and 10 for a negative one
    # (-3.000000000e-01), tests/directop.test checks at least 9.
    variable out_file op.txt
}

# Simulate POINTS ({vgs vds vsb l} each, magnitudes in the conducting
# direction: VSG, VSD, VBS for PMOS) for MODEL at CORNER/TEMP with an
# instance of total width W (m) in NG fingers (default 1). Returns a list of dicts, one per point, with
# keys vgs vds vsb l id gm gmb gds cgg cgd cdd leak (SI units; ID, gm, gds
# positive when the device conducts, and gds = dID/dVDS by differences, as in
# the tables).
proc apexgrid::directop::run {model corner temp w points {ng 1}} {
    set job directop_$model
    if {![string is double -strict $w] || !($w > 0) || $w > 1.0} { ::apexgrid::err 310 $job $w }
    if {![llength $points]} { ::apexgrid::err 309 $job 0 "" }
    set i 0
    foreach p $points {
        if {[catch {llength $p} n] || $n != 4
            || [llength [lmap v $p { if {[string is double -strict $v] && abs($v) < 1e3} { set v } else continue }]] != 4
            || !([lindex $p 3] > 0)} {
            ::apexgrid::err 309 $job $i $p
        }
        incr i
    }
    # every op evaluates every instance, and each distinct length is an
    # instance: sessions of at most 12 lengths keep the cost linear
    set chunks {}
    set cur {}
    set ls {}
    foreach p $points {
        set key [format %.9g [lindex $p 3]]
        if {![dict exists $ls $key] && [dict size $ls] >= 12} {
            lappend chunks $cur
            set cur {}
            set ls {}
        }
        dict set ls $key 1
        lappend cur $p
    }
    lappend chunks $cur
    set out {}
    foreach c $chunks { lappend out {*}[run_session $model $corner $temp $w $c $ng] }
    return $out
}

# One ngspice session for POINTS (see run).
proc apexgrid::directop::run_session {model corner temp w points ng} {
    variable out_file
    set job directop_$model
    set inner [::apexgrid::kit::device $model inner]
    set pol [::apexgrid::kit::device $model polarity]
    set s [expr {$pol eq "p" ? -1 : 1}]
    set params [dict keys $::apexgrid::sweep::param_expr]
    # the printed vectors, in order: the parameters, then the read-backs
    set names [concat {p_idg p_idh p_ida p_idb} [lmap n $params { string cat p_ $n }] {p_leak p_l p_w c_vg c_vd c_vb}]
    # gm and gds are dID/dVGS and dID/dVDS, as in the tables
    # (sweep::derived): ID again at VGS -/+ dvds and at VDS -/+ dvds
    # (central), or at VDS + dvds and + 2 dvds below VDS = dvds
    set dv $::apexgrid::sweep::dvds
    set ide [string map [list %s @PA@] [dict get $::apexgrid::sweep::param_expr id]]
    # one instance per distinct length (by its printed value)
    set ls {}
    set inst {}
    foreach p $points {
        set key [format %.9g [lindex $p 3]]
        if {![dict exists $ls $key]} {
            lappend inst [format "XM%d d g s b %s w=%.9g l=%s ng=%d" [dict size $ls] $model $w $key $ng]
            dict set ls $key [dict size $ls]
        }
    }
    # each point ends with "destroy all": every op makes a plot and ngspice's
    # look-ups slow down with their number (400 points took 30 s in one
    # session, 1.0 s with the plots destroyed; the values are the same)
    set cmds {}
    foreach p $points {
        lassign $p vgs vds vsb l
        set pa "@n.xm[dict get $ls [format %.9g $l]].$inner"
        set fwd [expr {$vds < $dv}]
        set ida [string map [list @PA@ $pa] $ide]
        lappend cmds [format "alter Vb dc=%.9g" [expr {-$s * $vsb}]] \
            [format "alter Vd dc=%.9g" [expr {$s * $vds}]]
        foreach k {-1 1} v {p_idg p_idh} {
            lappend cmds [format "alter Vg dc=%.9g" [expr {$s * ($vgs + $k * $dv)}]] op "let $v = $ida" "print $v >> $out_file"
        }
        lappend cmds [format "alter Vg dc=%.9g" [expr {$s * $vgs}]]
        foreach k [expr {$fwd ? {1 2} : {-1 1}}] v {p_ida p_idb} {
            lappend cmds [format "alter Vd dc=%.9g" [expr {$s * ($vds + $k * $dv)}]] op "let $v = $ida" "print $v >> $out_file"
        }
        lappend cmds [format "alter Vd dc=%.9g" [expr {$s * $vds}]] op
        dict for {name e} $::apexgrid::sweep::param_expr {
            lappend cmds "let p_$name = [string map [list %s $pa] $e]"
        }
        lappend cmds "let p_leak = abs($pa\[igd\]) + abs($pa\[ijd\]) + abs($pa\[igidl\])" "let p_l = $pa\[l\]" "let p_w = $pa\[w\]" "let c_vg = v(g)" "let c_vd = v(d)" "let c_vb = v(b)" \
            "print [join [lrange $names 4 end]] >> $out_file" "destroy all"
    }
    set map [dict create JOB $job MODEL $model POLARITY [string toupper $pol] SECTION mos_$corner \
        TEMP $temp CORNERLIB [file tail [::apexgrid::kit::device $model corner_lib]] \
        W [format %.9g $w] INSTANCES [join $inst \n] POINTS [join $cmds \n]]
    set deck [::apexgrid::ngspice::render mos_op.sp $map]
    set dir [::apexgrid::ngspice::run directop_${model}_${corner}_[string map {- m} $temp] $deck]
    set path [file join $dir $out_file]
    if {[catch {open $path} f]} { ::apexgrid::err 305 $job $path }
    set vals {}
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> n v]} { lappend vals $n $v }
    }
    close $f
    set nper [llength $names]
    set npt [llength $points]
    set got [expr {[llength $vals] / (2 * $nper)}]
    if {[llength $vals] != 2 * $nper * $npt} {
        ::apexgrid::err 303 $job $got $out_file $npt [coords [lindex $points $got]]
    }
    set rows {}
    set i 0
    foreach p $points {
        lassign $p vgs vds vsb l
        set at [coords $p]
        set r [dict create]
        set k 0
        foreach {n v} [lrange $vals [expr {$i * 2 * $nper}] [expr {($i + 1) * 2 * $nper - 1}]] {
            if {$n ne [lindex $names $k]} { ::apexgrid::err 303 $job $i $out_file $npt $at }
            if {[catch {expr {abs($v)}} a] || $a > 1.7976931348623157e308} {
                ::apexgrid::err 304 $job $v [string range $n 2 end] $at
            }
            dict set r $n $v
            incr k
        }
        if {abs([dict get $r p_l] - $l) > 1e-12} {
            ::apexgrid::err 307 $job $out_file $i L [dict get $r p_l] $l
        }
        if {abs([dict get $r p_w] / $w - 1) > 1e-9} {
            ::apexgrid::err 307 $job $out_file $i W [dict get $r p_w] $w
        }
        foreach {c name want} [list c_vg V(g) [expr {$s * $vgs}] c_vd V(d) [expr {$s * $vds}] \
                                   c_vb V(b) [expr {-$s * $vsb}]] {
            if {abs([dict get $r $c] - $want) > 1e-6} {
                ::apexgrid::err 307 $job $out_file $i $name [dict get $r $c] $want
            }
        }
        set d [dict create vgs $vgs vds $vds vsb $vsb l $l]
        # as stored by the sweep: the expressions themselves, no sign applied
        # (PSP reports ids, gm, gds of a conducting PMOS positive)
        foreach n $params { dict set d $n [dict get $r p_$n] }
        dict set d gm [expr {([dict get $r p_idh] - [dict get $r p_idg]) / (2 * $dv)}]
        if {$vds < $dv} {
            dict set d gds [expr {(4 * [dict get $r p_ida] - [dict get $r p_idb] - 3 * [dict get $r p_id]) / (2 * $dv)}]
        } else {
            dict set d gds [expr {([dict get $r p_idb] - [dict get $r p_ida]) / (2 * $dv)}]
        }
        # leakage at the drain that is not channel current (gate-drain
        # tunnelling, drain junction, GIDL): the level below which ID is not
        # what the drain terminal carries (avalanche current, a real drain-bulk
        # current of the HV devices at high VDS, is left out)
        dict set d leak [dict get $r p_leak]
        lappend rows $d
        incr i
    }
    return $rows
}

proc apexgrid::directop::coords {p} {
    format "VGS=%s VDS=%s VSB=%s L=%s" {*}[lrange [concat $p {? ? ? ?}] 0 3]
}
