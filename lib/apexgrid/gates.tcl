# Gates: every bound a check holds a result to, declared once here with its
# kind, value, what it bounds and where it is checked. The checks, the
# reports and the tests read the value from this table (gate::bound,
# gate::within); none writes the number again. The kit's ratings are not
# gates of this project: they stay kit facts (tech/sg13g2/limits.tcl), and
# gate::beyond compares a value with one under a single rule per unit.
#
# One rule for every gate: a value equal to the bound passes (within is
# |value| <= bound for an error, value <= bound for a size or a limit).

namespace eval apexgrid::gate {
    variable gates [dict create]
    # values set for the length of one script by gate::with
    variable held [dict create]
    # how far past a kit rating a value may lie before it is refused, per
    # unit of the fact: voltages 1 nV (a grid computed from a rating and kept
    # to 9 significant digits lands within it), lengths and widths 1e-9
    # relative (a width of ng fingers computed as ng x wref lands an ulp
    # off), temperatures and emitter counts exactly
    variable rating_slack {V {abs 1e-9} m {rel 1e-9} degC {abs 0} 1 {abs 0}}
}

# Declare gate NAME of KIND (relative: an error as a fraction; floor: the
# same, except that below the current floor the error is absolute, over the
# floor; size: bytes; limit: a value in UNIT), its BOUND, WHAT it bounds
# and WHERE it is checked.
proc apexgrid::gate::declare {name kind bound unit what where} {
    variable gates
    if {[dict exists $gates $name]} { ::apexgrid::err 1101 $name }
    if {$kind ni {relative floor size limit}} { ::apexgrid::err 1102 $name $kind "relative floor size limit" }
    dict set gates $name [dict create kind $kind bound $bound unit $unit what $what where $where]
}

proc apexgrid::gate::names {} {
    variable gates
    dict keys $gates
}

# The declaration of gate NAME (a dict: kind bound unit what where).
proc apexgrid::gate::decl {name} {
    variable gates
    if {![dict exists $gates $name]} { ::apexgrid::err 1100 $name [join [dict keys $gates] ", "] }
    dict get $gates $name
}

# The bound of gate NAME (the value gate::with holds, while it runs).
proc apexgrid::gate::bound {name} {
    variable held
    set g [decl $name]
    if {[dict exists $held $name]} { return [dict get $held $name] }
    dict get $g bound
}

# 1 when VALUE passes gate NAME: an error (relative, floor) when |VALUE| is
# at most the bound, a size or limit when VALUE is at most the bound.
proc apexgrid::gate::within {name value} {
    set b [bound $name]
    if {[dict get [decl $name] kind] in {relative floor}} { set value [expr {abs($value)}] }
    expr {$value <= $b}
}

# The bound of gate NAME in % as reports print it (5, 10, 2.5).
proc apexgrid::gate::pct {name} {
    format %g [expr {100.0 * [bound $name]}]
}

# Run SCRIPT in the caller with gate NAME held at VALUE (a study that writes
# tables without the byte budget; a test that lowers it), then restore it.
proc apexgrid::gate::with {name value script} {
    variable held
    decl $name
    set had [dict exists $held $name]
    if {$had} { set old [dict get $held $name] }
    dict set held $name $value
    set rc [catch {uplevel 1 $script} res opts]
    if {$had} { dict set held $name $old } else { dict unset held $name }
    return -options $opts $res
}

# The points of ROWS (dicts holding err_P) outside gate PREFIX.P, for each
# parameter P of PARAMS: {P count ..}, only those with a count (the
# acceptance checks' validate::outside and bjt::outside).
proc apexgrid::gate::count_outside {prefix params rows} {
    set out {}
    foreach p $params {
        set n 0
        foreach r $rows { if {![within $prefix.$p [dict get $r err_$p]]} { incr n } }
        if {$n} { lappend out $p $n }
    }
    return $out
}

# How far past LIMIT (a kit rating in UNIT) a value may lie and still be
# taken as at the limit.
proc apexgrid::gate::slack {limit unit} {
    variable rating_slack
    if {![dict exists $rating_slack $unit]} {
        ::apexgrid::err 1103 $limit $unit [join [dict keys $rating_slack] ", "]
    }
    lassign [dict get $rating_slack $unit] how s
    expr {$how eq "rel" ? $s * abs($limit) : $s}
}

# 1 when VALUE lies past LIMIT (in UNIT) on SIDE: max (above it) or min
# (below it), by more than the unit's slack. The limit itself is inside.
proc apexgrid::gate::beyond {value limit side unit} {
    set s [slack $limit $unit]
    if {$side eq "max"} { return [expr {$value > $limit + $s}] }
    expr {$value < $limit - $s}
}

