# Mismatch layer (issue 7): the kit's local-mismatch statistics read at run
# time, per-transistor parameter shifts carried into the characterised
# device and into the transistor netlist, the Pelgrom-style sigma of a
# held victim's glitch peak (glitch_sigma) and its Monte Carlo reference.
#
# How the kit's statistics are read (nothing is copied from the kit):
#  - cornerMOS<fam>.lib: section mos_<corner>_mismatch; its .param lines are
#    checked equal to those of mos_<corner> (the corner itself) and its
#    .include lines name the sigma file (the one holding .param ..._mm) and
#    the model file (the one holding the .subckt with agauss).
#  - In the model file every 'agauss(NOMINAL, SIGMA, SEL)' on an instance
#    parameter of a MOS subcircuit: NOMINAL and SIGMA are kept as text per
#    parameter, checked identical in every .if branch. The parameter is named
#    by the _mm name its SIGMA uses (sg13g2_lv_nmos_delvto_mm -> delvto).
#    ngspice's agauss(nom, abs, n) draws nom + abs/n * N(0,1); SEL is 1 when
#    mm_ok = 1 (the default), so SIGMA is one standard deviation.
#  - SIGMA is evaluated here with the _mm values and the subcircuit's own
#    names (w, l, m) put in: e.g. delvto_mm/sqrt(m*l*w*1e12), W the total
#    width over the fingers, in metres.
#  - A derived copy of those subcircuits (renamed <model>_mm, written under
#    the cache folder, outside the repository) replaces each agauss by
#    'NOMINAL + mm_<param>' with mm_<param> an instance parameter (default 0):
#    a shift (an absolute value: V for delvto, m for dw, dl, the factor for
#    factuo) enters the PSP instance exactly where the kit's draw enters.

namespace eval apexgrid::mismatch {
    variable stats [dict create]
    # Monte Carlo: fixed seed, samples per holder x state x temperature.
    variable seed 20250607
    variable samples 100
    # The representative network of the report (one per holder x state x
    # temperature): Cc = Cload = 20 fF, no wire, 200 ps aggressor (10-90 %).
    variable network {cc 20e-15 cload 20e-15 rwire 0 slew 200e-12}
    # Transient settings of the Monte Carlo deck: reltol finer than
    # ngspice's default (the sample sigma is a few mV of a 0.01-0.4 V peak),
    # max step = aggressor ramp / tran_hshare, stop tran_after past the ramp
    # (the peak lies within 0.25 ns of the ramp's end).
    variable tran_reltol 1e-5
    variable tran_hshare 50.0
    variable tran_after 1.5e-9
}

apexgrid::msg_def 870 mismatch "kit mismatch library %s: %s"
apexgrid::msg_def 871 mismatch "corner %s of %s has no mismatch section %s in %s"
apexgrid::msg_def 872 mismatch "%s: mismatch parameter '%s' is not one of the kit's (%s)"
apexgrid::msg_def 873 mismatch "%s: option %s: %s"
apexgrid::msg_def 874 mismatch "cell %s: transistor %s of the kit's CDL %s"
apexgrid::msg_def 875 mismatch "Monte Carlo sample %s of %s: %s"
apexgrid::msg_def 876 mismatch "sigma expression '%s' of %s: %s"
apexgrid::msg_def 877 mismatch "write_lut: device %s carries mismatch shifts (%s); the table file has no field for them, so it is not written"

proc apexgrid::mismatch::readfile {path} {
    if {[catch {open $path} f]} { ::apexgrid::err 501 $path $f }
    set t [read $f]
    close $f
    return $t
}

# Lines of section NAME (.LIB NAME ... .ENDL NAME) of corner file TEXT, "" if absent.
proc apexgrid::mismatch::section {text name} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {!$in && [regexp -nocase "^\\.lib\\s+$name\\s*\$" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.endl\M} $l]} { return $out }
        if {$in} { lappend out $l }
    }
    return ""
}

# .param NAME = VALUE lines of LINES (a list) as a dict (values as text).
proc apexgrid::mismatch::params_of {lines} {
    set d [dict create]
    foreach l $lines {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $l -> n v]} { dict set d $n $v }
    }
    return $d
}

