package ifneeded ebbs 0.1 [list source [file join $dir ebbs.tcl]]
