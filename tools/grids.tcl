# Grid choices for the trade-off study and the committed tables. Voltages
# scale with the kit's limits of each device, lengths start at its minimum.

# The grid choices studied, each a dict: name, text, the generator args (or
# explicit axes vgsf, vdsf as fractions of the ratings), the stored
# parameters and, optionally, coarser code steps (write_lut -steps): the
# committed table grid T and variations of it (HV: more, hv_study).
proc grid_choices {model} {
    set t [table_choice $model]
    set core {id gm gds gmb cgg cgd cdd gmx gdx}
    set all $::apexgrid::lut_params
    set hv [string match *_hv_* $model]
    set old [expr {$hv ? 12 : 15}]
    set out [list \
        [dict remove [dict merge $t [dict create name A text "T's VGS, VSB, L; VDS $old (power 1.7, the axis of format 2), the seven values and gmx, gdx" \
            vds $old vdsp 1.7 params $core]] vdsx] \
        [dict merge $t [dict create name B text "T's grid, the seven values and gmx, gdx only" params $core]] \
        $t \
        [dict merge $t [dict create name C text "T's grid with every slope (gmg, gmx, gdx, gdsb)" params $all]] \
        [dict merge $t [dict create name D text "T with 4 more VDS values and every slope" vds [expr {[dict get $t vds] + 4}] params $all]]]
    if {$hv} { lappend out {*}[hv_study $t $all] }
    return $out
}

# The grid and stored parameters of the committed tables (tables/*.lut) for
# MODEL: the best measured choice that keeps every corner under the 50 KB
# budget. LV: 17 VDS values spaced geometrically (dense at the knee of gds,
# 16 mV first step) and gmg (the VGS slope of gm/ID) beside the VDS slopes
# gmx, gdx. HV: the same at twice the voltage does not fit; 12 VDS values
# (expo 2), 6 VSB values, and gdsb (the VSB slope of gds) instead of gmg,
# which moved more HV points inside the bounds. The non-uniform axes of
# choice M fit too and lower the worst gm and gds, but put more points
# outside the ID and gm bounds (reports/acceptance_notes.md).
proc table_choice {{model sg13_lv_nmos}} {
    if {$model eq "sg13_hv_nmos"} {
        # the model bends sharply in L at 1.162 um (lkinks): a node there,
        # the short lengths of the HV axis kept and the long ones thinned
        # (L alone, dense L sweeps at 10 biases: worst 4.8 % against 9.8 %;
        # 1000 acceptance points at 6 corners: points over 5 % on ID, gm,
        # gds 44, 38, 120 to 37, 30, 110; reports/acceptance_notes.md)
        return [dict create name T text "HV NMOS: VGS 24 uniform, VDS 12 (expo 2), VSB 6, L 9 from Lmin to 22 Lmin with a node at the kink at 1.162 um, + gdsb (the committed tables)" \
            vgs 24 vds 12 vdsx 2 vsb 6 lv {0.45e-6 0.5175e-6 0.63e-6 0.7875e-6 1.0e-6 1.162e-6 1.485e-6 3.0e-6 9.9e-6} params {id gm gds gmb cgg cgd cdd gmx gdx gdsb}]
    }
    if {[string match *_hv_* $model]} {
        return [dict create name T text "HV: VGS 24 uniform, VDS 12 (expo 2), VSB 6, L 9 from Lmin to 22 Lmin, + gdsb (the committed tables)" \
            vgs 24 vds 12 vdsx 2 vsb 6 l {1 1.15 1.4 1.75 2.3 3.3 5.5 13 22} params {id gm gds gmb cgg cgd cdd gmx gdx gdsb}]
    }
    dict create name T text "LV: VGS 23 uniform, VDS 17 (expo 3), VSB 4, L 10 from Lmin to 38 Lmin, + gmg (the committed tables)" \
        vgs 23 vds 17 vdsx 3 vsb 4 l {1 1.15 1.4 1.75 2.3 3.3 5 9 18 38} params {id gm gds gmb cgg cgd cdd gmg gmx gdx}
}

