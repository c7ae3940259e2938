source [file join $::ebbs::root cells INV_X1 layout.tcl]
