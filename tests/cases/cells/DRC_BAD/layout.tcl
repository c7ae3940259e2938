source [file join $::ebbs::root cells INV_X1 layout.tcl]

# deliberate Metal1 spacing error
m1 0.4 2.0 0.6 2.2
m1 0.7 2.0 0.9 2.2
