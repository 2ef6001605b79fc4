# Every ngspice run is one thread (issue 14, part 3). This ngspice is built
# with OpenMP and uses 2 threads unless the deck says otherwise. It reads
# num_threads when the circuit is first set up, at the first analysis, so
# each deck must open its .control block with `set num_threads=1`. The
# checks: every template in decks/; a planted template without the line;
# the one launcher, ngspice::run, which refuses such a deck before it starts
# ngspice; and every deck the code writes, captured on its way to ngspice
# (no ngspice runs in this file).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::testdir cases synthetic_surfaces.tcl]

set ::decks [file join $::repo decks]
set ::inv [synth::inv_surface low]

proc read_text {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# "" when deck TEXT (named NAME) opens its .control block with the line,
# else error 312's message.
proc thread_fault {name text} {
    if {[catch {apexgrid::ngspice::check_threads $name $text} msg]} { return $msg }
    return ""
}

# The templates in DIR that lack the line, by file name.
proc template_faults {dir} {
    set out {}
    foreach p [lsort [glob -directory $dir *.sp]] {
        if {[thread_fault [file tail $p] [read_text $p]] ne ""} { lappend out [file tail $p] }
    }
    return $out
}

# The template a rendered deck came from: the one whose first line (with its
# @KEY@ placeholders as wildcards) matches the deck's first line.
proc template_of {deck} {
    set first [lindex [split $deck \n] 0]
    foreach p [lsort [glob -directory $::decks *.sp]] {
        set pat [regsub -all {@[A-Z0-9_]+@} [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} [lindex [split [read_text $p] \n] 0]] *]
        if {[string match $pat $first]} { return [file tail $p] }
    }
    return "(no template: $first)"
}

test decks-1 {every template in decks/ opens its .control block with set num_threads=1} -body {
    list [expr {[llength [glob -directory $::decks *.sp]] >= 11}] [template_faults $::decks]
} -result {1 {}}

test decks-2 {planted: a template without the line, or with it after another command, is named} -setup {
    set dir [makeDirectory planted_decks]
    foreach p [glob -directory $::decks *.sp] { file copy -force $p $dir }
    set f [open [file join $dir mos_op.sp] w]
    puts -nonewline $f [string map {"set num_threads=1\n" ""} [read_text [file join $::decks mos_op.sp]]]
    close $f
    # glitch_replay.sp: the line moved after the first command of the block
    set t [read_text [file join $::decks glitch_replay.sp]]
    set f [open [file join $dir glitch_replay.sp] w]
    puts -nonewline $f [string map {"set num_threads=1\nset filetype=binary\n" "set filetype=binary\nset num_threads=1\n"} $t]
    close $f
} -body {
    template_faults $dir
} -cleanup {
    removeDirectory planted_decks
} -result {glitch_replay.sp mos_op.sp}

# A fake ngspice that leaves a marker when it is started at all.
proc fake_ngspice {} {
    set p [makeFile "#!/bin/sh\ntouch [file join [temporaryDirectory] ngspice_started]\nexit 0\n" fake_ngspice.sh]
    file attributes $p -permissions 0755
    return $p
}

test decks-3 {ngspice::run refuses a deck that is not one thread (312) before starting ngspice or making its folder} -setup {
    set ::env(APEXGRID_NGSPICE) [fake_ngspice]
    file delete [file join [temporaryDirectory] ngspice_started]
    set body "V1 a 0 1\nR1 a 0 1k\n"
} -body {
    set codes [list \
        [errcode { apexgrid::ngspice::run t_none "* no line\n$body.control\nop\n.endc\n.end\n" }] \
        [errcode { apexgrid::ngspice::run t_late "* after op\n$body.control\nop\nset num_threads=1\nop\n.endc\n.end\n" }] \
        [errcode { apexgrid::ngspice::run t_two "* two threads\n$body.control\nset num_threads=2\nop\n.endc\n.end\n" }] \
        [errcode { apexgrid::ngspice::run t_noctl "* no control block\n$body.op\n.end\n" }]]
    list $codes [file exists [file join [temporaryDirectory] ngspice_started]] \
        [llength [glob -nocomplain [file join [apexgrid::ngspice::scratch_root] t_*]]]
} -cleanup {
    unset ::env(APEXGRID_NGSPICE)
} -result {{{APEXGRID 312} {APEXGRID 312} {APEXGRID 312} {APEXGRID 312}} 0 0}

test decks-4 {the message names the job and what the block starts with} -body {
    apexgrid::ngspice::check_threads t_msg "* x\n.control\n* a comment\n\nop\n.endc\n.end\n"
} -returnCodes error -result {APEXGRID-312: job t_msg: the deck does not start its .control block with 'set num_threads=1' (its first command is 'op'); every ngspice run is one thread}

test decks-5 {a deck that opens with the line passes (comments and blank lines before it allowed)} -body {
    apexgrid::ngspice::check_threads t_ok "* x\n.control\n* one thread\n\nset num_threads=1\nop\n.endc\n.end\n"
} -result {}

