# Row numbers of the Ebbs template. Every other source reads them from here.

namespace eval ::ebbs::row {
    # KIT RULES THE ROW IS BUILT FROM (SG13G2 layout rules, um)
    variable rule
    array set rule {
        Gat.a   0.13
        Gat.b   0.18
        Gat.c   0.18
        Gat.d   0.07
        NW.c    0.31
        NW.d    0.31
        pSD.i   0.30
        pSD.j   0.30
        pSD.c   0.18
        pSD.d1  0.03
        NW.e    0.24
        Cnt.a   0.16
        Cnt.b   0.18
        Cnt.c   0.07
        Cnt.d   0.07
        Cnt.e   0.14
        Cnt.f   0.11
        Act.a   0.15
        Act.b   0.21
        Act.c   0.23
        M1.a    0.16
        M1.b    0.18
        M1.c1   0.05
        M1.d    0.09
        V1.a    0.19
        V1.c    0.01
        V1.c1   0.05
        M2.a    0.20
        M2.b    0.21
        M2.c    0.005
        M2.c1   0.05
    }

    # FIXED CHOICES
    variable track_pitch 0.42           ;# Metal1, horizontal
    variable tracks 11
    variable site_width 0.48            ;# also the Metal2 pitch
    variable m2_offset 0.24
    variable rail_width 0.44            ;# as wide as the block's followpins
    variable wiring_allowance 0.62      ;# gate contacts and one Metal1 track
    variable site_name EbbsSite
    variable gate_length 0.13
    variable grid 0.005
    variable pin_length 0.77            ;# Metal1 bar that lands Via1 on two Metal2 tracks
}

proc ::ebbs::row::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

proc ::ebbs::row::track {k} {
    variable track_pitch
    return [snap [expr {$k * $track_pitch}]]
}

# DERIVED NUMBERS
namespace eval ::ebbs::row {
    variable height [snap [expr {$tracks * $track_pitch}]]
    variable rail_inside [snap [expr {$rail_width / 2.0}]]

    # Gat.c end cap plus half of Gat.b to the flipped neighbour
    variable edge_to_diffusion [snap [expr {$rule(Gat.c) + $rule(Gat.b) / 2.0}]]
    variable well_gap [snap [expr {$rule(NW.c) + $rule(NW.d)}]]
    variable band_total [snap [expr {$height - 2 * $edge_to_diffusion - $well_gap - $wiring_allowance}]]

    # Gate contacts sit on Metal1 tracks, one routing track between them.
    variable gate_contact_offset [snap [expr {$rule(Cnt.e) + $rule(Cnt.a) / 2.0}]]
    set clearance [expr {max($edge_to_diffusion, $rail_width / 2.0 + $rule(M1.b) - $rule(Cnt.c))}]
    variable nmos_gate_track 0
    for {set k 1} {$k < $tracks - 2} {incr k} {
        set ntop [expr {[track $k] - $gate_contact_offset}]
        set pbot [expr {[track [expr {$k + 2}]] + $gate_contact_offset}]
        set bn [expr {$ntop - $clearance}]
        set bp [expr {$height - $clearance - $pbot}]
        if {$bn > 0 && $bp >= $bn && $pbot - $ntop >= $well_gap + $wiring_allowance} {
            set nmos_gate_track $k
        }
    }
    unset k ntop pbot bn bp clearance
    variable pmos_gate_track [expr {$nmos_gate_track + 2}]
    variable gap_track [expr {$nmos_gate_track + 1}]

    # Diffusion sits against its rail. Its contact strip (Metal1 flush with
    # the contacts, Cnt.c inside the diffusion) must keep M1.b from the rail,
    # which sets the rail-side band edge once the rail is wider than the
    # poly end cap allows for.
    variable rail_to_diffusion [snap [expr {max($edge_to_diffusion, $rail_inside + $rule(M1.b) - $rule(Cnt.c))}]]
    variable nmos_band_top [snap [expr {[track $nmos_gate_track] - $gate_contact_offset}]]
    variable nmos_band_bottom $rail_to_diffusion
    variable pmos_band_bottom [snap [expr {[track $pmos_gate_track] + $gate_contact_offset}]]
    variable pmos_band_top [snap [expr {$height - $rail_to_diffusion}]]
    variable nmos_band [snap [expr {$nmos_band_top - $nmos_band_bottom}]]
    variable pmos_band [snap [expr {$pmos_band_top - $pmos_band_bottom}]]

    # Wells and implant: one edge in the middle of the gap
    variable well_edge [snap [expr {($nmos_band_top + $pmos_band_bottom) / 2.0}]]
    variable nwell_top [snap [expr {$height + $rule(NW.c)}]]
    variable psd_edge $well_edge

    # TAP: its NWell tie sits low in the well so that its own pSD band can
    # still reach the cell top like every other cell's (no corner of two
    # bands meets another at a row boundary)
    variable ntap_bottom [snap [expr {$well_edge + $rule(NW.e)}]]
    variable ntap_top [snap [expr {$ntap_bottom + $rule(Cnt.a) + 2 * $rule(Cnt.c)}]]
    variable tap_psd_edge [snap [expr {$ntap_top + $rule(pSD.d1)}]]

    # Signal pins: tracks clear of both rails
    variable pin_tracks {}
    for {set k 1} {$k < $tracks} {incr k} {
        set y [track $k]
        if {$y - $rule(M1.a) / 2.0 - $rail_inside >= $rule(M1.b) - 1e-9 &&
            $height - $rail_inside - ($y + $rule(M1.a) / 2.0) >= $rule(M1.b) - 1e-9} {
            lappend pin_tracks $k
        }
    }
    unset k y
}

