# Layout procedures, run inside batch Magic with the kit's magicrc. Devices
# come from the kit's generator; everything else is painted here.

namespace eval ::ebbs::layout {
    variable cell ""
    variable width 0
    variable dev
    variable topo
    variable widths
    variable scratch 0
}

proc ::ebbs::layout::rect {layer x1 y1 x2 y2} {
    set v [list [::ebbs::row::snap $x1] [::ebbs::row::snap $y1] [::ebbs::row::snap $x2] [::ebbs::row::snap $y2]]
    box values {*}$v
    paint $layer
}

proc ::ebbs::layout::column {k} {
    return [::ebbs::row::snap [expr {$::ebbs::row::m2_offset + $k * $::ebbs::row::site_width}]]
}

proc ::ebbs::layout::begin {name sites topology sizes} {
    variable cell $name
    variable width [::ebbs::row::snap [expr {$sites * $::ebbs::row::site_width}]]
    variable topo $topology
    variable widths $sizes
    variable dev
    array unset dev
    units microns
    load $name -silent
    select top cell
    erase *
    set h $::ebbs::row::height
    set r $::ebbs::row::rail_inside
    rect metal1 0 [expr {-$r}] $width $r
    rect metal1 0 [expr {$h - $r}] $width [expr {$h + $r}]
}

# NWell band from the template edge to above the cell top
proc ::ebbs::layout::nwell {} {
    variable width
    rect nwell 0 $::ebbs::row::well_edge $width $::ebbs::row::nwell_top
}

# Generator parameters: one finger, no guard ring, gate contact on the gap
# side only, via coverage 0 so no Metal2 comes with the device, ports off.
proc ::ebbs::layout::device_parameters {kind w} {
    set gen sg13g2::sg13_lv_${kind}
    set p [${gen}_defaults]
    dict set p w $w
    dict set p l $::ebbs::row::gate_length
    dict set p m 1
    dict set p nf 1
    dict set p guard 0
    dict set p topc [expr {$kind eq "nmos"}]
    dict set p botc [expr {$kind eq "pmos"}]
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    # Diffusion sits at the rail side of its band; the gate contact is moved
    # out to the band's gate-contact track whatever the width.
    if {$kind eq "nmos"} {
        set reach [expr {[::ebbs::row::track $::ebbs::row::nmos_gate_track] - $::ebbs::row::nmos_band_bottom - $w}]
    } else {
        set reach [expr {$::ebbs::row::pmos_band_top - $w - [::ebbs::row::track $::ebbs::row::pmos_gate_track]}]
    }
    dict set p gate_to_polycont [::ebbs::row::snap $reach]
    return $p
}

# Place device NAME with its gate on site K; CONTACT 0 leaves out the gate
# contact (the gate is then reached through poly_join)
proc ::ebbs::layout::place {name k {contact 1}} {
    variable cell
    variable dev
    variable topo
    variable widths
    variable scratch
    set kind [dict get $topo devices $name kind]
    set w [dict get $widths $name]
    set x [column $k]

    # Draw at the origin of a scratch cell, then find the diffusion
    set scratchname ebbs_scratch_[incr scratch]
    load $scratchname -silent
    box values 0 0 0 0
    set p [device_parameters $kind $w]
    if {!$contact} {
        dict set p topc 0
        dict set p botc 0
    }
    sg13g2::sg13_lv_${kind}_draw $p
    select top cell
    set diff [expr {$kind eq "nmos" ? "ndiff,ndc,nfet" : "pdiff,pdc,pfet"}]
    select clear
    box values -10 -10 10 10
    select area $diff
    set bbox [select bbox]
    select clear
    lassign [snapped $bbox] dx1 dy1 dx2 dy2

    load $cell -silent
    if {$kind eq "nmos"} {
        set ybot $::ebbs::row::nmos_band_bottom
        set ytop [::ebbs::row::snap [expr {$ybot + $w}]]
        set cy $dy1
        set py $ybot
    } else {
        set ytop $::ebbs::row::pmos_band_top
        set ybot [::ebbs::row::snap [expr {$ytop - $w}]]
        set cy $dy2
        set py $ytop
    }
    set cx [expr {($dx1 + $dx2) / 2.0}]
    box values $x $py $x $py
    getcell $scratchname child $cx $cy parent $x $py
    set use [lindex [instance list self] end]
    select cell $use
    flatten -doinplace $use
    select clear
    # scratch cell stays in memory; deleting it crashes a later drc check

    set half [expr {($dx2 - $dx1) / 2.0}]
    set cont [::ebbs::row::snap [expr {$half - $::ebbs::row::rule(Cnt.a) / 2.0 - 0.07}]]
    set dev($name) [dict create kind $kind x $x k $k w $w ybot $ybot ytop $ytop \
        xl [::ebbs::row::snap [expr {$x - $cont}]] xr [::ebbs::row::snap [expr {$x + $cont}]] \
        dl [::ebbs::row::snap [expr {$x - $half}]] dr [::ebbs::row::snap [expr {$x + $half}]]]
    return $dev($name)
}