# Statistics of MODEL's family at CORNER, read from the kit (cached per
# corner file): dict with
#   corner_lib section sigma_file model_file: the files and section read,
#   values: the _mm parameters {name value},
#   params: {PARAM {key INSTKEY nominal TEXT sigma TEXT}} for each agauss of
#           MODEL's subcircuit, PARAM named by its _mm name,
#   subckt: MODEL's subcircuit text from the model file.
proc apexgrid::mismatch::kit_stats {model corner} {
    variable stats
    ::apexgrid::kit::device $model
    set key [list $model $corner]
    if {[dict exists $stats $key]} { return [dict get $stats $key] }
    set dir [::apexgrid::kit::ngspice_dir]
    set clib [file join $dir [::apexgrid::kit::device $model corner_lib]]
    set ctext [readfile $clib]
    set secname mos_${corner}_mismatch
    set sec [section $ctext $secname]
    if {$sec eq ""} { ::apexgrid::err 871 $corner $model $secname [file tail $clib] }
    set plain [section $ctext mos_$corner]
    if {$plain eq ""} { ::apexgrid::err 871 $corner $model mos_$corner [file tail $clib] }
    # the corner parameters of the mismatch section are those of the corner
    set a [params_of $sec]
    set b [params_of $plain]
    if {[dict size $a] == 0} { ::apexgrid::err 870 [file tail $clib] "section $secname sets no .param" }
    dict for {n v} $a {
        if {![dict exists $b $n] || [dict get $b $n] != $v} {
            ::apexgrid::err 870 [file tail $clib] "section $secname sets $n = $v where mos_$corner sets [expr {[dict exists $b $n] ? [dict get $b $n] : {nothing}}]"
        }
    }
    set incs {}
    foreach l $sec {
        if {[regexp -nocase {^\.include\s+(\S+)} $l -> f]} { lappend incs [file join [file dirname $clib] [string trim $f {"'}]] }
    }
    set sigma_file ""
    set model_file ""
    set values [dict create]
    foreach f $incs {
        set t [readfile $f]
        if {[regexp -nocase {\n\s*\.subckt\s} "\n$t"]} {
            set model_file $f
            set mtext $t
        } else {
            set pv [params_of [lmap l [split $t \n] { string trim $l }]]
            if {[llength [lsearch -all -glob [dict keys $pv] *_mm]]} {
                set sigma_file $f
                dict for {n v} $pv {
                    if {![string is double -strict $v]} { ::apexgrid::err 870 [file tail $f] ".param $n = $v is not a number" }
                    dict set values $n [expr {double($v)}]
                }
            }
        }
    }
    if {$sigma_file eq "" || $model_file eq ""} {
        ::apexgrid::err 870 [file tail $clib] "section $secname does not include both a _mm parameter file and a model file (includes: [lmap f $incs {file tail $f}])"
    }
    # MODEL's subcircuit in the model file
    set sub [subckt_text $mtext $model]
    if {$sub eq ""} { ::apexgrid::err 870 [file tail $model_file] "no .subckt $model" }
    set params [dict create]
    foreach {m k nom sig sel} [regexp -all -inline {(\w+)\s*=\s*'agauss\(([^,]+),([^,]+),\s*(\([^()]*\)|[^)]*)\)'} $sub] {
        set nom [string trim $nom]
        set sig [string trim $sig]
        if {![regexp {(\w+)_mm\M} $sig -> mmname]} { ::apexgrid::err 870 [file tail $model_file] "agauss of $k in $model has no _mm sigma: $sig" }
        # sg13g2_lv_nmos_delvto -> delvto
        set p [lindex [split $mmname _] end]
        set entry [dict create key $k nominal $nom sigma $sig]
        if {[dict exists $params $p] && [dict get $params $p] ne $entry} {
            ::apexgrid::err 870 [file tail $model_file] "agauss of $p in $model differs between branches: [dict get $params $p] / $entry"
        }
        dict set params $p $entry
    }
    if {[dict size $params] == 0} { ::apexgrid::err 870 [file tail $model_file] "no agauss in .subckt $model" }
    set out [dict create corner_lib $clib section $secname sigma_file $sigma_file model_file $model_file \
        values $values params [dict create {*}[lsort -stride 2 -index 0 $params]] subckt $sub]
    dict set stats $key $out
    return $out
}

# Text of .subckt NAME ... .ends in TEXT ("" when absent).
proc apexgrid::mismatch::subckt_text {text name} {
    if {![regexp -nocase -indices "(^|\\n)\\s*\\.subckt\\s+$name\\s" $text r]} { return "" }
    set s [lindex $r 0]
    if {![regexp -nocase -indices -start $s {\n\s*\.ends\M[^\n]*} $text e]} { return "" }
    string range $text $s [lindex $e 1]
}

# Names of the mismatch parameters of MODEL at CORNER (sorted).
proc apexgrid::mismatch::param_names {model corner} {
    dict keys [dict get [kit_stats $model $corner] params]
}

# One standard deviation of parameter P of MODEL at W (total), L (m), M:
# the kit's SIGMA text evaluated with the _mm values and w, l, m put in.
proc apexgrid::mismatch::sigma {model corner p w l {m 1}} {
    set st [kit_stats $model $corner]
    if {![dict exists $st params $p]} { ::apexgrid::err 872 $model $p [join [dict keys [dict get $st params]] ", "] }
    set text [dict get $st params $p sigma]
    set names [dict merge [dict get $st values] [dict create w $w l $l m $m]]
    set s [eval_expr $text $names "$model $p"]
    if {[fault] eq "sigma_wl"} {
        # planted fault: the area factor applied the wrong way round
        if {[string match *sqrt* $text]} { set s [expr {$s * ($m * $l * $w * 1e12)}] }
    }
    return $s
}

# Evaluate SPICE expression TEXT with NAMES (dict name -> number) in Tcl's
# expr: only numbers, the given names, + - * / ( ) , and sqrt/abs/exp/log/
# min/max/pow are accepted.
proc apexgrid::mismatch::eval_expr {text names what} {
    set out ""
    set rest $text
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} continue
        if {[regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(.*)$} $rest -> num rest]} {
            append out $num
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)$} $rest -> id rest]} {
            if {[dict exists $names $id]} {
                append out "double([dict get $names $id])"
            } elseif {$id in {sqrt abs exp log min max pow} && [string index [string trimleft $rest] 0] eq "("} {
                append out $id
            } else {
                ::apexgrid::err 876 $text $what "unknown name '$id'"
            }
        } elseif {[regexp {^([-+*/(),])(.*)$} $rest -> op rest]} {
            append out $op
        } else {
            ::apexgrid::err 876 $text $what "cannot read '$rest'"
        }
    }
    if {[catch {expr $out} v]} { ::apexgrid::err 876 $text $what $v }
    return $v
}

