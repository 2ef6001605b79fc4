package ifneeded apexgrid 0.1.0 [list source [file join $dir apexgrid.tcl]]
