#!/usr/bin/env tclsh
# Print reports/formulas.md (`make report-formulas`): the incomplete-grid
# point counts, the offset-array overhead (equation (13)) and the memory
# saving (equation (14)) of ../shared/seeds/000, each counted on real arrays:
# the stored tables (tables/*.lut, read back with read_lut), the grids of
# tools/grids.tcl under the kit's constraints, and uniform / non-uniform
# square grids of n = 2..200 points per vector. Also writes
# reports/formulas_saving.png (gnuplot) when gnuplot is on PATH.
#
# Sourced (from tests/igrid.test) it only defines the counting procs; the
# report runs when this file is the script tclsh was started with.

set ::fr_repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::fr_repo lib]
package require apexgrid

# The contiguous interval {lo hi} of indices of the sorted vector VEC whose
# value plus SHIFT lies in BOUNDS ({min max}, empty = none), or {-1 -1}.
# Same tolerance as igrid::valid.
proc fr_interval {vec shift bounds} {
    lassign $bounds mn mx
    set e 1e-9
    set lo -1
    set hi -1
    set i 0
    foreach v $vec {
        set s [expr {$v + $shift}]
        if {($mx eq "" || $s <= $mx + $e) && ($mn eq "" || $s >= $mn - $e)} {
            if {$lo < 0} { set lo $i }
            set hi $i
        } elseif {$lo >= 0} {
            break
        }
        incr i
    }
    list $lo $hi
}

# Direct count of one L plane, without igrid::layout: the constraints
# separate, VGB = VGS + VSB involves VGS only and VDB = VDS + VSB involves VDS
# only, so for each VSB value k the valid VGS points are one interval G(k) and
# the valid VDS rows one interval D(k); row (j, k) holds G(k) when j is in
# D(k). With EXTRA the stored interval of row (j, k) is the union of G(k')
# widened by one over the neighbour rows (j', k') (|j-j'|, |k-k'| <= 1) that
# hold valid points (the edge fix of igrid.tcl). Returns dict full valid
# stored (points per L).
proc fr_count {vgs vds vsb cons extra} {
    set ng [llength $vgs]
    set nd [llength $vds]
    set nb [llength $vsb]
    set G {}
    set D {}
    set valid 0
    foreach b $vsb {
        set g [fr_interval $vgs $b [dict get $cons vgb]]
        set d [fr_interval $vds $b [dict get $cons vdb]]
        if {[lindex $g 0] < 0 || [lindex $d 0] < 0} {
            set g {-1 -1}
            set d {-1 -1}
        } else {
            incr valid [expr {([lindex $g 1] - [lindex $g 0] + 1) * ([lindex $d 1] - [lindex $d 0] + 1)}]
        }
        lappend G $g
        lappend D $d
    }
    if {!$extra} {
        return [dict create full [expr {$ng * $nd * $nb}] valid $valid stored $valid]
    }
    set stored 0
    for {set k 0} {$k < $nb} {incr k} {
        # neighbour VSB values with valid points: their widened G and D
        set nbrs {}
        foreach k2 [list [expr {$k - 1}] $k [expr {$k + 1}]] {
            if {$k2 < 0 || $k2 >= $nb} continue
            lassign [lindex $G $k2] glo ghi
            if {$glo < 0} continue
            lassign [lindex $D $k2] dlo dhi
            lappend nbrs [expr {max(0, $glo - 1)}] [expr {min($ng - 1, $ghi + 1)}] $dlo $dhi
        }
        if {![llength $nbrs]} continue
        for {set j 0} {$j < $nd} {incr j} {
            set a -1
            set z -1
            foreach {l h dlo dhi} $nbrs {
                # does D(k') meet j-1..j+1?
                if {$dlo > $j + 1 || $dhi < $j - 1} continue
                if {$a < 0 || $l < $a} { set a $l }
                if {$h > $z} { set z $h }
            }
            if {$a >= 0} { incr stored [expr {$z - $a + 1}] }
        }
    }
    dict create full [expr {$ng * $nd * $nb}] valid $valid stored $stored
}

# N points from 0 to VMAX, uniform.
proc fr_uniform {n vmax} {
    if {$n == 1} { return 0.0 }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$vmax * $i / ($n - 1.0)}] }
    return $out
}

