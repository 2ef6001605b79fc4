# Numbered messages. Every error the package raises is declared here once with
# its number and format, so doc/messages.md can be generated from this table.

namespace eval apexgrid {
    variable messages [dict create]
}

# Declare message CODE with a format string (format(n) conversions) and the
# layer it belongs to.
proc apexgrid::msg_def {code layer fmt} {
    variable messages
    if {[dict exists $messages $code]} {
        error "apexgrid: message $code declared twice"
    }
    dict set messages $code [list $layer $fmt]
}

# Raise numbered error CODE in the caller with the format arguments filled in.
proc apexgrid::err {code args} {
    variable messages
    set fmt [lindex [dict get $messages $code] 1]
    set text "APEXGRID-$code: [format $fmt {*}$args]"
    return -code error -level 2 -errorcode [list APEXGRID $code] $text
}

# Print a numbered warning (not an error) to stderr.
proc apexgrid::warn {code args} {
    variable messages
    set fmt [lindex [dict get $messages $code] 1]
    puts stderr "Warning: APEXGRID-$code: [format $fmt {*}$args]"
}

namespace eval apexgrid {
    # commands and option parsing (100-149)
    msg_def 100 commands "%s: unknown option '%s' (usage: %s)"
    msg_def 101 commands "%s: ambiguous option '%s' matches %s"
    msg_def 102 commands "%s: option '%s' needs a value"
    msg_def 103 commands "%s: missing required option %s (usage: %s)"
    msg_def 104 commands "%s: option %s expects %s, got '%s'"
    msg_def 105 commands "%s: option %s value %s is out of range: it must be %s"
    msg_def 106 commands "%s: unexpected argument '%s' (usage: %s)"
    msg_def 107 commands "%s: option %s must be one of %s, got '%s'"
    msg_def 108 commands "%s: option %s must be a strictly increasing list of numbers, got '%s'"

    # kit (200-249)
    msg_def 200 kit "PDK_ROOT is not set; export PDK_ROOT to the folder holding ihp-sg13g2"
    msg_def 201 kit "the IHP kit was not found: %s does not exist (check PDK_ROOT)"
    msg_def 202 kit "unknown device model '%s'; known: %s"
    msg_def 203 kit "option %s: %s %s V is beyond the kit's limit %s V for %s (%s)"
    msg_def 204 kit "option %s: L = %s m is outside the model's valid range %s..%s m for %s"
    msg_def 205 kit "option %s: width %s m %s (W = %s m, ng = %s) is outside the model's valid range %s..%s m %s for %s (kit fact w_scope, tech/sg13g2/PROVENANCE.md)"
    msg_def 206 kit "kit fact %s of %s is not recorded in tech/sg13g2"
    msg_def 207 kit "option -corner: unknown corner '%s' for %s; known: %s"
    msg_def 209 kit "cell %s is not in the kit's %s"
    msg_def 208 kit "%s: option -temp: %s C is outside %s..%s C for %s (%s)"

    # simulation (300-349)
    msg_def 300 simulation "ngspice was not found (looked for '%s'); install ngspice 45 or set APEXGRID_NGSPICE"
    msg_def 301 simulation "ngspice failed (exit status %s) on job %s; log kept in %s"
    msg_def 302 simulation "ngspice reported %s on job %s: %s (log kept in %s)"
    msg_def 303 simulation "job %s: ngspice wrote %s rows in sweep %s, the grid has %s; first missing point at %s"
    msg_def 304 simulation "job %s: value %s of %s is not a finite number at %s"
    msg_def 305 simulation "job %s: result file %s is missing or unreadable"
    msg_def 306 simulation "deck template %s not found"
    msg_def 307 simulation "job %s: sweep %s row %s holds %s = %s where the grid says %s"
    msg_def 311 simulation "job %s: the sweep rectangles do not reach every stored point of the incomplete grid"
    msg_def 308 simulation "job %s: %s of the grid's points failed; first at %s"
    msg_def 309 simulation "job %s: point %s of the point list is '%s'; each point must be {vgs vds vsb l}, four numbers with l > 0"
    msg_def 310 simulation "job %s: width W = '%s' m is not a positive number"
    msg_def 313 simulation "char_lut: device %s has both placed nodes (define_grid -place) and mismatch shifts (define_device -shift); the placed sweep has no shifted instances"
    msg_def 312 simulation "job %s: the deck does not start its .control block with 'set num_threads=1' (%s); every ngspice run is one thread"

    # characterisation (400-449)
    msg_def 400 characterisation "unknown device '%s'; define it with define_device (defined: %s)"
    msg_def 401 characterisation "device '%s' has no grid; call define_grid first"
    msg_def 402 characterisation "no table for %s at corner %s, %s C (its tables: %s); run char_lut or read_lut first"
    msg_def 403 characterisation "grid generator %s: %s"