# Magic reports boxes in the units set by "units microns"
proc ::ebbs::layout::snapped {values} {
    set out {}
    foreach v $values {
        lappend out [::ebbs::row::snap $v]
    }
    return $out
}

proc ::ebbs::layout::get {name key} {
    variable dev
    return [dict get $dev($name) $key]
}

# x of a device's source/drain contact strip, side l or r
proc ::ebbs::layout::sd {name side} {
    return [get $name x$side]
}

# Shared node of two devices of one kind whose gates are two sites apart:
# fill the diffusion between them and join their contact strips.
proc ::ebbs::layout::share {left right} {
    variable dev
    set kind [get $left kind]
    if {[get $right kind] ne $kind || [get $right k] < [get $left k] + 2} {
        error "share $left $right: not neighbours of one kind at least two sites apart"
    }
    set y1 [expr {max([get $left ybot], [get $right ybot])}]
    set y2 [expr {min([get $left ytop], [get $right ytop])}]
    rect [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}] [get $left dr] $y1 [get $right dl] $y2
    set c [expr {$::ebbs::row::rule(Cnt.a) / 2.0 + 0.05}]
    rect metal1 [expr {[sd $left r] - $c}] [expr {$y1 + 0.07}] [expr {[sd $right l] + $c}] [expr {$y2 - 0.07}]
}

# Metal1 from the shared node of LEFT and RIGHT to a track at Y, as wide as
# both strips so that no notch is left beside the wider device
proc ::ebbs::layout::drop {left right y} {
    set c [expr {$::ebbs::row::rule(Cnt.a) / 2.0 + 0.05}]
    set y1 [expr {min([get $left ybot], [get $right ybot]) + 0.07}]
    set y2 [expr {max([get $left ytop], [get $right ytop]) - 0.07}]
    rect metal1 [expr {[sd $left r] - $c}] [expr {min($y, $y1)}] [expr {[sd $right l] + $c}] [expr {max($y, $y2)}]
}

# Metal1 strip at a contact column, from the device's contacts to Y
proc ::ebbs::layout::strip {name side y} {
    set x [sd $name $side]
    set c [expr {$::ebbs::row::rule(Cnt.a) / 2.0 + 0.05}]
    set y1 [expr {[get $name ybot] + 0.07}]
    set y2 [expr {[get $name ytop] - 0.07}]
    rect metal1 [expr {$x - $c}] [expr {min($y, $y1)}] [expr {$x + $c}] [expr {max($y, $y2)}]
}

# Strip to the device's own rail
proc ::ebbs::layout::rail {name side} {
    if {[get $name kind] eq "nmos"} {
        strip $name $side 0
    } else {
        strip $name $side $::ebbs::row::height
    }
}

# Via landing height in each band, clear of the tracks above and below
proc ::ebbs::layout::band_via_y {kind} {
    set r $::ebbs::row::rule(M1.b)
    set clear [expr {$::ebbs::row::rail_inside + $r + [via_half]}]
    if {$kind eq "nmos"} {
        return [::ebbs::row::snap $clear]
    }
    return [::ebbs::row::snap [expr {$::ebbs::row::height - $clear}]]
}

# Half the Metal1 landing of a Via1
proc ::ebbs::layout::via_half {} {
    return 0.15
}

# Poly from an NMOS gate contact up to the PMOS gate above it
proc ::ebbs::layout::poly_join {n p} {
    set x [get $n x]
    if {[get $p x] != $x} {
        error "poly_join $n $p: gates not in one column"
    }
    set hl [expr {$::ebbs::row::gate_length / 2.0}]
    rect poly [expr {$x - $hl}] [get $n ytop] [expr {$x + $hl}] [get $p ybot]
}

proc ::ebbs::layout::m1 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

# Horizontal Metal1 wire on track K from x1 to x2 (centre lines)
proc ::ebbs::layout::htrack {k x1 x2 {half 0.08}} {
    set y [::ebbs::row::track $k]
    rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y - 0.08}] [expr {max($x1, $x2) + $half}] [expr {$y + 0.08}]
}

# Vertical Metal1 wire at x from y1 to y2 (centre lines)
proc ::ebbs::layout::vwire {x y1 y2 {half 0.08}} {
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2) - 0.08}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.08}]
}