# Planted fault for the tests ($APEXGRID_MISMATCH_FAULT): sigma_wl multiplies
# an area-scaled sigma by W L (um^2) instead of dividing by its root.
proc apexgrid::mismatch::fault {} {
    expr {[info exists ::env(APEXGRID_MISMATCH_FAULT)] ? $::env(APEXGRID_MISMATCH_FAULT) : ""}
}

# The derived subcircuit library of MODEL's family at CORNER (path): the
# kit's mismatch subcircuits of the family renamed <model>_mm, each agauss
# replaced by NOMINAL + mm_<param>, the parameter file included by absolute
# path. Written once under the cache folder, named by the hash of its text.
proc apexgrid::mismatch::derived_lib {model corner} {
    set st [kit_stats $model $corner]
    set mtext [readfile [dict get $st model_file]]
    set parts {}
    foreach other [::apexgrid::kit::models] {
        if {[::apexgrid::kit::device $other corner_lib] ne [::apexgrid::kit::device $model corner_lib]} continue
        set sub [subckt_text $mtext $other]
        if {$sub eq "" || ![string match *agauss* $sub]} continue
        set ost [kit_stats $other $corner]
        set decl {}
        dict for {p e} [dict get $ost params] { lappend decl "mm_$p=0" }
        # rename and declare the shift parameters (a continuation line)
        set sub [regsub -nocase "(\\.subckt\\s+)${other}(\\s\[^\\n\]*)" $sub "\\1${other}_mm\\2\n+ [join $decl]"]
        dict for {p e} [dict get $ost params] {
            set re "\\m([dict get $e key]\\s*=\\s*')agauss\\(\[^,\]+,\[^,\]*\\w+_${p}_mm\[^,\]*,\\s*(\\(\[^()\]*\\)|\[^)\]*)\\)'"
            set sub [regsub -all $re $sub "\\1([dict get $e nominal])+mm_$p'"]
        }
        if {[string match *agauss* $sub]} { ::apexgrid::err 870 [file tail [dict get $st model_file]] "an agauss of $other was not rewritten" }
        set sub [regsub -all -nocase {(\.include\s+)(\S+)} $sub "\\1[file dirname [dict get $st model_file]]/\\2"]
        lappend parts $sub
    }
    set text "* apexgrid: derived at run time from [file tail [dict get $st model_file]]\n* (each agauss replaced by nominal + mm_<param>, an instance parameter)\n[join $parts \n\n]\n"
    set h [string range [::apexgrid::cache::sha256_text $text] 0 15]
    set dir [file join [::apexgrid::cache::dir] mismatch]
    set path [file join $dir mm_${h}.lib]
    if {![file exists $path]} {
        file mkdir $dir
        set tmp $path.tmp[pid]
        set f [open $tmp w]
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $path
    }
    return $path
}