# N points from 0 to VMAX with twice the density below VMAX/2 (paper section
# 4, figure 12): of the n - 1 steps, round(2(n-1)/3) lie in [0, VMAX/2] and
# the rest in [VMAX/2, VMAX], so about 2n/3 points sit below VMAX/2. Uniform
# for n < 4 (no room for two densities).
proc fr_nonuniform {n vmax} {
    if {$n < 4} { return [fr_uniform $n $vmax] }
    set lo [expr {int(round(2.0 * ($n - 1) / 3.0))}]
    set hi [expr {$n - 1 - $lo}]
    set h [expr {$vmax / 2.0}]
    set out {}
    for {set i 0} {$i <= $lo} {incr i} { lappend out [expr {$h * $i / $lo}] }
    for {set i 1} {$i <= $hi} {incr i} { lappend out [expr {$h + $h * $i / $hi}] }
    return $out
}

# The paper's Table 1 ratings: VGB and VDB in [0, 1.2] V.
proc fr_table1 {} { dict create vgb {0 1.2} vdb {0 1.2} extra_point 0 }

# Saving (equation (14)) on the square grid of N points per vector (VGS, VDS,
# VSB all 0..1.2 V), KIND uniform or nonuniform: dict full valid stored
# (edge fix on) saving_off saving_on.
proc fr_square {n kind} {
    set v [fr_$kind $n 1.2]
    set c0 [fr_count $v $v $v [fr_table1] 0]
    set c1 [fr_count $v $v $v [fr_table1] 1]
    dict create full [dict get $c0 full] valid [dict get $c0 valid] stored [dict get $c1 stored] \
        saving_off [apexgrid::igrid::saving [dict get $c0 full] [dict get $c0 valid]] \
        saving_on [apexgrid::igrid::saving [dict get $c1 full] [dict get $c1 stored]]
}

# The header lines of a lut file as a dict (the "points" line is dropped by
# lut_parse, so the report reads it here).
proc fr_lut_header {path} {
    set f [open $path rb]
    set data [read $f]
    close $f
    set pos [string first "\npayload " $data]
    set h [dict create]
    if {$pos < 0} { return $h }
    foreach line [lrange [split [string range $data 0 $pos-1] \n] 1 end] {
        if {[catch {llength $line} n] || $n < 2} continue
        dict set h [lindex $line 0] [lindex $line 1]
    }
    return $h
}

proc fr_pct {x} { format %.4f%% $x }