# Via1 with Metal1 and Metal2 landings
proc ::ebbs::layout::via {x y} {
    set h 0.1
    rect metal1 [expr {$x - $h - 0.05}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.05}]
    rect metal2 [expr {$x - $h - 0.01}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.01}] [expr {$y + $h + 0.05}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vertical Metal2 strap between two vias
proc ::ebbs::layout::strap {x args} {
    foreach y $args {
        via $x $y
    }
    rect metal2 [expr {$x - 0.11}] [expr {[tcl::mathfunc::min {*}$args] - 0.15}] [expr {$x + 0.11}] [expr {[tcl::mathfunc::max {*}$args] + 0.15}]
}

# Signal pin: a Metal1 bar made a port
proc ::ebbs::layout::pin {name x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    box values [::ebbs::row::snap $x1] [::ebbs::row::snap $y1] [::ebbs::row::snap $x2] [::ebbs::row::snap $y2]
    label $name c metal1
}

# Internal net label, so the net keeps its name after extraction
proc ::ebbs::layout::name {net x y} {
    box values [::ebbs::row::snap $x] [::ebbs::row::snap $y] [::ebbs::row::snap $x] [::ebbs::row::snap $y]
    label $net c metal1
}

proc ::ebbs::layout::ports {} {
    variable topo
    variable width
    set h $::ebbs::row::height
    set r $::ebbs::row::rail_inside
    box values 0 [expr {-$r}] $width $r
    label VSS c metal1
    box values 0 [expr {$h - $r}] $width [expr {$h + $r}]
    label VDD c metal1
    # Magic numbers ports as they are made, so follow the .subckt line
    set index 0
    foreach port [dict get $topo ports] {
        incr index
        # Some Magic commands fail when called from inside a namespace.
        # findlabel returns normally when nothing matches, so the box is
        # parked off the cell first and a box still there means no label.
        box values -99 -99 -99 -99
        set parked [box values]
        if {[catch {uplevel #0 [list findlabel $port]} message] || [box values] eq $parked} {
            error "port $port has no label in the layout"
        }
        switch -- [dict get $topo directions $port] {
            input {set class input; set use signal}
            output {set class output; set use signal}
            supply {
                set class inout
                set use [expr {$port eq "VDD" ? "power" : "ground"}]
            }
        }
        uplevel #0 [list port make $index]
        uplevel #0 [list port class $class]
        uplevel #0 [list port use $use]
    }
    set index 0
    foreach port [dict get $topo ports] {
        incr index
        if {[catch {uplevel #0 [list port $port index]} got] || $got != $index} {
            error "port $port has index '$got', not $index"
        }
    }
}

# Bounding box, LEF properties, save, GDS and LEF; returns Magic's DRC count
proc ::ebbs::layout::finish {dir} {
    variable cell
    variable width
    ports
    set h $::ebbs::row::height
    # This Magic takes FIXED_BBOX in um (internal units give a cell 200 times too large)
    property FIXED_BBOX [list 0 0 $width $h]
    property LEFclass CORE
    property LEFsite $::ebbs::row::site_name
    property LEFsymmetry Y
    select top cell
    uplevel #0 {drc check}
    uplevel #0 {drc catchup}
    set count [uplevel #0 {drc list count total}]
    if {$count ne "" && $count > 0} {
        foreach {why boxes} [uplevel #0 {drc listall why}] {
            foreach b $boxes {
                puts "EBBS_DRCERR $why: [snapped $b]"
            }
        }
    }
    set here [pwd]
    cd $dir
    uplevel #0 [list save $cell]
    uplevel #0 [list gds write $cell.gds]
    # Only the labelled bars are pins; the rest of each net, straps included, is OBS
    uplevel #0 [list lef write $cell.lef -pinonly]
    cd $here
    return $count
}

# Pin bar on Metal1 track T covering the Metal2 tracks of sites K1 to K2,
# with Via1 end caps
proc ::ebbs::layout::pin_bar {name t k1 k2} {
    set e [expr {$::ebbs::row::rule(V1.a) / 2.0 + $::ebbs::row::rule(V1.c1)}]
    set y [::ebbs::row::track $t]
    pin $name [expr {[column $k1] - $e}] [expr {$y - 0.08}] [expr {[column $k2] + $e}] [expr {$y + 0.08}]
}

# Bar end coordinates for a Metal2 track, for wires that must meet a pin bar
proc ::ebbs::layout::bar_end {k side} {
    set e [expr {$::ebbs::row::rule(V1.a) / 2.0 + $::ebbs::row::rule(V1.c1)}]
    return [::ebbs::row::snap [expr {$side eq "l" ? [column $k] - $e : [column $k] + $e}]]
}