# Instance text of shift dict SHIFT: " mm_delvto=... mm_dw=...".
proc apexgrid::mismatch::instance_params {shift} {
    set out ""
    foreach p [lsort [dict keys $shift]] { append out [format " mm_%s=%.9g" $p [dict get $shift $p]] }
    return $out
}

# Check shift dict SHIFT of MODEL for command CMD: kit parameter names, numbers.
proc apexgrid::mismatch::check_shift {cmd model shift} {
    if {[catch {dict size $shift}]} { ::apexgrid::err 104 $cmd -shift "a dict {PARAM VALUE ..}" $shift }
    set names [param_names $model tt]
    dict for {p v} $shift {
        if {$p ni $names} { ::apexgrid::err 872 $model $p [join $names ", "] }
        ::apexgrid::check_float $cmd "-shift $p" $v
    }
    return [dict create {*}[lsort -stride 2 -index 0 $shift]]
}

# ---------------------------------------------------------------------------
# Random draws: splitmix64 (integer arithmetic, the same on every platform)
# and Box-Muller. A stream per (seed, cell, sample).

proc apexgrid::mismatch::stream {seed args} {
    set s [expr {$seed & 0xFFFFFFFFFFFFFFFF}]
    foreach ch [split [join $args /] ""] {
        scan $ch %c c
        set s [expr {(($s ^ $c) * 0x100000001B3) & 0xFFFFFFFFFFFFFFFF}]
    }
    return [list $s {}]
}

proc apexgrid::mismatch::next64 {var} {
    upvar 1 $var st
    set s [expr {([lindex $st 0] + 0x9E3779B97F4A7C15) & 0xFFFFFFFFFFFFFFFF}]
    lset st 0 $s
    set z $s
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF}]
    expr {$z ^ ($z >> 31)}
}

# Uniform in (0, 1) from the top 53 bits.
proc apexgrid::mismatch::uniform {var} {
    upvar 1 $var st
    expr {(([next64 st] >> 11) + 0.5) / 9007199254740992.0}
}

# Standard normal (Box-Muller, both values used in turn).
proc apexgrid::mismatch::normal {var} {
    upvar 1 $var st
    if {[lindex $st 1] ne ""} {
        set z [lindex $st 1]
        lset st 1 {}
        return $z
    }
    set u1 [uniform st]
    set u2 [uniform st]
    set r [expr {sqrt(-2.0 * log($u1))}]
    set a [expr {2.0 * acos(-1) * $u2}]
    lset st 1 [expr {$r * sin($a)}]
    expr {$r * cos($a)}
}

# Standard-normal draws of sample K of CELL: dict DEVICE {PARAM z ..}, devices
# in the kit CDL's order, parameters sorted; the stream depends on the seed,
# the cell and K only (the same draws at every state and temperature).
proc apexgrid::mismatch::draws {cell k {seedv ""}} {
    if {$seedv eq ""} { set seedv $::apexgrid::mismatch::seed }
    set st [stream $seedv $cell $k]
    set out [dict create]
    foreach d [dict get [::apexgrid::cells::subckt $cell] devices] {
        foreach p [param_names [dict get $d model] tt] {
            dict set out [dict get $d name] $p [normal st]
        }
    }
    return $out
}

