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
pin_span Y $::ebbs::row::pmos_gate_track [expr {$y - $::ebbs::row::rule(M1.a) / 2.0}] [expr {$m2 + $::ebbs::row::via_pad_y}]

# INPUT
pin_span A $::ebbs::row::nmos_gate_track [expr {$::ebbs::row::m2_offset - $::ebbs::row::via_pad_y}] [expr {[get MN x] + $::ebbs::row::head_pad}]