# DIFFUSION CHAINS
# Gates sit at the rule pitch inside a chain; only the cell edges and the
# Metal2 straps are on the site grid.
namespace eval ::ebbs::row {
    variable gate_half [snap [expr {$rule(Gat.a) / 2.0}]]
    variable width_min $rule(Act.a)
    # narrowest diffusion that takes a contact without a dogbone pad
    variable contact_width_min [snap [expr {$rule(Cnt.a) + 2 * $rule(Cnt.c)}]]
    variable contacted_pitch [snap [expr {$rule(Gat.a) + 2 * $rule(Cnt.f) + $rule(Cnt.a)}]]
    variable uncontacted_pitch [snap [expr {$rule(Gat.a) + $rule(Gat.b)}]]
    # series devices of unequal width: the wider one keeps its Act.c overhang
    variable stepped_pitch [snap [expr {$rule(Gat.a) + $rule(Act.c) + $rule(Gat.d)}]]
    variable dogbone_pitch [snap [expr {$rule(Gat.a) + 2 * ($rule(Gat.d) + $rule(Cnt.c)) + $rule(Cnt.a)}]]
    variable diffusion_break $rule(Act.b)
    variable edge_space [snap [expr {$rule(Act.b) / 2.0}]]
    # PMOS diffusion at the edge keeps NW.c and pSD.c in the next cell over,
    # where abutting cells' wells and implants merge
    variable nwell_overhang [snap [expr {$rule(NW.c) - $edge_space}]]
    variable psd_overhang [snap [expr {$rule(pSD.c) - $edge_space}]]

    # Gate contact head, and the closest a neighbouring gate may come to it
    variable head [snap [expr {$rule(Cnt.a) + 2 * $rule(Cnt.d)}]]
    variable head_clearance [snap [expr {$head / 2.0 + $rule(Gat.b) + $gate_half}]]
    variable head_pitch [snap [expr {$head + $rule(Gat.b)}]]
    # heads on neighbouring tracks: Gat.b measured corner to corner
    set rise [expr {$track_pitch - $head}]
    variable head_corner_pitch [snap [expr {$head + ceil(sqrt($rule(Gat.b) ** 2 - $rise ** 2) / $grid) * $grid}]]
    unset rise
    variable head_pad [snap [expr {$rule(Cnt.a) / 2.0 + $rule(M1.c1)}]]

    # A Metal1 wire at a contact column that passes a contacted gate
    variable wire_pass [snap [expr {$head_pad + $rule(M1.b) + $rule(M1.a) / 2.0}]]

    # Via1 landing: cut, Metal1 side and endcap enclosure
    variable via_pad_x [snap [expr {$rule(V1.a) / 2.0 + $rule(V1.c)}]]
    variable via_pad_y [snap [expr {$rule(V1.a) / 2.0 + $rule(V1.c1)}]]
    # A Via1 on its Metal2 track may sit this far off the contact strip
    # below it (strip as wide as a head pad); the joined Metal1 still keeps
    # M1.b to the strip of the next column.
    variable strap_tolerance [snap [expr {$contacted_pitch - $head_pad - $rule(M1.b) - $via_pad_x}]]
}

# Centre of a contact from the gate centre, for a device of width W
proc ::ebbs::row::contact_offset {w} {
    variable rule
    variable gate_half
    variable contact_width_min
    if {$w >= $contact_width_min - 1e-9} {
        set space $rule(Cnt.f)
    } else {
        set space [expr {$rule(Gat.d) + $rule(Cnt.c)}]
    }
    return [snap [expr {$gate_half + $space + $rule(Cnt.a) / 2.0}]]
}

# Metal2 track x nearest to X
proc ::ebbs::row::m2_track {x} {
    variable site_width
    variable m2_offset
    return [snap [expr {$m2_offset + round(($x - $m2_offset) / $site_width) * $site_width}]]
}

# Checks on the derived numbers; a template that breaks a rule does not load.
proc ::ebbs::row::check {} {
    variable rule
    foreach v {nmos_band_top pmos_band_bottom well_edge nwell_top psd_edge nmos_band pmos_band height} {
        variable $v
    }
    variable edge_to_diffusion
    variable well_gap
    variable wiring_allowance
    variable band_total
    set errors {}
    if {$nmos_band <= 0 || $pmos_band <= 0} {
        lappend errors "no room for the device bands"
    }
    if {$nmos_band + $pmos_band > $band_total + 1e-9} {
        lappend errors "bands $nmos_band + $pmos_band exceed $band_total"
    }
    if {$pmos_band_bottom - $nmos_band_top < $well_gap + $wiring_allowance - 1e-9} {
        lappend errors "gap between the bands under [expr {$well_gap + $wiring_allowance}]"
    }
    if {$well_edge - $nmos_band_top < $rule(NW.d) - 1e-9 || $pmos_band_bottom - $well_edge < $rule(NW.c) - 1e-9} {
        lappend errors "NWell edge breaks NW.c or NW.d"
    }
    if {$psd_edge - $nmos_band_top < $rule(pSD.j) - 1e-9 || $pmos_band_bottom - $psd_edge < $rule(pSD.i) - 1e-9} {
        lappend errors "pSD edge breaks pSD.i or pSD.j"
    }
    return $errors
}

if {[llength [::ebbs::row::check]]} {
    error "template/row.tcl: [join [::ebbs::row::check] {; }]"
}

# Band limit of a device kind, for the loop's bounds
proc ::ebbs::row::band {kind} {
    variable nmos_band
    variable pmos_band
    switch -- $kind {
        nmos {return $nmos_band}
        pmos {return $pmos_band}
        default {error "unknown device kind '$kind'"}
    }
}
