begin [dict get $topo name] $topo $widths
chains {
    nmos {VSS MN +Y}
    pmos {VDD MP +Y}
} {{MN MP}} {MN 4}

# OUTPUT: drains joined past the gate contact, pin bar over a Metal2 track
set y [cx nmos Y]
set t6 [::ebbs::row::track $::ebbs::row::pmos_gate_track]
stub nmos $y $t6
stub pmos $y $t6
set m2 [::ebbs::row::m2_track [expr {$y + $::ebbs::row::site_width / 2.0}]]
pin Y [expr {$y - 0.08}] [expr {$t6 - 0.08}] [expr {$m2 + $::ebbs::row::via_pad_y}] [expr {$t6 + 0.08}]

# INPUT: a bar this short needs a little more height for M1.d
set t4 [::ebbs::row::track $::ebbs::row::nmos_gate_track]
set a [get MN x]
pin A [expr {[column 0] - $::ebbs::row::via_pad_y}] [expr {$t4 - 0.09}] [expr {$a + $::ebbs::row::head_pad}] [expr {$t4 + 0.09}]
