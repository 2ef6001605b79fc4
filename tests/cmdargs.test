# Option parsing, usage text and numbered messages.
source [file join [file dirname [file normalize [info script]]] common.tcl]

apexgrid::define_cmd_args tc_cmd {-alpha A -alpine B ?-flag?}
proc tc_cmd {args} {
    apexgrid::parse_key_args tc_cmd args keys {-alpha -alpine -value} flags {-flag}
    return [list [array get keys] $flags(-flag) $args]
}

test cmdargs-1 {exact options and a flag} -body {
    lassign [tc_cmd -alpha 1 -flag pos] k f rest
    list [dict get $k -alpha] $f $rest
} -result {1 1 pos}

test cmdargs-2 {a unique prefix resolves} -body {
    dict get [lindex [tc_cmd -va 3] 0] -value
} -result 3

test cmdargs-3 {an ambiguous prefix is refused with 101} -body {
    tc_cmd -alp 1
} -returnCodes error -result {APEXGRID-101: tc_cmd: ambiguous option '-alp' matches -alpha, -alpine}

test cmdargs-4 {an unknown option is refused with 100 and the usage} -body {
    tc_cmd -zeta 1
} -returnCodes error -match glob -result {APEXGRID-100: tc_cmd: unknown option '-zeta' (usage: tc_cmd -alpha A -alpine B ?-flag?)}

test cmdargs-5 {an option without its value is refused with 102} -body {
    errcode { tc_cmd -alpha }
} -result {APEXGRID 102}

test cmdargs-6 {negative numbers are values, not options} -body {
    lindex [tc_cmd -alpha -0.3] 0
} -result {-alpha -0.3}

test cmdargs-7 {check_float names the option} -body {
    apexgrid::check_float mycmd -wref abc
} -returnCodes error -result {APEXGRID-104: mycmd: option -wref expects a real number, got 'abc'}

test cmdargs-8 {check_increasing refuses a non-increasing list} -body {
    errcode { apexgrid::check_increasing mycmd -vgs {0 0.2 0.1} }
} -result {APEXGRID 108}

test cmdargs-9 {grid_vector: uniform step} -body {
    grid_vector -from 0 -to 1.2 -step 0.3
} -result {0.0 0.3 0.6 0.9 1.2}

test cmdargs-10 {grid_vector: -power packs points near -from} -body {
    set v [grid_vector -from 0 -to 1.0 -n 5 -power 2]
    list [lindex $v 1] [lindex $v 2] [expr {[lindex $v 4] - [lindex $v 3]}]
} -result {0.0625 0.25 0.4375}

test cmdargs-11 {grid_vector: a step that does not divide the range is refused} -body {
    errcode { grid_vector -from 0 -to 1 -step 0.3 }
} -result {APEXGRID 403}

test cmdargs-12 {every message number is declared once and documented} -body {
    set f [open [file join $::repo doc messages.md]]
    set doc [read $f]
    close $f
    set missing {}
    dict for {code spec} $apexgrid::messages {
        if {![string match "*APEXGRID-$code*" $doc]} { lappend missing $code }
    }
    set missing
} -result {}

cleanupTests