# Absolute shifts of draws Z (dict DEVICE {PARAM z}) for CELL at CORNER:
# z times the kit's sigma at the transistor's W, L, m.
proc apexgrid::mismatch::shifts_of {cell corner z} {
    set out [dict create]
    foreach d [dict get [::apexgrid::cells::subckt $cell] devices] {
        set n [dict get $d name]
        if {![dict exists $z $n]} continue
        dict for {p zv} [dict get $z $n] {
            dict set out $n $p [expr {$zv * [sigma [dict get $d model] $corner $p [dict get $d w] [dict get $d l] [dict get $d m]]}]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Statistics: chi-square quantiles (regularised lower incomplete gamma by its
# series / continued fraction, then bisection) and the sample sigma's CI.

# ln Gamma(x), x > 0 (Lanczos, g = 7, nine terms; ~1e-15 relative).
proc apexgrid::mismatch::lgamma {x} {
    set c {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    set x [expr {$x - 1.0}]
    set a [lindex $c 0]
    set t [expr {$x + 7.5}]
    for {set i 1} {$i < 9} {incr i} { set a [expr {$a + [lindex $c $i] / ($x + $i)}] }
    expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($a)}
}

proc apexgrid::mismatch::gammp {a x} {
    if {$x <= 0} { return 0.0 }
    set gln [lgamma $a]
    if {$x < $a + 1} {
        set ap $a
        set sum [expr {1.0 / $a}]
        set del $sum
        for {set n 0} {$n < 1000} {incr n} {
            set ap [expr {$ap + 1}]
            set del [expr {$del * $x / $ap}]
            set sum [expr {$sum + $del}]
            if {abs($del) < abs($sum) * 1e-15} break
        }
        return [expr {$sum * exp(-$x + $a * log($x) - $gln)}]
    }
    set b [expr {$x + 1 - $a}]
    set c 1e300
    set d [expr {1.0 / $b}]
    set h $d
    for {set i 1} {$i < 1000} {incr i} {
        set an [expr {-$i * ($i - $a)}]
        set b [expr {$b + 2}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < 1e-300} { set d 1e-300 }
        set c [expr {$b + $an / $c}]
        if {abs($c) < 1e-300} { set c 1e-300 }
        set d [expr {1.0 / $d}]
        set del [expr {$d * $c}]
        set h [expr {$h * $del}]
        if {abs($del - 1) < 1e-15} break
    }
    return [expr {1.0 - exp(-$x + $a * log($x) - $gln) * $h}]
}

# Quantile P of the chi-square distribution with DF degrees of freedom.
proc apexgrid::mismatch::chi2_quantile {p df} {
    set lo 0.0
    set hi [expr {$df + 20.0 * sqrt(2.0 * $df) + 50}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[gammp [expr {$df / 2.0}] [expr {$mid / 2.0}]] < $p} { set lo $mid } else { set hi $mid }
    }
    expr {0.5 * ($lo + $hi)}
}

# Sample mean, standard deviation (n-1) and the two-sided CONF confidence
# interval of sigma from chi-square with n-1 degrees of freedom.
proc apexgrid::mismatch::sample_stats {xs {conf 0.95}} {
    set n [llength $xs]
    set mean [expr {[::tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set s [expr {sqrt($ss / ($n - 1))}]
    set a [expr {(1 - $conf) / 2}]
    set df [expr {$n - 1}]
    set lo [expr {$s * sqrt($df / [chi2_quantile [expr {1 - $a}] $df])}]
    set hi [expr {$s * sqrt($df / [chi2_quantile $a $df])}]
    dict create n $n mean $mean sigma $s ci [list $lo $hi]
}

# ---------------------------------------------------------------------------
# The Pelgrom-style sum through glitch_estimate.

# Run SCRIPT (in the caller) with the per-transistor shifts SHIFT (dict
# DEVICE {PARAM VALUE}) applied to CELL's holder model.
proc apexgrid::mismatch::with_shifts {cell shift script} {
    set old $::apexgrid::glitch::shifts
    dict set ::apexgrid::glitch::shifts $cell $shift
    if {![dict size $shift]} { dict unset ::apexgrid::glitch::shifts $cell }
    try {
        uplevel 1 $script
    } finally {
        set ::apexgrid::glitch::shifts $old
    }
}

apexgrid::define_cmd_args glitch_sigma {-holder CELL -state low|high -cc C -cload C -slew T -corner C -temp T
    ?-rwire R? ?-vdd V? ?-step K? ?-params {delvto dl dw factuo}? ?-devices {NAME ..}?}

# Sigma of the glitch peak of a held victim from the kit's local mismatch:
# sigma^2 = sum over transistors i and parameters p of (dPeak/dp_ip *
# sigma_ip)^2 (../shared/seeds/002, equations (1)-(2)); each derivative by a
# central difference of glitch_estimate at +-K sigma_ip (-step K, default 1),
# the shift entering the characterised transistor. Returns dict peak (V,
# nominal), sigma (V), step, terms {{device param sigma_param dpeak contrib} ..}
# (dpeak in V per unit of the parameter, contrib = dpeak * sigma_param).
proc apexgrid::glitch_sigma {args} {
    parse_key_args glitch_sigma args keys {-holder -state -cc -cload -slew -corner -temp -rwire -vdd -step -params -devices} flags {}
    check_no_positional glitch_sigma $args
    check_required glitch_sigma keys {-holder -state -cc -cload -slew -corner -temp}
    set c [glitch::case_from_keys glitch_sigma keys]
    set cell [dict get $c holder]
    set corner [dict get $c corner]
    set step [expr {[info exists keys(-step)] ? [check_float glitch_sigma -step $keys(-step) 0.01 3] : 1.0}]
    set devs [dict get [cells::subckt $cell] devices]
    set names [lmap d $devs { dict get $d name }]
    if {[info exists keys(-devices)]} {
        foreach n $keys(-devices) {
            if {$n ni $names} { err 873 glitch_sigma -devices "$n is not a transistor of $cell ([join $names ", "])" }
        }
        set devs [lmap d $devs { expr {[dict get $d name] in $keys(-devices) ? $d : [continue]} }]
    }
    foreach d $devs { mismatch::kit_stats [dict get $d model] $corner }
    set opts [list -holder $cell -state [dict get $c state] -cc [dict get $c cc] -cload [dict get $c cload] \
        -slew [dict get $c slew] -corner $corner -temp [dict get $c temp] -rwire [dict get $c rwire] -vdd [dict get $c vdd]]
    set peak [dict get [mismatch::with_shifts $cell {} { glitch_estimate {*}$opts }] peak]
    set terms {}
    set sum 0.0
    foreach d $devs {
        set model [dict get $d model]
        set plist [mismatch::param_names $model $corner]
        if {[info exists keys(-params)]} {
            foreach p $keys(-params) { if {$p ni $plist} { err 872 $model $p [join $plist ", "] } }
            set plist $keys(-params)
        }
        foreach p $plist {
            set s [mismatch::sigma $model $corner $p [dict get $d w] [dict get $d l] [dict get $d m]]
            set h [expr {$step * $s}]
            set pk {}
            foreach sg {1 -1} {
                set sh [dict create [dict get $d name] [dict create $p [expr {$sg * $h}]]]
                lappend pk [dict get [mismatch::with_shifts $cell $sh { glitch_estimate {*}$opts }] peak]
            }
            set dp [expr {([lindex $pk 0] - [lindex $pk 1]) / (2.0 * $h)}]
            set contrib [expr {$dp * $s}]
            set sum [expr {$sum + $contrib * $contrib}]
            lappend terms [dict create device [dict get $d name] param $p sigma_param $s dpeak $dp contrib $contrib \
                peak_plus [lindex $pk 0] peak_minus [lindex $pk 1]]
        }
    }
    dict create peak $peak sigma [expr {sqrt($sum)}] step $step terms $terms
}

# ---------------------------------------------------------------------------
# The Monte Carlo reference: the kit's transistor netlist of CELL with each
# transistor on the derived subcircuit carrying its sample's shifts, one
# deck (and one ngspice run) per sample.

# The kit netlist's subcircuit of CELL with its transistor lines: dict pins,
# lines {{name rest} ..} (rest: nodes, model and parameters as written).
proc apexgrid::mismatch::cell_netlist {cell} {
    set text [readfile [::apexgrid::glitchref::cellnet]]
    set sub [subckt_text $text $cell]
    if {$sub eq ""} { ::apexgrid::err 209 $cell [file tail [::apexgrid::glitchref::cellnet]] }
    set lines [split $sub \n]
    set pins [lrange [string trim [lsearch -inline -regexp $lines {(?i)^\s*\.subckt}]] 2 end]
    set devs {}
    foreach l $lines {
        if {[regexp {^\s*X(\S+)\s+(.*)$} $l -> n rest]} { lappend devs [list $n $rest] }
    }
    dict create pins $pins devices $devs
}

# The cell's subcircuit renamed NEW, each transistor on <model>_mm with the
# shifts of SHIFT (dict CDLNAME {PARAM VALUE}); the CDL's M<x> is the
# netlist's X<x>, checked to have the same model, W, L and ng.
proc apexgrid::mismatch::shifted_subckt {cell new shift} {
    set net [cell_netlist $cell]
    set cdl [dict get [::apexgrid::cells::subckt $cell] devices]
    set out [list ".subckt $new [dict get $net pins]"]
    set seen {}
    foreach dv [dict get $net devices] {
        lassign $dv n rest
        set cd [lsearch -inline -index 1 -exact [lmap d $cdl { list $d [dict get $d name] }] M$n]
        if {$cd eq ""} { ::apexgrid::err 874 $cell M$n "has no X$n in the transistor netlist" }
        set cd [lindex $cd 0]
        set toks [regexp -all -inline {\S+} $rest]
        set model [lindex $toks 4]
        set kv [dict create]
        foreach t [lrange $toks 5 end] { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set kv $k $v } }
        if {$model ne [dict get $cd model]
            || abs([::apexgrid::cells::number [dict get $kv w]] / [dict get $cd w] - 1) > 1e-6
            || abs([::apexgrid::cells::number [dict get $kv l]] / [dict get $cd l] - 1) > 1e-6
            || [dict get $kv ng] != [dict get $cd ng]} {
            ::apexgrid::err 874 $cell M$n "differs from X$n of the transistor netlist ($rest)"
        }
        set sh [expr {[dict exists $shift M$n] ? [dict get $shift M$n] : {}}]
        set toks [lreplace $toks 4 4 ${model}_mm]
        lappend out "X$n [join $toks][instance_params $sh]"
        lappend seen M$n
    }
    foreach d $cdl {
        if {[dict get $d name] ni $seen} { ::apexgrid::err 874 $cell [dict get $d name] "is not in the transistor netlist" }
    }
    lappend out ".ends $new"
    join $out \n
}

# Deck of one held case C (glitch::case_from_keys) with shifts SHIFT: the
# glitchref network, one transient. Returns dict deck job model_files.
proc apexgrid::mismatch::mc_deck {c shift tag} {
    variable tran_reltol
    variable tran_hshare
    set cell [dict get $c holder]
    set vdd [dict get $c vdd]
    set corner [dict get $c corner]
    set h [::apexgrid::glitch::holder $cell [dict get $c state]]
    set sub [::apexgrid::cells::subckt $cell]
    lassign [::apexgrid::glitchref::pin_map $sub $h] pins ins
    set inputs [lmap p $ins {
        format "Vin_%s in_%s 0 %s" $p $p [::apexgrid::glitchref::si [expr {[dict get $h held $p] ? $vdd : 0.0}]]
    }]
    set S [dict create vdd $vdd mode none]
    set P [::apexgrid::glitch::params $S $c]
    set si ::apexgrid::glitchref::si
    set lv [expr {[dict get $c state] eq "high" ? $vdd : 0.0}]
    set ns [list "v(y)=[$si $lv]" "v(w)=[$si $lv]"]
    set saves {v(w)}
    if {[dict get $h internal] ne ""} {
        lappend ns "v(x1.[dict get $h internal])=[$si [expr {[dict get $h internal_level] ? $vdd : 0.0}]]"
    }
    set models [lsort -unique [lmap d [dict get $sub devices] { dict get $d model }]]
    set incs [lsort -unique [lmap m $models { derived_lib $m $corner }]]
    set hmax [expr {[dict get $P tra] / $tran_hshare}]
    set tstop [expr {[dict get $P ta] + [dict get $P tra] + $::apexgrid::mismatch::tran_after}]
    set map [dict create JOB $tag CELL $cell SECTION mos_$corner TEMP [dict get $c temp] \
        CORNERLIB [file tail [::apexgrid::kit::device [lindex $models 0] corner_lib]] \
        INCLUDES [join [lmap f $incs { string cat ".include " $f }] \n] \
        SUBCKT [shifted_subckt $cell ${cell}_mm $shift] NODESET [list .nodeset {*}$ns] VDD [$si $vdd] \
        INPUTS [join $inputs \n] PINS [join $pins] MMCELL ${cell}_mm \
        RW [$si [expr {max([dict get $c rwire], 1e-3)}]] CC [$si [expr {max([dict get $c cc], 1e-21)}]] \
        CL [$si [expr {max([dict get $c cload], 1e-21)}]] \
        VA "PULSE([$si [dict get $P va0]] [$si [dict get $P va1]] [$si [dict get $P ta]] [$si [dict get $P tra]] [$si [dict get $P tra]] 1 2)" \
        RELTOL [$si $tran_reltol] TSTEP [$si $hmax] TSTOP [$si $tstop] TMAX [$si $hmax] SAVES [join $saves]]
    set mfiles {}
    foreach m $models {
        foreach f [concat [::apexgrid::kit::model_files $m] [list [dict get [kit_stats $m $corner] model_file]]] { lappend mfiles $f }
    }
    lappend mfiles [::apexgrid::glitchref::cellnet] [::apexgrid::kit::spiceinit]
    dict create deck [::apexgrid::ngspice::render mismatch_tran.sp $map] job $tag model_files [lsort -unique $mfiles] P $P
}

# Peak of the held case C in the transistor transient with SHIFT (cached by
# deck hash like every job); returns dict peak, the figures and the deck key.
proc apexgrid::mismatch::tran_peak {c shift tag} {
    set d [mc_deck $c $shift $tag]
    lassign [::apexgrid::sweep::run_cached $tag [dict get $d deck] [dict get $d model_files] {case.raw} 0] dir key hit
    set r [::apexgrid::ngspice::raw_columns $tag [file join $dir case.raw]]
    if {[llength [dict get $r nonfinite]]} { ::apexgrid::err 875 $tag "" "a non-finite value in case.raw" }
    lassign [dict get $r columns] T W
    set S [dict create vdd [dict get $c vdd] mode none]
    set m [::apexgrid::glitch::measure_glitch $T $W [dict get $c threshold]]
    # the deck stops tran_after past the ramp: the glitch must be over by then
    if {abs([lindex $W end] - [lindex $W 0]) > 0.1 * abs([dict get $m peak])} {
        ::apexgrid::err 875 $tag [dict get $c holder] "the victim has not recovered to within 10 % of the peak by [lindex $T end] s"
    }
    dict set m key $key
    dict set m hit $hit
    return $m
}

# Monte Carlo of the held case C: samples K0..K1-1, each its draws scaled by
# the kit's sigmas into one deck. Returns the list of peaks (V, signed).
proc apexgrid::mismatch::monte_carlo {c k0 k1} {
    set cell [dict get $c holder]
    set out {}
    for {set k $k0} {$k < $k1} {incr k} {
        set sh [shifts_of $cell [dict get $c corner] [draws $cell $k]]
        set tag [string map {. p - m} "mc_${cell}_[dict get $c state]_[dict get $c corner]_[dict get $c temp]_$k"]
        if {[catch {tran_peak $c $sh $tag} m opts]} {
            ::apexgrid::err 875 $k $cell $m
        }
        lappend out [dict get $m peak]
    }
    return $out
}

# ---------------------------------------------------------------------------
# The kit's own draws: N instances of MODEL (W total, L, ng) in the kit's
# mos_<corner>_mismatch section, agauss drawn by ngspice (its seed is not
# settable for agauss in batch runs, so this is a statistical check, not a
# reproducible one). Returns dict PARAM {mean sd n} of the drawn PSP instance
# values (w, l as drawn; the shift is the value less the nominal).
proc apexgrid::mismatch::kit_draws {model corner w l ng n} {
    set st [kit_stats $model $corner]
    set inner [::apexgrid::kit::device $model inner]
    set inst {}
    set vecs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend inst [format "XM%d 0 0 0 0 %s w=%.9g l=%.9g ng=%d" $i $model $w $l $ng]
        dict for {p e} [dict get $st params] { lappend vecs "@n.xm$i.$inner\[[dict get $e key]\]" }
    }
    set job [string map {. p - m} [format "kitdraws_%s_%s_w%.0fn_l%.0fn_ng%d_%d" $model $corner [expr {$w * 1e9}] [expr {$l * 1e9}] $ng $n]]
    set map [dict create JOB $job MODEL $model SECTION [dict get $st section] \
        CORNERLIB [file tail [dict get $st corner_lib]] INSTANCES [join $inst \n]]
    # ngspice's write takes a few hundred vectors at most: 200 a file
    set writes {}
    for {set i 0} {$i < [llength $vecs]} {incr i 200} {
        lappend writes "write draws_$i.raw [join [lrange $vecs $i [expr {$i + 199}]]]"
    }
    dict set map WRITES [join $writes \n]
    set dir [::apexgrid::ngspice::run $job [::apexgrid::ngspice::render mismatch_draws.sp $map]]
    set names {}
    set cols {}
    for {set i 0} {$i < [llength $vecs]} {incr i 200} {
        set r [::apexgrid::ngspice::raw_columns $job [file join $dir draws_$i.raw]]
        if {[llength [dict get $r nonfinite]]} { ::apexgrid::err 304 $job "" "" [dict get $r nonfinite] }
        lappend names {*}[dict get $r names]
        lappend cols {*}[dict get $r columns]
    }
    set out [dict create]
    dict for {p e} [dict get $st params] {
        set k [dict get $e key]
        set xs {}
        foreach nm $names col $cols {
            if {[string match -nocase "*\\\[$k\\\]" $nm]} { lappend xs [lindex $col 0] }
        }
        if {[llength $xs] != $n} { ::apexgrid::err 305 $job "draws.raw ($k: [llength $xs] of $n values)" }
        dict set out $p [sample_stats $xs]
    }
    file delete -force $dir
    return $out
}
