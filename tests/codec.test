# Format 5 of the lut file (store.tcl): three format 4 tables (tests/cases/format4,
# the committed tables of format 4 before format 5) written as format 5 and read back code for code, and smaller; every
# predictor mode inverts exactly; the provenance sidecar and its hash; the
# place line; damaged payloads give numbered errors.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::tabs {sg13_hv_nmos_tt_m40 sg13_hv_pmos_ss_27 sg13_lv_pmos_ss_m40}
set ::out [file join [temporaryDirectory] codec]
file mkdir $::out
foreach t $::tabs {
    set src [file join $::testdir cases format4 $t.lut]
    set ::id4($t) [read_lut -file $src -device c4_$t]
    set ::file5($t) [file join $::out $t.lut]
    set ::bytes5($t) [write_lut c4_$t -corner [lindex $::id4($t) 1] -temp [lindex $::id4($t) 2] -file $::file5($t)]
    set ::bytes4($t) [file size $src]
    set ::id5($t) [read_lut -file $::file5($t) -device c5_$t]
}
unset t src

# The code of every stored value of table ID (device corner temp), per parameter.
proc codes_of {id} {
    set lut [apexgrid::lut_get {*}$id]
    set out {}
    foreach p [apexgrid::store::held_params $lut] { dict set out $p [apexgrid::store::encode $p [dict get $lut packed $p]] }
    return $out
}

# A copy of the format 5 file of table T under NAME whose uncompressed
# payload went through SCRIPT (with the bytes in variable raw), header as is.
proc repacked {t name script} {
    set d [slurp $::file5($t) rb]
    set pos [string first "\npayload " $d]
    set eol [string first \n $d [expr {$pos + 1}]]
    set raw [zlib decompress [string range $d [expr {$eol + 1}] end]]
    eval $script
    set pay [zlib compress $raw 9]
    spit [file join $::out $name] "[string range $d 0 $pos]payload [string length $pay]\n$pay" wb
}

test codec-1 {format 4 files still read: the three format 4 tables give every parameter they hold} -body {
    lmap t $::tabs {
        set h [slurp [file join $::testdir cases format4 $t.lut] rb]
        list [regexp -line {^format apexgrid-lut 4$} $h] [llength [apexgrid::store::held_params [apexgrid::lut_get {*}$::id4($t)]]]
    }
} -result {{1 10} {1 10} {1 10}}

test codec-2 {format 5 round trip: every code read back equals the code written, on three tables holding gds <= 0 in deep cut-off and VDS = 0 rows} -body {
    lmap t $::tabs {
        set a [codes_of $::id4($t)]
        set b [codes_of $::id5($t)]
        set lut [apexgrid::lut_get {*}$::id4($t)]
        set vds [dict get [apexgrid::place::coords $lut] vds]
        set gds0 0
        foreach g [dict get $lut packed gds] { if {$g <= 0} { incr gds0 } }
        set ids0 0
        foreach v $vds x [dict get $lut packed id] { if {$v == 0 && $x == 0} { incr ids0 } }
        list [regexp -line {^format apexgrid-lut 5$} [slurp $::file5($t) rb]] \
            [expr {[dict keys $a] eq [dict keys $b]}] \
            [lmap p [dict keys $a] { if {[dict get $a $p] ne [dict get $b $p]} { set p } else continue }] \
            [expr {$t eq "sg13_hv_nmos_tt_m40" || $gds0 > 0}] [expr {$ids0 > 0}]
    }
} -result {{1 1 {} 1 1} {1 1 {} 1 1} {1 1 {} 1 1}}

test codec-3 {format 5 is smaller than format 4 by at least 10 % on each table (measured 21.1, 17.7 and 20.2 %)} -body {
    lmap t $::tabs { expr {$::bytes5($t) <= 0.90 * $::bytes4($t) && $::bytes5($t) == [file size $::file5($t)]} }
} -result {1 1 1}