# 1 when VALUE lies past the kit rating KEY of MODEL (a fact of
# tech/sg13g2/limits.tcl, read with its unit). SIDE defaults to the key's
# own: max for a key ending in max (vgs_max, lmax), min for one in min.
proc apexgrid::gate::past_rating {model key value {side ""}} {
    if {$side eq ""} { set side [expr {[string match *min $key] ? "min" : "max"}] }
    beyond $value [::apexgrid::kit::fact $model $key] $side [::apexgrid::kit::fact_unit $model $key]
}

namespace eval apexgrid {
    # gates (1100-1119)
    msg_def 1100 gates "unknown gate '%s'; declared: %s"
    msg_def 1101 gates "gate %s is declared twice"
    msg_def 1102 gates "gate %s: kind '%s' is not one of %s"
    msg_def 1103 gates "no rating rule for the unit of limit %s (%s); rules exist for %s"
}

# The gates. Acceptance of the MOSFET tables (issue 1, reports/acceptance.md):
# ID, gm and gds 5 %, below the current floor against 5 % of the floor (ID)
# or of floor/UT (gm, gds); Cgg 25 %, a sanity bound whose reason is
# measured there (at two fingers the overlap and junction parts do not
# scale with the finger count: up to 18 % at W = 2 x wref in the grid
# study). Cgd, Cdd and gm/ID are reported, not bounded.
namespace eval apexgrid::gate {
    set acc "validate::outside (tools/acceptance.tcl, choice_accept.tcl, budget_job.tcl, grid_study.tcl; tests/accept.test); validate::stats (tools/judge.tcl, f5_job.tcl; tests/judge.test)"
    declare mos.id floor 0.05 {} "ID of a MOSFET table against direct ngspice .op; below the current floor the absolute error over the floor" $acc
    declare mos.gm floor 0.05 {} "gm of a MOSFET table against direct ngspice .op; below the floor the absolute error over floor/UT" $acc
    declare mos.gds floor 0.05 {} "gds of a MOSFET table against direct ngspice .op; below the floor the absolute error over floor/UT" $acc
    declare mos.cgg relative 0.25 {} "Cgg of a MOSFET table against direct ngspice .op (a sanity bound: finger scaling of the overlap and junction parts)" $acc

    # the bipolar tables (issue 7, reports/hbt_acceptance.md): 5 %; IC, IB
    # below the floor against 5 % of it, gm, gpi, go against 5 % of floor/UT
    set acc "bjt::outside (tools/hbt_acceptance.tcl; tests/hbt.test)"
    foreach p {ic ib gm gpi go} {
        declare bjt.$p floor 0.05 {} "$p of an npn13G2 table against the direct DC continuation; below the current floor the absolute error over the floor[expr {$p in {ic ib} ? {} : {/UT}}]" $acc
    }
    foreach p {cpi cmu} {
        declare bjt.$p relative 0.05 {} "$p of an npn13G2 table against the direct DC continuation's operating point" $acc
    }

    # crosstalk (issue 5, reports/glitch.md)
    declare glitch.peak relative 0.05 {} "glitch peak of glitch_estimate and of the table2D replay against the kit-netlist transient" \
        "glitchref::verdicts (tools/glitch_report.tcl; tests/glitch.test)"
    declare glitch.pushout relative 0.10 {} "delay push-out of a switching victim at its worst skew against the kit-netlist transients" \
        "glitchref::verdicts (tools/glitch_report.tcl; tests/glitch.test)"
    declare glitch.width50 relative 0.05 {} "glitch width at half the peak of glitch_estimate against the kit-netlist transient (bounded on the CI sample; the report prints it)" \
        "tests/glitch.test"

    # capacitances against a small-signal .ac (reports/cap_check.md)
    declare cap.ac relative 0.02 {} "stored Cgg, Cgd and Cdd (with the gate-resistance term) against imag(Y)/w of an .ac" \
        "capcheck::within (tools/cap_check_report.tcl)"

    # cell timing (issue 6, reports/nldm.md, reports/path.md)
    declare nldm.median relative 0.25 {} "median relative error of a table kind against the kit's shipped Liberty (all cells and corners)" \
        "nldm::kit_verdict (tools/nldm_report.tcl)"
    declare nldm.direct relative 0.05 {} "written Liberty tables read back against direct transients off the grid" \
        "nldm::rel_error, gate::within (tools/nldm_report.tcl, nldm_load_report.tcl; tests/nldm.test)"
    declare path relative 0.10 {} "path-end arrival of OpenSTA with apexgrid's Liberty against the transistor-level transient" \
        "pathref::verdict (tools/path_report.tcl)"

    # sizes and ranges of the project's own
    declare lut.budget size 51200 bytes "bytes of one table file (format lut, MOSFET and bipolar)" \
        "store::check_budget (write_lut; tests/store.test)"
    declare temp.extrapolate limit 150 degC "highest temperature a MOSFET table may be characterised at with -extrapolate (above the kit's tmax)" \
        "check_temp (char_lut, query_lut, write_lut, lookup_gmid)"
    unset acc p
}
