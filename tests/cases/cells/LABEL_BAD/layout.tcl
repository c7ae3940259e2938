source [file join $::ebbs::root cells INV_X1 layout.tcl]

# the input bar stays, its label goes
box values 0 1.5 1.44 1.9
erase labels