# Every deck the code writes, captured: ngspice::run records the deck and
# stops its caller with an error, so no simulation runs. The cache is fresh,
# so no job is served from it. Each entry point is one of the launch paths
# of the library (lib/apexgrid/*.tcl calls ngspice::run in these places).
set ::captured {}
test decks-6 {every deck the code writes to ngspice is one thread, and together they use every template} -setup {
    set saved_cache $::env(APEXGRID_CACHE)
    set ::env(APEXGRID_CACHE) [file join [temporaryDirectory] decks_cache]
    rename ::apexgrid::ngspice::run ::apexgrid::ngspice::run_real
    proc ::apexgrid::ngspice::run {job deck {allow {}}} {
        lappend ::captured [list $job $deck]
        return -code error -errorcode {DECKS CAPTURED} "captured $job"
    }
    proc case_of {opts} { array set keys $opts; apexgrid::glitch::case_from_keys test keys }
    set design [file join $::testdir cases xtalk_path.v]
} -body {
    set calls {
        {define_device n -model sg13_lv_nmos -wref 1e-6
         define_grid n -vgs {0 0.6 1.2} -vds {0 0.6 1.2} -vsb {0 0.3} -l {0.13e-6 1e-6}
         char_lut n -corner tt -temp 27 -force}
        {define_device pp -model sg13_lv_nmos -wref 1e-6
         define_grid pp -vgs {0 0.6 1.2} -vds {0 0.6 1.2} -vsb {0 0.3} -l {0.13e-6 1e-6} -place vgs
         set g [apexgrid::device_get pp grid]
         set lay [apexgrid::igrid::layout $g [apexgrid::device_constraint pp] 1]
         set pax [dict get [apexgrid::place::prepare [dict create layout $lay grid $g temp 27 \
             place {vgs {lam 0.5 width 0.25 vds_vt 0.3 vt {0.4 0.4 0.4 0.4}}}]] pax]
         apexgrid::sweep::placed_run pp tt 27 [apexgrid::igrid::sweeps $lay] $pax 0 \
             [apexgrid::sweep::drain_steps $lay $g $pax 0 {} 0.0257] 1}
        {apexgrid::directop::run sg13_lv_nmos tt 27 1e-6 {{0.6 0.6 0 0.13e-6}}}
        {apexgrid::capcheck::run sg13_lv_nmos tt 27 1e-6 [apexgrid::capcheck::points sg13_lv_nmos 2 7 {0.13e-6}]}
        {define_device z -model npn13G2
         define_grid z -vbe {0.7 0.72} -vce {1.0 1.1} -nx 1
         char_lut z -corner typ -temp 27 -force}
        {apexgrid::bjt::ac_check npn13G2 typ 27 {{0.72 0.6 1}} {3e9}}
        {apexgrid::mismatch::kit_draws sg13_lv_nmos tt 1e-6 0.13e-6 1 2}
        {apexgrid::glitchref::run [list [case_of {-holder sg13g2_inv_1 -state low -cc 20e-15 -cload 20e-15 -slew 50e-12 -corner ss -temp 125}]]}
        {apexgrid::mismatch::tran_peak [case_of {-holder sg13g2_inv_1 -state low -cc 20e-15 -cload 20e-15 -slew 50e-12 -corner ss -temp 125}] {} decks_mc}
        {char_cells -cells sg13g2_inv_1 -corner typ}
        {set D [apexgrid::sta::read_verilog t $design]
         set spef [write_spef -design $design -file [file join [temporaryDirectory] decks.spef] -coupling {vic agg 6e-15} \
             -ground {vic 10e-15 agg 8e-15 n1 3e-15 n2 3e-15 n3 4e-15 n5 3e-15} -res {vic 100}]
         apexgrid::pathref::run [apexgrid::pathref::deck $D $spef tt 27 1.2 1.2e-9 1e-12 {A 0 EN 1.2 AGGIN 0} \
             [list [dict create name r ramps {A {0 1.2 100e-12 62.5e-12 62.5e-12 1}}]]]}
        {apexgrid::table2d::replay $::inv {cc 10e-15 cload 5e-15 rwire 0 slew 50e-12 dir rise t0 100e-12 tstop 3e-9}}
    }
    # each call must end at the capture, not earlier on another error
    set early {}
    foreach c $calls {
        set n [llength $::captured]
        if {[catch $c msg opts] && [dict get $opts -errorcode] ne {DECKS CAPTURED}} { lappend early [list $c $msg] }
        if {[llength $::captured] == $n} { lappend early [list $c "no deck reached ngspice::run"] }
    }
    set seen [lsort -unique [lmap d $::captured { template_of [lindex $d 1] }]]
    set all [lsort [lmap p [glob -directory $::decks *.sp] { file tail $p }]]
    set faults {}
    foreach d $::captured {
        set m [thread_fault [lindex $d 0] [lindex $d 1]]
        if {$m ne ""} { lappend faults $m }
    }
    list $early [lmap t $all { if {$t in $seen} continue; set t }] $faults
} -cleanup {
    rename ::apexgrid::ngspice::run {}
    rename ::apexgrid::ngspice::run_real ::apexgrid::ngspice::run
    set ::env(APEXGRID_CACHE) $saved_cache
    file delete -force [file join [temporaryDirectory] decks_cache] [file join [temporaryDirectory] decks.spef]
} -result {{} {} {}}

test decks-7 {the library starts ngspice on a deck in one place only, ngspice::run (the other execs: its version query, sha256sum, OpenSTA)} -body {
    set allowed {{cache.tcl sha256sum} {ngspice.tcl {$e -v}} {ngspice.tcl {$e -b}} {sta.tcl {[exe] -no_init}}}
    set out {}
    foreach p [lsort [glob -directory [file join $::repo lib apexgrid] *.tcl]] {
        set n 0
        foreach line [split [read_text $p] \n] {
            incr n
            foreach {- what} [regexp -all -inline {\mexec\s+(\S+(?:\s+-\w+)?)} $line] {
                if {[list [file tail $p] $what] ni $allowed && [list [file tail $p] [lindex $what 0]] ni $allowed} {
                    lappend out "[file tail $p]:$n exec $what"
                }
            }
            if {[regexp {open\s+\"?\|} $line]} { lappend out "[file tail $p]:$n pipe" }
        }
    }
    set out
} -result {}

cleanupTests