# The grid choice of the committed table of MODEL at CORNER/TEMP: the three
# tables of format 5 (placed nodes, reports/format5.md) take the choice of
# format5_choices the judge (tools/judge.tcl, 4000 points, seed 11) rates
# best among those within the byte budget: fewest points over the ID, gm
# and gds gates together, then the smaller worst gds, then fewer bytes. The
# others take T.
proc committed_choice {model corner temp} {
    set f5 {sg13_hv_nmos,tt,-40 S1 sg13_hv_pmos,ss,27 S1 sg13_lv_pmos,ss,-40 Q1}
    if {[dict exists $f5 $model,$corner,$temp]} {
        set name [dict get $f5 $model,$corner,$temp]
        foreach c [format5_choices $model] { if {[dict get $c name] eq $name} { return $c } }
    }
    table_choice $model
}

# write_lut arguments for the stored parameters and code steps of CHOICE.
proc write_args {choice} {
    set a [list -params [dict get $choice params]]
    if {[dict exists $choice steps]} { lappend a -steps [dict get $choice steps] }
    return $a
}

# define_grid arguments of CHOICE for MODEL: VGS and VDS from 0 to the kit's
# limits, VSB from 0 to 0.8 of its limit, L as multiples of the minimum (or
# the lengths lv, in m).
proc grid_of {model choice} {
    set vg [apexgrid::kit::fact $model vgs_max]
    set vd [apexgrid::kit::fact $model vds_max]
    set vb [apexgrid::kit::fact $model vsb_max]
    set lmin [apexgrid::kit::fact $model lmin]
    set lmax [apexgrid::kit::fact $model lmax]
    if {[dict exists $choice vgsf]} {
        set vgsv [lmap x [dict get $choice vgsf] { expr {double([format %.4g [expr {$x * $vg}]])} }]
    } else {
        set vgsv [apexgrid::grid_vector -from 0 -to $vg -n [dict get $choice vgs]]
    }
    if {[dict exists $choice vdsf]} {
        set vdsv [lmap x [dict get $choice vdsf] { expr {double([format %.4g [expr {$x * $vd}]])} }]
    } elseif {[dict exists $choice vdsx]} {
        set vdsv [apexgrid::grid_vector -from 0 -to $vd -n [dict get $choice vds] -expo [dict get $choice vdsx]]
    } else {
        set vdsv [apexgrid::grid_vector -from 0 -to $vd -n [dict get $choice vds] -power [dict get $choice vdsp]]
    }
    if {[dict exists $choice lv]} {
        set lv [dict get $choice lv]
    } else {
        set lv [lsort -real -unique [lmap m [dict get $choice l] { expr {min($lmax, double([format %.3g [expr {$m * $lmin}]]))} }]]
    }
    if {[dict exists $choice vsbv]} {
        set vsbv [dict get $choice vsbv]
    } else {
        set vsbv [apexgrid::grid_vector -from 0 -to [expr {0.8 * $vb}] -n [dict get $choice vsb]]
    }
    set out [list -vgs $vgsv -vds $vdsv -vsb $vsbv -l $lv]
    if {[dict exists $choice place]} { lappend out -place [dict get $choice place] }
    return $out
}

proc validation_points {lut n seed} { apexgrid::validate::points $lut $n $seed }
proc check_error {p ref q floor T} { apexgrid::validate::deviation $p $ref $q $floor $T }

