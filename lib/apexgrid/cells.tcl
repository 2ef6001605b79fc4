# Models layer (groundwork for the holder cells): the kit's standard-cell
# transistor netlists read from its CDL at run time (nothing copied).

namespace eval apexgrid::cells {
    variable cdl_cache [dict create]
}

proc apexgrid::cells::cdl_path {} {
    file join [::apexgrid::kit::root] libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl
}

# A SPICE number with its scale suffix (740.00n, 2.22u, 1.5) as a double.
proc apexgrid::cells::number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> n s]} {
        return -code error "not a SPICE number: $text"
    }
    set k [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $s]]
    expr {double($n) * $k}
}

# The subcircuit CELL of the kit's CDL: dict with pins and devices, each
# device a dict {name d g s b model w l ng m} (W total, metres).
proc apexgrid::cells::subckt {cell} {
    variable cdl_cache
    set path [cdl_path]
    if {![dict exists $cdl_cache $path]} {
        if {[catch {open $path} f]} { ::apexgrid::err 501 $path $f }
        dict set cdl_cache $path [read $f]
        close $f
    }
    set text [dict get $cdl_cache $path]
    set start [string first ".SUBCKT $cell " $text]
    if {$start < 0} { ::apexgrid::err 209 $cell [file tail $path] }
    set end [string first ".ENDS" $text $start]
    set lines [split [string range $text $start $end-1] \n]
    set pins [lrange [lindex $lines 0] 2 end]
    set devs {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b model rest]} continue
        set d [dict create name M$name d $d g $g s $s b $b model $model w 0 l 0 ng 1 m 1]
        foreach {-> k v} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            if {$k in {w l}} { dict set d $k [number $v] } elseif {$k in {ng m}} { dict set d $k [expr {int($v)}] }
        }
        lappend devs $d
    }
    dict create cell $cell pins $pins devices $devs
}