# ---------------------------------------------------------------------------
proc fr_main {} {
    set N [llength $::apexgrid::lut_params]
    set C 15
    set repo $::fr_repo
    puts "# Incomplete-grid formulas against counted arrays\n"
    puts "Generated by `make report-formulas` (tools/formulas_report.tcl). The layout is lib/apexgrid/igrid.tcl,"
    puts "the method that of ../shared/seeds/000 (equations (1)-(14)). Every count below is made on real arrays:"
    puts "the packed vectors of the stored tables, igrid::layout on the grids, and a separate direct count"
    puts "(tools/formulas_report.tcl, fr_count) that tests/igrid.test checks against igrid::layout.\n"
    puts "Terms: *full* = product of the grid vector lengths (VGS x VDS x VSB x L); *valid* = points meeting"
    puts "equations (7)-(10) (VGB and VDB inside the constraint); *stored* = points kept, which with the edge fix"
    puts "(paper section 4, figure 13; on in every table) adds the cell corners interpolation needs.\n"

    # -- 1. stored tables -------------------------------------------------
    set files [lsort [glob -nocomplain -directory [file join $repo tables] sg13_*.lut]]
    # N: the parameters the committed tables store (their header's params)
    if {[llength $files]} { set N [llength [dict get [fr_lut_header [lindex $files 0]] params]] }
    set tabgrids [dict create]
    puts "## 1. Point counts on the stored tables (tables/*.lut)\n"
    if {![llength $files]} {
        puts "No tables/*.lut exist at this run; section 2 checks the same counts on the grids.\n"
    } else {
        puts "Each file read with `read_lut -file`. *packed* = length of the packed 1D vector of every parameter the"
        puts "file lists (all equal or the row says so); *rows sum* = sum over the offset-array rows of (hi-lo+1),"
        puts "times nL; *header* = the file's own `points` line; *direct* = fr_count with the file's constraint"
        puts "(no igrid::layout) times nL. The state is 'exact' when all four agree and valid = nvalid3 x nL"
        puts "matches the direct valid count. On placed nodes (format 5) the counts are those of the reference axes,"
        puts "which the ratings cut: a placement moves the nodes' voltages, not their indices.\n"
        puts "| file | grid (VGS x VDS x VSB x L) | full | valid | packed | rows sum | header | direct | saving (14) | state |"
        puts "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"
        set nexact 0
        foreach path $files {
            set name [file tail $path]
            set hdr [fr_lut_header $path]
            if {[catch {apexgrid::read_lut -file $path} key]} {
                puts "| $name | | | | | | | | | read_lut fails: [string map {| /} [lindex [split $key \n] 0]] |"
                continue
            }
            set lut [apexgrid::lut_get {*}$key]
            set g [dict get $lut grid]
            set cons [dict get $lut constraint]
            set lay [dict get $lut layout]
            set lens [lmap k {vgs vds vsb l} { llength [dict get $g $k] }]
            set nl [lindex $lens 3]
            set full [expr [join $lens *]]
            set lens_p {}
            foreach p [dict keys [dict get $lut packed]] { lappend lens_p [llength [dict get $lut packed $p]] }
            set lens_p [lsort -unique -integer $lens_p]
            set rsum 0
            foreach l [dict get $lay lo] h [dict get $lay hi] { if {$l >= 0} { incr rsum [expr {$h - $l + 1}] } }
            set rsum [expr {$rsum * $nl}]
            set hp [expr {[dict exists $hdr points] ? [dict get $hdr points] : "none"}]
            set valid [expr {[dict get $lay nvalid3] * $nl}]
            set dc [fr_count [dict get $g vgs] [dict get $g vds] [dict get $g vsb] $cons [dict get $cons extra_point]]
            set direct [expr {[dict get $dc stored] * $nl}]
            set dvalid [expr {[dict get $dc valid] * $nl}]
            set bad {}
            if {[llength $lens_p] != 1} { lappend bad "packed lengths differ: $lens_p" }
            set nh [expr {[dict exists $hdr params] ? [llength [dict get $hdr params]] : $N}]
            if {[dict size [dict get $lut packed]] != $nh} { lappend bad "[dict size [dict get $lut packed]] parameters, the header lists $nh" }
            foreach {what x} [list "rows sum" $rsum header $hp direct $direct] {
                if {$x ne [lindex $lens_p 0]} { lappend bad "$what $x != packed [lindex $lens_p 0]" }
            }
            if {$valid != $dvalid} { lappend bad "valid $valid != direct valid $dvalid" }
            set state [expr {[llength $bad] ? "MISMATCH: [join $bad {; }]" : "exact"}]
            if {![llength $bad]} { incr nexact }
            puts "| $name | [join $lens { x }] | $full | $valid | [join $lens_p /] | $rsum | $hp | $direct |\
                [format %.1f%% [apexgrid::igrid::saving $full [lindex $lens_p 0]]] | $state |"
            set dev [dict get $lut model]
            if {![dict exists $tabgrids $dev]} {
                dict set tabgrids $dev [dict create lens $lens rows [llength [dict get $lay os]] \
                    points [lindex $lens_p 0] full $full valid $valid files 0 name "table $name"]
            }
            dict set tabgrids $dev files [expr {[dict get $tabgrids $dev files] + 1}]
        }
        puts "\n$nexact of [llength $files] files exact.\n"
    }

    # -- 2. grids of tools/grids.tcl -----------------------------------------
    source [file join $repo tools grids.tcl]
    puts "## 2. Point counts on the grids of tools/grids.tcl under the kit's constraints\n"
    puts "Each device defined with `define_device`/`define_grid` (grid_of), constraint from `device_constraint`"
    puts "(the kit's VGB and VDB ratings, tech/sg13g2/limits.tcl), laid out with igrid::layout, edge fix off and on,"
    puts "against the direct count. Counts per L plane times nL.\n"
    puts "| device | grid | VGS x VDS x VSB x L | VGB, VDB | full | valid (layout / direct) | stored, fix on (layout / direct) | saving off / on | state |"
    puts "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- |"
    set gridrows [dict create]
    foreach m {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
        set dev fr_$m
        foreach ch [grid_choices $m] {
            if {![dict exists $::apexgrid::devices $dev]} { apexgrid::define_device $dev -model $m -wref 1e-6 }
            if {[catch {apexgrid::define_grid $dev {*}[grid_of $m $ch]} msg]} {
                puts "| $m | [dict get $ch name] | | | | | | | define_grid refuses this grid: [string map {| /} [lindex [split $msg \n] 0]] |"
                continue
            }
            set g [apexgrid::device_get $dev grid]
            set cons [apexgrid::device_constraint $dev]
            set lens [lmap k {vgs vds vsb l} { llength [dict get $g $k] }]
            set nl [lindex $lens 3]
            set full [expr [join $lens *]]
            set l0 [apexgrid::igrid::layout $g $cons 0]
            set l1 [apexgrid::igrid::layout $g $cons 1]
            set d0 [fr_count [dict get $g vgs] [dict get $g vds] [dict get $g vsb] $cons 0]
            set d1 [fr_count [dict get $g vgs] [dict get $g vds] [dict get $g vsb] $cons 1]
            set bad {}
            if {[dict get $l0 nvalid3] != [dict get $d0 valid] || [dict get $l0 n3] != [dict get $d0 valid]} { lappend bad "valid" }
            if {[dict get $l1 n3] != [dict get $d1 stored]} { lappend bad "stored" }
            if {[dict get $d0 full] * $nl != $full} { lappend bad "full" }
            set state [expr {[llength $bad] ? "MISMATCH ([join $bad {, }])" : "exact"}]
            set v [expr {[dict get $l0 nvalid3] * $nl}]
            set s [expr {[dict get $l1 n3] * $nl}]
            puts "| $m | [dict get $ch name] | [join $lens { x }] | [join [dict get $cons vgb] ..], [join [dict get $cons vdb] ..] |\
                $full | $v / [expr {[dict get $d0 valid] * $nl}] | $s / [expr {[dict get $d1 stored] * $nl}] |\
                [format %.1f%% [apexgrid::igrid::saving $full $v]] / [format %.1f%% [apexgrid::igrid::saving $full $s]] | $state |"
            if {[dict get $ch name] eq "T"} {
                dict set gridrows $m [dict create lens $lens rows [llength [dict get $l1 os]] points $s full $full \
                    valid $v files 0 name "grid T"]
            }
        }
    }
    puts ""
    puts "In the kit's ratings VGB may reach 1.65 V (LV) or 3.3 V (HV) while VGS + VSB on these grids reaches"
    puts "VGS max + 0.8 VSB max, and VDB is VDS + VSB likewise: the cut is the corner beyond both ratings, smaller"
    puts "than in the paper's example, where VGB and VDB are capped at the VGS and VDS maxima.\n"

    # -- 3. overhead (13) ---------------------------------------------------
    puts "## 3. Offset-array overhead, equation (13)\n"
    puts "OS overhead % = 100 / (N x C x length(L) x length(VGS)), N = $N stored parameters, C = $C corners"
    puts "(5 process corners x 3 temperatures). The paper counts one OS array (length(VDS) x length(VSB) entries)"
    puts "shared by every parameter and corner, against the full-grid element count of all of them."
    puts "The files store one OS array per device x corner x temperature, 4 bytes per row (int32), and"
    puts "the data as 16-bit codes (2 bytes per stored point per parameter, before zlib); the measured ratio is"
    puts "4 x rows / (2 x N x stored points) per file, i.e. C = 1, the incomplete (not full) grid and 4- against"
    puts "2-byte entries. Formula (13) with C = 1 and the same byte sizes would give 2 x (13) x full/stored.\n"
    puts "| device | source | length(L) | length(VGS) | (13), C = $C | (13), C = 1 | OS bytes / file | data bytes / file | measured OS / data | 2 x (13, C=1) x full/stored |"
    puts "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    set osbad 0
    foreach m {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
        set srcs {}
        if {[dict exists $tabgrids $m]} { lappend srcs [dict get $tabgrids $m] }
        if {[dict exists $gridrows $m]} { lappend srcs [dict get $gridrows $m] }
        foreach r $srcs {
            lassign [dict get $r lens] nvgs nvds nvsb nl
            set osb [expr {4 * [dict get $r rows]}]
            set datab [expr {2 * $N * [dict get $r points]}]
            set f15 [apexgrid::igrid::os_overhead $N $C $nl $nvgs]
            set f1 [apexgrid::igrid::os_overhead $N 1 $nl $nvgs]
            set meas [expr {100.0 * $osb / $datab}]
            set pred [expr {2.0 * $f1 * [dict get $r full] / [dict get $r points]}]
            if {abs($meas - $pred) > 1e-9 * $pred} { incr osbad }
            puts "| $m | [dict get $r name] | $nl | $nvgs | [fr_pct $f15] | [fr_pct $f1] | $osb | $datab |\
                [fr_pct [expr {100.0 * $osb / $datab}]] | [fr_pct [expr {2.0 * $f1 * [dict get $r full] / [dict get $r points]}]] |"
        }
    }
    puts ""
    puts "The last two columns agree [expr {$osbad ? "NOT in $osbad rows" : "to 1e-9 in every row"}] (rows = length(VDS) x length(VSB), full = rows x length(VGS) x length(L)):"
    puts "the measured bytes follow (13) once its assumptions (shared across corners, full grid, equal entry sizes)"
    puts "are replaced by the files' own. Paper: N > 10 and length(L), length(VGS) > 10 give under 0.1 %.\n"

    # -- 4. saving on square grids ------------------------------------------
    puts "## 4. Memory saving, equation (14), on square grids\n"
    puts "VGS, VDS and VSB each n points from 0 to 1.2 V; the paper's Table 1 ratings, VGB and VDB in \[0, 1.2\] V."
    puts "Saving = 100 (full - incomplete) / full, counted point by point (fr_count; its counts equal igrid::layout's"
    puts "for n <= 30 in tests/igrid.test). *Fix off* stores the valid points only, the paper's count (its figure 11);"
    puts "*fix on* also keeps the interpolation cell corners (one point beyond each edge and the neighbour rows'"
    puts "intervals). Non-uniform: twice the density below 0.6 V (of the n - 1 steps, round(2(n-1)/3) below 0.6 V,"
    puts "so about 2n/3 points below; uniform for n < 4) - a comparison with the paper's figure 12 only.\n"
    puts "| n | full n^3 | valid (fix off) | saving, fix off | stored (fix on) | saving, fix on | non-uniform: saving off | non-uniform: saving on |"
    puts "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    set tab {2 3 4 5 10 20 50 100 150 200}
    set plotn {}
    for {set n 2} {$n <= 200} {incr n [expr {$n < 40 ? 1 : ($n < 100 ? 2 : 5)}]} { lappend plotn $n }
    set plotn [lsort -integer -unique [concat $plotn $tab]]
    set dat {}
    foreach n $plotn {
        set u [fr_square $n uniform]
        set w [fr_square $n nonuniform]
        append dat "$n [dict get $u saving_off] [dict get $u saving_on] [dict get $w saving_off] [dict get $w saving_on]\n"
        if {$n in $tab} {
            puts "| $n | [dict get $u full] | [dict get $u valid] | [format %.2f%% [dict get $u saving_off]] |\
                [dict get $u stored] | [format %.2f%% [dict get $u saving_on]] |\
                [format %.2f%% [dict get $w saving_off]] | [format %.2f%% [dict get $w saving_on]] |"
            if {$n == 200} { set u200 $u; set w200 $w }
        }
    }
    puts "| limit | | | 66.67% (2/3) | | 66.67% | | |"
    puts ""
    puts "Uniform, fix off: the valid points are those with VGS + VSB <= 1.2 and VDS + VSB <= 1.2, i.e."
    puts "sum over k of (n - k)^2 = n(n+1)(2n+1)/6 of n^3, so the saving is 1 - (n+1)(2n+1)/(6n^2) -> 2/3"
    puts "(at n = 200: [format %.2f%% [dict get $u200 saving_off]]). With the fix the extra points shrink"
    puts "as 1/n ([format %.2f%% [dict get $u200 saving_on]] at n = 200). The non-uniform grid saves"
    puts "[format %.2f%% [dict get $w200 saving_off]] at n = 200 (the paper: around 50 %); its curve zigzags"
    puts "because round(2(n-1)/3) makes the two densities exactly 2:1 only for some n and moves which points sit near 0.6 V.\n"

    set png [file join $repo reports formulas_saving.png]
    if {[auto_execok gnuplot] ne ""} {
        set tmp [file join /tmp formulas_saving-[pid].dat]
        set f [open $tmp w]
        puts -nonewline $f $dat
        close $f
        set term "pngcairo size 640,400 font 'sans,9'"
        if {[catch {exec gnuplot -e "set terminal" 2>@1} terms] || ![string match *pngcairo* $terms]} {
            set term "png size 640,400"
        }
        set gp [join [list \
            "set terminal $term" "set output '$png'" \
            "set title 'Memory saving (14), square grids 0..1.2 V, VGB and VDB in \[0, 1.2\] V'" \
            "set xlabel 'points per grid vector n'" "set ylabel 'saving (%)'" \
            "set yrange \[0:75\]" "set key bottom right" "set grid" \
            "plot 2.0/3*100 title 'limit 2/3' lt 0 lw 2, '$tmp' using 1:2 with lines lw 2 title 'uniform, fix off', '$tmp' using 1:3 with lines title 'uniform, fix on', '$tmp' using 1:4 with lines lw 2 title 'non-uniform, fix off', '$tmp' using 1:5 with lines title 'non-uniform, fix on'"] \n]
        if {[catch {exec gnuplot << $gp 2>@1} msg]} {
            puts "(gnuplot failed: $msg)\n"
        } else {
            puts "!\[saving against n\](formulas_saving.png)\n"
            puts "reports/formulas_saving.png: saving against n, uniform and non-uniform, edge fix off and on.\n"
        }
        file delete $tmp
    } else {
        puts "(no gnuplot on PATH: reports/formulas_saving.png not written)\n"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fr_main
}