test codec-4 {every predictor mode of every parameter inverts exactly (coder then decoder), guides from decoded codes} -body {
    set bad {}
    set done {}
    # every parameter of the HV table, and gmg of the LV one (gm its guide)
    foreach t {sg13_hv_pmos_ss_27 sg13_lv_pmos_ss_m40} only {{} {gm gmg}} {
        set lut [apexgrid::lut_get {*}$::id4($t)]
        set st [dict create]
        foreach p [apexgrid::store::held_params $lut] {
            dict set st $p [expr {$apexgrid::store::step * [lindex [dict get $apexgrid::store::file_units $p] 2 1]}]
        }
        set ctx [apexgrid::store::context5 $lut $st [expr {$apexgrid::query::k_over_q * ([dict get $lut temp] + 273.15)}]]
        foreach p $apexgrid::store::order5 {
            if {![dict exists $st $p] || ($only ne "" && $p ni $only)} continue
            set c [apexgrid::store::encode $p [dict get $lut packed $p]]
            if {$p eq "gm" && $only ne ""} { dict set ctx codes $p $c; continue }
            foreach m [dict get $apexgrid::store::modes5 $p] {
                set g [expr {[lindex $m 0] eq "planar" ? {} : [apexgrid::store::guide5 $p ctx]}]
                set res [apexgrid::store::predict5 1 $c $m [dict get $ctx nb] $g]
                set back [apexgrid::store::predict5 0 [apexgrid::store::rc_decode [apexgrid::store::rc_encode $res] [llength $c]] $m [dict get $ctx nb] $g]
                if {$back ne $c} { lappend bad [list $t $p $m] }
                lappend done $p
            }
            dict set ctx codes $p $c
        }
    }
    list $bad [expr {[lsort -unique $done] eq [lsort $apexgrid::store::order5]}]
} -result {{} 1}

test codec-5 {the sidecar: the header holds its SHA-256; without it the table reads (no prose, the hash kept); with it the prose comes back} -body {
    set t sg13_hv_nmos_tt_m40
    set alone [file join $::out alone.lut]
    file copy -force $::file5($t) $alone
    set a [apexgrid::lut_get {*}[read_lut -file $alone -device alone]]
    set b [apexgrid::lut_get {*}$::id5($t)]
    set c [apexgrid::lut_get {*}$::id4($t)]
    list [dict exists $a model_files] [expr {[dict get $a provenance] eq [apexgrid::cache::sha256_bytes [slurp $::file5($t).prov rb]]}] \
        [expr {[dict get $b model_files] eq [dict get $c model_files]}] [expr {[dict get $b corner_lib] eq [dict get $c corner_lib]}] \
        [expr {[dict get $b constraint provenance] eq [dict get $c constraint provenance]}] [dict exists $b lbreak_provenance]
} -cleanup {
    file delete [file join $::out alone.lut]
} -result {0 1 1 1 1 1}

test codec-6 {a sidecar whose SHA-256 is not the header's is refused: 540 names both files and hashes; one byte changed is enough} -setup {
    set t sg13_lv_pmos_ss_m40
    set f [file join $::out side.lut]
    file copy -force $::file5($t) $f
    set s [slurp $::file5($t).prov rb]
    spit $f.prov [string replace $s end-1 end-1 [expr {[string index $s end-1] eq "x" ? "y" : "x"}]] wb
} -body {
    read_lut -file $f -device side
} -cleanup {
    file delete $f $f.prov
} -returnCodes error -match glob -result {APEXGRID-540: read_lut -file */side.lut: its provenance sidecar */side.lut.prov has SHA-256 * where the header says *}

