source [file join $::ebbs::root cells INV_X1 layout.tcl]

no_such_procedure 1 2