# HV study choices on T: the VDS axis denser at its start (E, F, G), a
# non-uniform VGS axis (H) and VDS axis (I), fewer VSB planes (J), coarser
# codes (K: capacitances 4, second derivatives 8 times the base step; L:
# second derivatives 16), a narrower 0.1 V VGS band with L's codes (M),
# VGS in 0.12 V steps (N), and, with the EKV map along VGS, VDS steps of 35
# to 70 mV below 0.3 V (O: 15 values; O2: the same with the default codes;
# P: 14 with coarser codes for gmb, gdsb) and a seventh VSB plane (V7).
proc hv_study {t all} {
    set coarse {cgg 4 cgd 4 cdd 4 gmg 8 gmx 8 gdx 8 gdsb 8}
    set coarser {cgg 4 cgd 4 cdd 4 gmg 16 gmx 16 gdx 16 gdsb 16}
    set vg {0 0.2}
    for {set k 0} {$k <= 18} {incr k} { lappend vg [expr {0.35 + 0.1 * $k}] }
    lappend vg 2.5 2.9 3.3
    set m {0 0.2}
    for {set k 0} {$k <= 16} {incr k} { lappend m [expr {0.35 + 0.1 * $k}] }
    lappend m 2.3 2.65 3.0 3.3
    set n {0 0.15}
    for {set k 0} {$k <= 15} {incr k} { lappend n [expr {0.3 + 0.12 * $k}] }
    lappend n 2.45 2.85 3.3
    set vgf [lmap v $vg { expr {$v / 3.3} }]
    set vdf [lmap v {0 0.04 0.09 0.15 0.23 0.34 0.5 0.72 1.0 1.4 1.9 2.55 3.3} { expr {$v / 3.3} }]
    set vdo [lmap v {0 0.035 0.075 0.12 0.17 0.23 0.3 0.39 0.52 0.72 1.0 1.4 1.95 2.6 3.3} { expr {$v / 3.3} }]
    set vdp [lmap v {0 0.035 0.075 0.12 0.17 0.23 0.3 0.4 0.55 0.8 1.2 1.8 2.5 3.3} { expr {$v / 3.3} }]
    set vdq [lmap v {0 0.035 0.075 0.12 0.17 0.23 0.3 0.42 0.65 1.0 1.55 2.35 3.3} { expr {$v / 3.3} }]
    set coarsest {cgg 4 cgd 4 cdd 4 gmb 2 gmg 16 gmx 16 gdx 16 gdsb 32}
    list \
        [dict merge $t [dict create name E text "T with VDS expo 3.5" vdsx 3.5]] \
        [dict merge $t [dict create name F text "T with VDS 13, expo 4" vds 13 vdsx 4]] \
        [dict merge $t [dict create name G text "T with VDS 14, expo 4, every slope, coarse codes" vds 14 vdsx 4 params $all steps $coarse]] \
        [dict merge $t [dict create name H text "T with VGS 24 in 0.1 V steps from 0.35 to 2.15 V, coarse above" vgsf $vgf]] \
        [dict merge $t [dict create name I text "H with VDS 13 dense below 0.25 V" vgsf $vgf vdsf $vdf]] \
        [dict merge $t [dict create name J text "I with VSB 5 and every slope, coarse codes" vgsf $vgf vdsf $vdf vsb 5 params $all steps $coarse]] \
        [dict merge $t [dict create name K text "I with coarse codes" vgsf $vgf vdsf $vdf steps $coarse]] \
        [dict merge $t [dict create name L text "I with the second derivatives at 16 steps" vgsf $vgf vdsf $vdf steps $coarser]] \
        [dict merge $t [dict create name M text "VGS 23: 0.1 V steps from 0.35 to 1.95 V, 0.35 V above; I's VDS; L's codes" vgsf [lmap v $m { expr {$v / 3.3} }] vdsf $vdf steps $coarser]] \
        [dict merge $t [dict create name N text "M with VGS 21: 0.12 V steps from 0.3 to 2.1 V, 0.4 V above" vgsf [lmap v $n { expr {$v / 3.3} }] vdsf $vdf steps $coarser]] \
        [dict merge $t [dict create name O text "T with VDS 15: 35 to 70 mV steps up to 0.3 V, geometric above; L's codes" vdsf $vdo steps $coarser]] \
        [dict merge $t [dict create name O2 text "O with the default codes" vdsf $vdo]] \
        [dict merge $t [dict create name V7 text "T with VSB 7" vsb 7]] \
        [dict merge $t [dict create name T1 text "T with the second derivatives at the base step" steps {gmx 1 gdx 1 gdsb 1}]] \
        [dict merge $t [dict create name Q text "T with VDS 13: O's start to 0.3 V, 6 values above; capacitance codes at 4 base steps" vdsf $vdq steps {cgg 4 cgd 4 cdd 4}]] \
        [dict merge $t [dict create name P text "T with VDS 14: O's start, sparser above 0.3 V; L's codes, gmb and gdsb coarser" vdsf $vdp steps $coarsest]]
}