test codec-7 {a table read without its sidecar and written again keeps the hash; a stale sidecar at the target goes, a matching one stays} -body {
    set t sg13_hv_pmos_ss_27
    set alone [file join $::out alone7.lut]
    file copy -force $::file5($t) $alone
    read_lut -file $alone -device alone7
    set again [file join $::out again7.lut]
    spit $again.prov "stale\n" wb
    write_lut alone7 -corner ss -temp 27 -file $again
    set gone [file exists $again.prov]
    # the same write step with the sidecar that matches the hash in place
    file copy -force $::file5($t).prov $again.prov
    apexgrid::store::sidecar_write $again "" [dict get [apexgrid::lut_get alone7 ss 27] provenance]
    set kept [file exists $again.prov]
    set lut [apexgrid::lut_get {*}[read_lut -file $again -device again7]]
    list $gone $kept [expr {[dict get $lut model_files] eq [dict get [apexgrid::lut_get {*}$::id4($t)] model_files]}]
} -cleanup {
    file delete -force $alone $again $again.prov
} -result {0 1 1}

test codec-8 {the place line: the placement dict written as it is and read back under place; absent for an unplaced table} -body {
    set t sg13_lv_pmos_ss_m40
    set lut [apexgrid::lut_get {*}$::id4($t)]
    set place [dict create vgs [dict create lam 0.5 width 0.25 vds_vt 0.3 vt [lrepeat 40 0.45]]]
    dict set lut place $place
    define_device placed -model sg13_lv_pmos -wref 1e-6
    set apexgrid::luts([list placed ss -40]) $lut
    set f [file join $::out placed.lut]
    write_lut placed -corner ss -temp -40 -file $f
    set back [apexgrid::lut_get {*}[read_lut -file $f -device placed5]]
    list [expr {[dict get $back place] eq $place}] [regexp -line {^place } [slurp $f rb]] \
        [dict exists [apexgrid::lut_get {*}$::id5($t)] place] [regexp -line {^place } [slurp $::file5($t) rb]]
} -cleanup {
    file delete -force [file join $::out placed.lut] [file join $::out placed.lut.prov]
} -result {1 1 0 0}

test codec-9 {a damaged format 5 payload is a numbered error: cut short 503, a block byte changed 541 or 503, another codes_crc32 541, an unknown predictor 503} -body {
    set t sg13_hv_nmos_tt_m40
    set d [slurp $::file5($t) rb]
    set got {}
    spit [file join $::out cut.lut] [string range $d 0 end-10] wb
    lappend got [errcode { read_lut -file [file join $::out cut.lut] -device bad }]
    # a byte in the middle of the gm block (the fifth) changed
    repacked $t flip.lut {
        regexp -line {^rows (\d+)$} $d -> rows
        set p [expr {4 * $rows}]
        foreach k {1 2 3 4} { binary scan $raw @${p}i n; incr p [expr {4 + $n}] }
        binary scan $raw @${p}i n
        set at [expr {$p + 4 + $n / 2}]
        binary scan $raw @${at}cu b
        set raw [string replace $raw $at $at [binary format c [expr {$b ^ 0x5a}]]]
    }
    lappend got [lindex [errcode { read_lut -file [file join $::out flip.lut] -device bad }] 1]
    regexp -line {^codes_crc32 (\d+)$} $d -> crc
    spit [file join $::out crc.lut] [string map [list "\ncodes_crc32 $crc\n" "\ncodes_crc32 [expr {$crc ^ 1}]\n"] $d] wb
    lappend got [errcode { read_lut -file [file join $::out crc.lut] -device bad }]
    spit [file join $::out pred.lut] [string map {"gm {guide l}" "gm {guide x}"} $d] wb
    lappend got [errcode { read_lut -file [file join $::out pred.lut] -device bad }]
    lreplace $got 1 1 [expr {[lindex $got 1] in {541 503}}]
} -cleanup {
    foreach f {cut flip crc pred} { file delete [file join $::out $f.lut] }
} -result {{APEXGRID 503} 1 {APEXGRID 541} {APEXGRID 503}}

file delete -force $::out
cleanupTests
