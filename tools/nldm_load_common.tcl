# Shared by tools/nldm_load_job.tcl and tools/nldm_load_report.tcl: the
# insertion choices studied and the slews simulated.
# N values between X0 and X1, evenly in log / evenly in linear.
proc logins {l0 l1 n} { set o {}; for {set k 1} {$k <= $n} {incr k} { lappend o [expr {$l0 * pow($l1 / $l0, double($k) / ($n + 1))}] }; return $o }
proc linins {l0 l1 n} { set o {}; for {set k 1} {$k <= $n} {incr k} { lappend o [expr {$l0 + ($l1 - $l0) * double($k) / ($n + 1)}] }; return $o }
# part 1: loads inserted into the kit's first load cell (kit slews only)
set study_choices {{logins 1} {logins 2} {logins 3} {logins 4} {logins 5} {logins 6} {linins 4}}
# part 2: slews inserted into the kit's first slew cell, with these load choices
set slew_choices {{logins 1} {logins 2} {logins 3} {linins 1} {linins 2}}
set slew_load_choices {{logins 2} {logins 3} {logins 4} {logins 5}}
# X0, the inserted values, X1 of choice SC (an empty choice: none)
proc grid_of {x0 x1 sc} {
    lassign $sc sch n
    list $x0 {*}[expr {$sch ne "" && $n ? [$sch $x0 $x1 $n] : {}}] $x1
}
# the midpoints of the cells of G
proc centres {g} {
    set o {}
    for {set k 0} {$k < [llength $g] - 1} {incr k} { lappend o [expr {0.5 * ([lindex $g $k] + [lindex $g $k+1])}] }
    return $o
}
proc f6 {x} { format %.6g $x }
# loads simulated at a slew: every load of the first load cell the choices
# CHOICES use (ends, insertions, centres) and the kit cell's centre
proc study_loads {l0 l1 choices} {
    set L [list $l0 $l1 [expr {0.5 * ($l0 + $l1)}]]
    foreach sc $choices {
        set g [grid_of $l0 $l1 $sc]
        lappend L {*}[lrange $g 1 end-1] {*}[centres $g]
    }
    lsort -real -unique [lmap x $L { f6 $x }]
}
# the slews simulated: the kit's 7, the 6 midpoints between them (part 1,
# with every load choice), then the insertions and cell centres of the slew
# choices in the kit's first slew cell not already among them (part 2, with
# the load choices of part 2). Returns {slews count_of_part_1}.
proc study_slews {i1} {
    set S [lmap x [concat $i1 [centres $i1]] { f6 $x }]
    set n1 [llength $S]
    lassign $i1 s0 s1
    set E {}
    foreach sc $::slew_choices {
        set g [grid_of $s0 $s1 $sc]
        lappend E {*}[lrange $g 1 end-1] {*}[centres $g]
    }
    foreach x [lsort -real -unique [lmap x $E { f6 $x }]] { if {$x ni $S} { lappend S $x } }
    list $S $n1
}