# The HV budget study (reports/hv_budget.md): the committed HV grid T and
# denser ones, up to five times its bytes, to find what the 5 % bound at
# random points costs. L axes hold the kinks of the model (lkinks) as
# nodes; VDS axes are dense below 0.3 V, where gds bends in weak and
# moderate inversion.
proc budget_choices {model} {
    set t [table_choice $model]
    set vm [apexgrid::kit::fact $model vds_max]
    set v17 [lmap v {0 .025 .05 .08 .12 .17 .23 .3 .4 .55 .75 1.0 1.35 1.8 2.3 2.8 3.3} { expr {$v / 3.3} }]
    set v21 [lmap v {0 .025 .05 .075 .1 .135 .17 .21 .26 .32 .4 .5 .62 .78 1.0 1.3 1.65 2.05 2.5 2.9 3.3} { expr {$v / 3.3} }]
    if {$model eq "sg13_hv_pmos"} {
        set l13 {0.40e-6 0.44e-6 0.477e-6 0.53e-6 0.6e-6 0.7e-6 0.84e-6 1.05e-6 1.4e-6 2.0e-6 3.0e-6 5.2e-6 10e-6}
        set l19 {0.40e-6 0.42e-6 0.44e-6 0.46e-6 0.477e-6 0.5e-6 0.53e-6 0.56e-6 0.6e-6 0.66e-6 0.72e-6 0.84e-6 1.05e-6 1.4e-6 2.0e-6 3.0e-6 4.4e-6 6.6e-6 10e-6}
    } else {
        set l13 {0.45e-6 0.49e-6 0.55e-6 0.6675e-6 0.72e-6 0.777e-6 0.95e-6 1.162e-6 1.3e-6 1.6e-6 2.48e-6 5.85e-6 9.9e-6}
        set l19 {0.45e-6 0.48e-6 0.5175e-6 0.56e-6 0.6e-6 0.6675e-6 0.72e-6 0.777e-6 0.86e-6 0.95e-6 1.05e-6 1.162e-6 1.3e-6 1.6e-6 2.0e-6 2.48e-6 3.5e-6 5.85e-6 9.9e-6}
    }
    list $t \
        [dict merge $t [dict create name B1 text "T with L 13 (the kinks as nodes)" lv $l13]] \
        [dict merge $t [dict create name B2 text "B1 with VDS 17, dense below 0.3 V" lv $l13 vdsf $v17]] \
        [dict merge $t [dict create name B3 text "B2 with VGS 30, VSB 8" lv $l13 vdsf $v17 vgs 30 vsb 8]] \
        [dict merge $t [dict create name B4 text "B3 with VDS 21" lv $l13 vdsf $v21 vgs 30 vsb 8]] \
        [dict merge $t [dict create name B5 text "B4 with VGS 36, VSB 9" lv $l13 vdsf $v21 vgs 36 vsb 9]] \
        [dict merge $t [dict create name B6 text "B5 with L 19" lv $l19 vdsf $v21 vgs 36 vsb 9]]
}

# Characterise grid choice NAME of CHOICES (a list of choice dicts) for MODEL
# at CORNER/TEMP, write it without the budget into the scratch folder and
# read it back as device r_MODEL_NAME. Returns {choice bytes char_lut-result}.
proc char_choice {model choices name corner temp} {
    set choice ""
    foreach c $choices { if {[dict get $c name] eq $name} { set choice $c } }
    if {$choice eq ""} { puts stderr "no grid choice $name for $model"; exit 1 }
    set dev ${model}_$name
    define_device $dev -model $model -wref 1e-6
    define_grid $dev {*}[grid_of $model $choice]
    set r [char_lut $dev -corner $corner -temp $temp]
    set path [file join $::env(APEXGRID_SCRATCH) $dev.lut]
    set bytes [apexgrid::gate::with lut.budget 100000000 { write_lut $dev -corner $corner -temp $temp -file $path {*}[write_args $choice] }]
    read_lut -file $path -device r_$dev
    list $choice $bytes $r
}