    # query (600-649)
    msg_def 601 query "%s: option %s has %s values where -vgs has %s"
    msg_def 602 query "query point %s = %s is outside the grid %s..%s (the tables do not extrapolate)"
    msg_def 603 query "query point VGS=%s VDS=%s VSB=%s is outside the valid region: VGB=%s, VDB=%s against VGB %s, VDB %s (equations (7)-(10))"
    msg_def 605 query "option -w: W = %s m is not a whole number of fingers of the reference width %s m (define a device with that finger width instead)"
    msg_def 606 query "lookup_gmid: gm/ID %s 1/V is not reached: between %s (strong-inversion end of the valid VGS range) and %s (its weak-inversion peak) at VDS=%s VSB=%s L=%s"
    msg_def 604 query "query point VGS=%s VDS=%s VSB=%s L=%s: its interpolation cell has a node that is not stored"
    msg_def 607 query "%s: options %s are all empty; give at least one query point"

    # store (500-549)
    msg_def 500 store "cannot write %s: %s"
    msg_def 501 store "cannot read %s: %s"
    msg_def 502 store "%s is not an apexgrid table file (%s)"
    msg_def 503 store "%s: header and data disagree: %s"
    msg_def 504 store "%s would be %s bytes, over the %s byte budget"
    msg_def 506 store "%s value %s is outside the range the table file encodes (1e-40 to 1e6 in file units)"
    msg_def 505 store "%s: format version %s is not supported (this is %s)"
    msg_def 507 store "write_lut: -params lacks %s; a table file always holds %s"
    msg_def 508 store "%s: header field %s is '%s', not %s"
    msg_def 509 store "%s: option %s: %s is a directory; give the path of a file"
    msg_def 511 store "write_lut: option -params: the table of %s holds no %s (it holds %s)"
    msg_def 520 store "define_grid: option -place cannot go with -allow_negative: placed nodes span from the first reference node to the last one the rating keeps"
    msg_def 521 store "write_lut: option -format raw cannot hold the table of %s: its nodes are placed (define_grid -place) and a raw file has no field for them; write -format lut"
    msg_def 522 store "write_lut: option -steps: the table of %s places its VDS nodes from %s at VDS = 0 coded with %s; a file coding it with %s would put its nodes elsewhere"
    msg_def 523 store "%s: its place line is not a placement this reader knows: %s"
    msg_def 510 store "%s is malformed: %s (not a file as write_lut writes it, or changed since)"
    msg_def 540 store "read_lut -file %s: its provenance sidecar %s has SHA-256 %s where the header says %s (the sidecar of another table, or changed since; without it the table reads with no provenance prose)"
    msg_def 541 store "read_lut -file %s: the decoded codes have CRC-32 %s where the header says %s (a damaged payload, or floating-point arithmetic that gives the predictors other guides than the writer's)"

    # export (700-749): table2D, glitch replay, Liberty CCS noise
    msg_def 700 export "%s: the holder surface is malformed: %s"
    msg_def 701 export "%s: stage %s of the holder surface: %s"
    msg_def 702 export "%s: stage %s axis %s must be at least two strictly increasing numbers: %s"
    msg_def 703 export "%s: stage %s axis %s spans %s..%s and does not hold 0; table2D needs the point (0,0) inside the table and the exporter does not extrapolate"
    msg_def 704 export "%s: stage %s iout does not match its axes: %s"
    msg_def 705 export "%s: no held input level (0 or vdd) leaves %s with its output %s"
    msg_def 706 export "%s: the replay case is malformed: %s"
    msg_def 707 export "job %s: the replay result has no %s"

    # bipolar (1000-1049): npn13G2 (bjt.tcl, bjtstore.tcl, bjtquery.tcl, bjtcheck.tcl)
    msg_def 1000 bipolar "model %s is a variant of %s that define_device does not accept: it accepts %s only (variants recognised and refused: %s)"
    msg_def 1001 bipolar "%s: option %s does not apply to the bipolar model %s (its size is the emitter count Nx, a grid dimension: define_grid -nx; its temperature range is the model's own)"
    msg_def 1002 bipolar "option -nx: %s is not a whole number of emitters within the kit's valid range %s..%s (%s)"
    msg_def 1004 bipolar "query point VBE=%s VCE=%s is outside the valid region: VCB=%s against VCB %s (the kit's ratings, tech/sg13g2)"
    msg_def 1005 bipolar "job %s: IC = %s A at %s is not positive; the table holds ln IC and cannot hold it (raise the lower end of the VBE grid)"
    msg_def 1006 bipolar "job %s: VBIC operating-point capacitance %s = %s F at %s is negative (or a sum not positive; analysis %s); no value is stored"
    msg_def 1008 bipolar "query point Nx=%s is not a whole number of emitters within the table's Nx range %s..%s"
    msg_def 1009 bipolar "%s: option %s has %s values where -vbe has %s"
    msg_def 1010 bipolar "%s: the bipolar table file is malformed: %s"
    msg_def 1012 bipolar "job %s: %s at %s is %s on one DC continuation path and %s on the other (more than %s apart: a step that recovered to another solution)"
    msg_def 1011 bipolar "%s applies to the MOSFET tables only, not to a bipolar device"
}
