# apexgrid: a device and cell characteriser for the IHP SG13G2 kit, driving
# ngspice in batch mode. This file loads the layers in order; each uses only
# those loaded before it (doc/method.md, section 5).

package require Tcl 8.6

namespace eval apexgrid {
    variable version 0.1.0
    variable libdir [file dirname [file normalize [info script]]]
}

foreach f {messages cmdargs kit gates fast cache ngspice device grid igrid place sweep sweepp store interp query queryp capcheck directop validate bjt bjtstore bjtquery bjtcheck cells glitch glitchref mismatch table2d liberty nldm sta pathref} {
    source [file join $apexgrid::libdir $f.tcl]
}
unset f

package provide apexgrid $apexgrid::version
