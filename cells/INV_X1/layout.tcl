begin [dict get $topo name] 3 $topo $widths
nwell
place MN 1
place MP 1 0
poly_join MN MP

# SUPPLIES
rail MN l
rail MP l

# OUTPUT: both drains joined by a wide bar on the Metal2 track of site 2
set right [bar_end 2 r]
set left [expr {[column 2] - ($right - [column 2])}]
set x [expr {[sd MN r] - 0.13}]
m1 $x [expr {[get MN ybot] + 0.07}] $right [expr {[get MN ytop] - 0.07}]
m1 $x [expr {[get MP ybot] + 0.07}] $right [expr {[get MP ytop] - 0.07}]
m1 $left [expr {[get MN ybot] + 0.07}] $right [expr {[get MP ytop] - 0.07}]
pin_bar Y $::ebbs::row::pmos_gate_track 1 2

# INPUT
pin_bar A $::ebbs::row::nmos_gate_track 0 1
