# Optional C kernels (csrc/, built by make). Loaded when the shared library
# exists; APEXGRID_NO_C=1 keeps the Tcl reference versions in use, so the
# same tests run on both.

proc apexgrid::fast_disabled {} {
    return [expr {[info exists ::env(APEXGRID_NO_C)] && $::env(APEXGRID_NO_C) ne "" && $::env(APEXGRID_NO_C) ne "0"}]
}

apply {{} {
    set so [file join $::apexgrid::libdir .. .. build libapexgrid_c[info sharedlibextension]]
    if {[file exists $so] && ![::apexgrid::fast_disabled]} {
        load [file normalize $so] Apexgrid_c
    }
}}
