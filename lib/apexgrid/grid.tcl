# Characterisation layer: grid vectors and their checks against the kit.

apexgrid::define_cmd_args define_grid {DEVICE -vgs LIST -vds LIST -vsb LIST -l LIST ?-place {vgs vds}? ?-allow_negative? | BIPOLAR_DEVICE -vbe LIST -vce LIST -nx LIST}

# Set the grid of DEVICE. Voltages are magnitudes in the device's conducting
# direction (see device.tcl); L in metres. Negative VGS and VSB are refused
# unless -allow_negative is given. Every value is checked against the kit.
proc apexgrid::define_grid {args} {
    if {[bjt::owns $args]} { return [bjt::define_grid {*}$args] }
    parse_key_args define_grid args keys {-vgs -vds -vsb -l -place} flags {-allow_negative}
    check_required define_grid keys {-vgs -vds -vsb -l}
    set dev [one_positional define_grid $args DEVICE]
    set model [device_get $dev model]
    set grid [dict create]
    foreach opt {-vgs -vds -vsb -l} {
        dict set grid [string range $opt 1 end] [check_increasing define_grid $opt $keys($opt)]
    }
    foreach {opt key} {-vgs vgs_max -vds vds_max -vsb vsb_max} {
        set vec [dict get $grid [string range $opt 1 end]]
        set lim [kit::fact $model $key]
        set hi [lindex $vec end]
        set lo [lindex $vec 0]
        if {[gate::past_rating $model $key $hi]} {
            err 203 $opt [string range $opt 1 end] $hi $lim $model [kit::fact_provenance $model $key]
        }
        set neg_ok [expr {$flags(-allow_negative) && $opt ne "-vds"}]
        if {$lo < 0 && !$neg_ok} {
            err 105 define_grid $opt $lo "in \[0, $lim\] (negative values need -allow_negative; VDS never)"
        }
        if {[gate::beyond $lo [expr {-$lim}] min [kit::fact_unit $model $key]]} {
            err 203 $opt [string range $opt 1 end] $lo -$lim $model [kit::fact_provenance $model $key]
        }
    }
    set lmin [kit::fact $model lmin]
    set lmax [kit::fact $model lmax]
    foreach l [dict get $grid l] {
        if {[gate::past_rating $model lmin $l] || [gate::past_rating $model lmax $l]} {
            err 204 -l $l $lmin $lmax $model
        }
    }
    # -place: the axes whose nodes move (table format 5, place.tcl): vgs
    # around each plane's threshold, vds with each VGS node's knee; the
    # vectors given stay the reference axes the rating cuts
    set place {}
    if {[info exists keys(-place)]} {
        if {[catch {llength $keys(-place)}]} { err 104 define_grid -place "a list of vgs, vds" $keys(-place) }
        foreach a $keys(-place) { check_one_of define_grid -place $a {vgs vds} }
        set place [lsort -unique $keys(-place)]
        if {"vds" in $place && [lindex [dict get $grid vds] 0] != 0} {
            err 105 define_grid -vds [lindex [dict get $grid vds] 0] "0 as the first VDS value when -place has vds (the knee is read at VDS = 0)"
        }
        if {$flags(-allow_negative) && [llength $place]} { err 520 }
    }
    device_set $dev grid $grid
    device_set $dev place $place
    variable luts
    array unset luts [list $dev *]
    return $grid
}

apexgrid::define_cmd_args grid_vector {-from V -to V (-step S | -n N) ?-power P | -expo K?}