# The choices of the format-5 study (reports/format5.md, tools/f5_job.tcl,
# tools/judge.tcl): the committed grid T and, for the HV devices, the
# budget study's denser grids (budget_choices, which starts with T).
proc f5_choices {model} {
    if {[string match *_hv_* $model]} { return [concat [budget_choices $model] [format5_choices $model]] }
    concat [list [table_choice $model]] [format5_choices $model]
}

# Format-5 grid choices (placed nodes, define_grid -place) for MODEL, chosen
# on the study's dense sweeps (../shared/studies/hv-node-placement, part 2:
# VSB nodes dense near 0, L nodes added where the 1-D L error was largest)
# and judged by tools/judge.tcl, never on the acceptance points.
proc format5_choices {model} {
    set t [table_choice $model]
    if {[string match *_lv_* $model]} {
        set s6 {0 0.1 0.2 0.4 0.8 1.2}
        set s5 {0 0.2 0.4 0.8 1.2}
        return [list \
            [dict merge $t [dict create name P1 text "T with threshold-relative VGS nodes" place vgs]] \
            [dict merge $t [dict create name P2 text "P1 with VSB 6 dense near 0" place vgs vsbv $s6]] \
            [dict merge $t [dict create name P3 text "P2 with knee-placed VDS nodes" place {vgs vds} vsbv $s6]] \
            [dict merge $t [dict create name Q1 text "P1 with VSB 5 dense near 0, capacitances at 16 steps" place vgs vsbv $s5 steps {cgg 16 cgd 16 cdd 16}]] \
            [dict merge $t [dict create name Q2 text "P2 with capacitances at 16 steps, gdx at 8" place vgs vsbv $s6 steps {cgg 16 cgd 16 cdd 16 gdx 8}]]]
    }
    set s9 {0 0.132 0.264 0.528 0.792 1.19 1.58 2.11 2.64}
    set c16 {cgg 16 cgd 16 cdd 16}
    set c16d8 {cgg 16 cgd 16 cdd 16 gdx 8 gdsb 8}
    set c16d8x2 {cgg 16 cgd 16 cdd 16 gdx 8 gdsb 8 id 2 gm 2 gds 2 gmb 2}
    set s8 {0 0.132 0.396 0.66 1.06 1.45 1.98 2.64}
    set nob {id gm gds gmb cgg cgd cdd gmx gdx}
    if {$model eq "sg13_hv_nmos"} {
        set l12 {0.45e-6 0.5175e-6 0.63e-6 0.6545e-6 0.6967e-6 0.7875e-6 1.0e-6 1.162e-6 1.485e-6 3.0e-6 5.47e-6 9.9e-6}
        set l11 {0.45e-6 0.5175e-6 0.63e-6 0.6967e-6 0.7875e-6 1.0e-6 1.162e-6 1.485e-6 3.0e-6 5.47e-6 9.9e-6}
    } else {
        set l12 {0.4e-6 0.46e-6 0.56e-6 0.7e-6 0.92e-6 1.32e-6 1.682e-6 2.2e-6 3.343e-6 5.2e-6 6.855e-6 8.8e-6}
        set l11 {0.4e-6 0.46e-6 0.56e-6 0.7e-6 0.92e-6 1.32e-6 1.682e-6 2.2e-6 3.343e-6 5.2e-6 8.8e-6}
    }
    list \
        [dict merge $t [dict create name P1 text "T with placed VGS and VDS nodes" place {vgs vds}]] \
        [dict merge $t [dict create name P2 text "P1 with VSB 9 dense near 0" place {vgs vds} vsbv $s9]] \
        [dict merge $t [dict create name P3 text "P2 with L 12" place {vgs vds} vsbv $s9 lv $l12]] \
        [dict merge $t [dict create name P4 text "P3 with VGS 20, VDS 10" place {vgs vds} vsbv $s9 lv $l12 vgs 20 vds 10]] \
        [dict merge $t [dict create name P5 text "P3 with VGS 18, VDS 9" place {vgs vds} vsbv $s9 lv $l12 vgs 18 vds 9]] \
        [dict merge $t [dict create name P3a text "P3, capacitances at 16 steps" place {vgs vds} vsbv $s9 lv $l12 steps $c16]] \
        [dict merge $t [dict create name P3b text "P3a, gdx and gdsb at 8 steps" place {vgs vds} vsbv $s9 lv $l12 steps $c16d8]] \
        [dict merge $t [dict create name P3c text "P3b without gdsb" place {vgs vds} vsbv $s9 lv $l12 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name P4b text "P4 with P3b's codes" place {vgs vds} vsbv $s9 lv $l12 vgs 20 vds 10 steps $c16d8]] \
        [dict merge $t [dict create name P6b text "P3b with VGS 22, VDS 11" place {vgs vds} vsbv $s9 lv $l12 vgs 22 vds 11 steps $c16d8]] \
        [dict merge $t [dict create name Q1 text "P3c: VGS 24, VDS 12, VSB 9, L 12, no gdsb, capacitances at 16 steps, gdx at 8" place {vgs vds} vsbv $s9 lv $l12 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name Q2 text "Q1 with VGS 22, VDS 11" place {vgs vds} vsbv $s9 lv $l12 vgs 22 vds 11 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name Q3 text "Q1 with VSB 8" place {vgs vds} vsbv $s8 lv $l12 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name Q4 text "Q2 with ID, gm, gds and gmb at 2 steps" place {vgs vds} vsbv $s9 lv $l12 vgs 22 vds 11 steps $c16d8x2 params $nob]] \
        [dict merge $t [dict create name Q5 text "Q1 with VGS 22" place {vgs vds} vsbv $s9 lv $l12 vgs 22 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name R1 text "Q1 with gdx at 16 steps" place {vgs vds} vsbv $s9 lv $l12 steps {cgg 16 cgd 16 cdd 16 gdx 16} params $nob]] \
        [dict merge $t [dict create name R2 text "Q1 with ID, gm and gmb at 2 steps" place {vgs vds} vsbv $s9 lv $l12 steps {cgg 16 cgd 16 cdd 16 gdx 8 id 2 gm 2 gmb 2} params $nob]] \
        [dict merge $t [dict create name R3 text "Q1 with Cgd and Cdd at 32 steps" place {vgs vds} vsbv $s9 lv $l12 steps {cgg 16 cgd 32 cdd 32 gdx 8} params $nob]] \
        [dict merge $t [dict create name R4 text "Q1 with L 11" place {vgs vds} vsbv $s9 lv $l11 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name R5 text "Q1 with VDS 11" place {vgs vds} vsbv $s9 lv $l12 vds 11 steps $c16d8 params $nob]] \
        [dict merge $t [dict create name S1 text "R4 (L 11) with R2's and R3's codes: ID, gm, gmb at 2 steps, Cgd, Cdd at 32" place {vgs vds} vsbv $s9 lv $l11 steps {cgg 16 cgd 32 cdd 32 gdx 8 id 2 gm 2 gmb 2} params $nob]] \
        [dict merge $t [dict create name S2 text "R4 (L 11) with R3's codes: Cgd, Cdd at 32" place {vgs vds} vsbv $s9 lv $l11 steps {cgg 16 cgd 32 cdd 32 gdx 8} params $nob]]
}

# The judge's reference set of MODEL at CORNER/TEMP (make judge-ref,
# tools/judge_ref.tcl), under the repository's build folder.
set ::judge_dir [file join [file dirname [file dirname [file normalize [info script]]]] build judge]
proc judge_ref_path {model corner temp} {
    set t [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    file join $::judge_dir ${model}__${corner}__$t.ref
}