# A grid vector from -from to -to, either with a uniform -step or with -n
# points; -power P > 1 packs the points densely near -from
# (v_i = from + (to - from) * (i/(n-1))^P), -expo K > 0 spaces them
# geometrically (v_i = from + (to - from) * (e^(K t) - 1) / (e^K - 1), t =
# i/(n-1): steps growing by e^(K/(n-1)) each, dense where the knee of gds
# lies and coarse where nothing bends). Values keep 9 significant digits.
proc apexgrid::grid_vector {args} {
    parse_key_args grid_vector args keys {-from -to -step -n -power -expo} flags {}
    check_required grid_vector keys {-from -to}
    check_no_positional grid_vector $args
    set a [check_float grid_vector -from $keys(-from)]
    set b [check_float grid_vector -to $keys(-to)]
    if {$b <= $a} { err 105 grid_vector -to $b "> $a (the -from value)" }
    set p 1.0
    if {[info exists keys(-power)]} { set p [check_float grid_vector -power $keys(-power) 1.0 10.0] }
    set ex 0.0
    if {[info exists keys(-expo)]} {
        if {[info exists keys(-power)]} { err 403 grid_vector "give at most one of -power and -expo" }
        set ex [check_float grid_vector -expo $keys(-expo) 0.01 20.0]
    }
    if {[info exists keys(-step)] == [info exists keys(-n)]} {
        err 403 grid_vector "give exactly one of -step and -n"
    }
    if {[info exists keys(-step)]} {
        set s [check_float grid_vector -step $keys(-step) 1e-6]
        set n [expr {int(round(($b - $a) / $s)) + 1}]
        if {abs($a + ($n - 1) * $s - $b) > 1e-9 * max(1.0, abs($b))} {
            err 403 grid_vector "-step $s does not divide [expr {$b - $a}]"
        }
    } else {
        set n [check_int grid_vector -n $keys(-n) 2 100000]
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {double($i) / ($n - 1)}]
        if {$ex > 0} {
            set v [expr {$i == $n - 1 ? $b : $a + ($b - $a) * (exp($ex * $t) - 1) / (exp($ex) - 1)}]
        } else {
            set v [expr {$a + ($b - $a) * pow($t, $p)}]
        }
        lappend out [expr {double([format %.9g $v])}]
    }
    return $out
}

apexgrid::define_cmd_args define_constraint {DEVICE ?-vgb {MIN MAX}|MAX? ?-vdb {MIN MAX}|MAX? ?-extra_point 0|1? | BIPOLAR_DEVICE ?-vcb {MIN MAX}|MAX? ?-extra_point 0|1?}

# Constraints of the incomplete grid (equations (7)-(10)) for DEVICE. A single
# value is a one-sided limit (maximum only); a pair is two-sided. Limits not
# given come from the kit's ratings (tech/sg13g2/limits.tcl, with their
# provenance); none may exceed them. -extra_point (default 1) keeps the edge
# points interpolation needs (see igrid.tcl).
proc apexgrid::define_constraint {args} {
    if {[bjt::owns $args]} { return [bjt::define_constraint {*}$args] }
    parse_key_args define_constraint args keys {-vgb -vdb -extra_point} flags {}
    set dev [one_positional define_constraint $args DEVICE]
    set cons [device_constraint $dev]
    set model [device_get $dev model]
    foreach opt {-vgb -vdb} {
        if {![info exists keys($opt)]} continue
        set key [string range $opt 1 end]
        set v $keys($opt)
        if {[catch {llength $v} n] || $n < 1 || $n > 2} { err 104 define_constraint $opt "MAX or {MIN MAX}" $v }
        if {$n == 1} {
            set lo ""
            set hi [check_float define_constraint $opt [lindex $v 0]]
        } else {
            set lo [check_float define_constraint $opt [lindex $v 0]]
            set hi [check_float define_constraint $opt [lindex $v 1]]
            if {$lo >= $hi} { err 105 define_constraint $opt $lo "< $hi (the upper end given)" }
            set klo [kit::fact $model ${key}_min]
            if {[gate::past_rating $model ${key}_min $lo]} {
                err 203 $opt $key $lo $klo $model [kit::fact_provenance $model ${key}_min]
            }
        }
        set khi [kit::fact $model ${key}_max]
        if {[gate::past_rating $model ${key}_max $hi]} { err 203 $opt $key $hi $khi $model [kit::fact_provenance $model ${key}_max] }
        dict set cons $key [list $lo $hi]
        dict set cons provenance $key "define_constraint $opt [list $v]"
    }
    if {[info exists keys(-extra_point)]} {
        if {![string is boolean -strict $keys(-extra_point)]} { err 104 define_constraint -extra_point "0 or 1" $keys(-extra_point) }
        dict set cons extra_point [expr {$keys(-extra_point) ? 1 : 0}]
    }
    device_set $dev constraint $cons
    variable luts
    array unset luts [list $dev *]
    return $cons
}

# The constraint dict of DEVICE: its own, or the kit's ratings.
proc apexgrid::device_constraint {dev} {
    set c [device_get $dev constraint]
    if {$c ne ""} { return $c }
    set model [device_get $dev model]
    set cons [dict create extra_point 1]
    foreach key {vgb vdb} {
        dict set cons $key [list [kit::fact $model ${key}_min] [kit::fact $model ${key}_max]]
        dict set cons provenance $key [list ${key}_min [kit::fact_provenance $model ${key}_min] \
            ${key}_max [kit::fact_provenance $model ${key}_max]]
    }
    return $cons
}
