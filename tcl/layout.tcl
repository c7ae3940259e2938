# Layout procedures, run inside batch Magic with the kit's magicrc. Devices
# come from the kit's generator; everything else is painted here.

namespace eval ::ebbs::layout {
    variable cell ""
    variable width 0
    variable dev
    variable topo
    variable widths
    variable scratch 0
    variable passes {}
}

proc ::ebbs::layout::rect {layer x1 y1 x2 y2} {
    set v [list [::ebbs::row::snap $x1] [::ebbs::row::snap $y1] [::ebbs::row::snap $x2] [::ebbs::row::snap $y2]]
    box values {*}$v
    paint $layer
}

proc ::ebbs::layout::begin {name topology sizes} {
    variable cell $name
    variable width 0
    variable topo $topology
    variable widths $sizes
    variable dev
    variable contact {}
    variable passes {}
    array unset dev
    units microns
    load $name -silent
    select top cell
    erase *
}

# Rails and NWell across a cell of SITES sites
proc ::ebbs::layout::frame {sites} {
    variable width [::ebbs::row::snap [expr {$sites * $::ebbs::row::site_width}]]
    set h $::ebbs::row::height
    set r $::ebbs::row::rail_inside
    rect metal1 0 [expr {-$r}] $width $r
    rect metal1 0 [expr {$h - $r}] $width [expr {$h + $r}]
    set o $::ebbs::row::nwell_overhang
    rect nwell [expr {-$o}] $::ebbs::row::well_edge [expr {$width + $o}] $::ebbs::row::nwell_top
}

# Generator parameters: one finger, no guard ring, via coverage 0 so no
# Metal2 comes with the device, ports off. HEAD is the Metal1 track of the
# gate contact on the gap side, or "" for none.
proc ::ebbs::layout::device_parameters {kind w head} {
    set gen sg13g2::sg13_lv_${kind}
    set p [${gen}_defaults]
    dict set p w $w
    dict set p l $::ebbs::row::gate_length
    dict set p m 1
    dict set p nf 1
    dict set p guard 0
    dict set p topc [expr {$head ne "" && $kind eq "nmos"}]
    dict set p botc [expr {$head ne "" && $kind eq "pmos"}]
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    # The generator measures the contact from the diffusion, dogbone pads
    # included, which stand out half their surplus on each side.
    set pad [expr {max(0.0, ($::ebbs::row::contact_width_min - $w) / 2.0)}]
    if {$head ne ""} {
        set y [::ebbs::row::track $head]
        if {$kind eq "nmos"} {
            set reach [expr {$y - $::ebbs::row::nmos_band_bottom - $w - $pad}]
        } else {
            set reach [expr {$::ebbs::row::pmos_band_top - $w - $pad - $y}]
        }
        dict set p gate_to_polycont [::ebbs::row::snap $reach]
    }
    return $p
}

# Gate of device NAME at X: the generator's device with its source and drain
# taken off, so that the chains can paint their own joints
proc ::ebbs::layout::gate {name x head} {
    variable cell
    variable dev
    variable topo
    variable widths
    variable scratch
    set kind [dict get $topo devices $name kind]
    set w [dict get $widths $name]

    # Draw at the origin of a scratch cell
    set scratchname ebbs_scratch_[incr scratch]
    load $scratchname -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [device_parameters $kind $w $head]
    select top cell
    set fet [expr {$kind eq "nmos" ? "nfet" : "pfet"}]
    set diff [expr {$kind eq "nmos" ? "ndiff,ndiffc" : "pdiff,pdiffc"}]
    lassign [area_bbox $fet] gx1 gy1 gx2 gy2
    lassign [area_bbox $diff] dx1 dy1 dx2 dy2

    # The generator rounds the width to 0.01 um; trim the channel to the
    # sized width at its rail-side edge and keep the Gat.c end cap
    set cap $::ebbs::row::rule(Gat.c)
    if {$kind eq "nmos"} {
        set edge [::ebbs::row::snap [expr {$gy1 + $w}]]
        set far [expr {$edge + $cap}]
    } else {
        set edge [::ebbs::row::snap [expr {$gy2 - $w}]]
        set far [expr {$edge - $cap}]
    }
    set old [expr {$kind eq "nmos" ? $gy2 : $gy1}]
    if {abs($edge - $old) > 1e-6} {
        box values $gx1 [expr {min($edge, $old)}] $gx2 [expr {max($edge, $old)}]
        if {($kind eq "nmos") == ($edge < $old)} {
            erase $fet
            paint poly
        } else {
            paint $fet
        }
        box values $gx1 [expr {min($edge, $far)}] $gx2 [expr {max($edge, $far)}]
        paint poly
        if {$kind eq "nmos"} {
            set gy2 $edge
        } else {
            set gy1 $edge
        }
    }
    # the cell's own NWell band replaces the generator's, which overhangs the cell edge
    box values -10 -10 10 10
    erase nwell
    foreach {x1 x2} [list -10 $gx1 $gx2 10] {
        box values $x1 [expr {$dy1 - 0.01}] $x2 [expr {$dy2 + 0.01}]
        erase $diff
        erase metal1
    }

    load $cell -silent
    if {$kind eq "nmos"} {
        set ybot $::ebbs::row::nmos_band_bottom
        set ytop [::ebbs::row::snap [expr {$ybot + $w}]]
        set cy $gy1
        set py $ybot
    } else {
        set ytop $::ebbs::row::pmos_band_top
        set ybot [::ebbs::row::snap [expr {$ytop - $w}]]
        set cy $gy2
        set py $ytop
    }
    set cx [expr {($gx1 + $gx2) / 2.0}]
    box values $x $py $x $py
    getcell $scratchname child $cx $cy parent $x $py
    set use [lindex [instance list self] end]
    select cell $use
    flatten -doinplace $use
    select clear
    # scratch cell stays in memory; deleting it crashes a later drc check
    set dev($name) [dict create kind $kind x $x w $w ybot $ybot ytop $ytop head $head]
    return $dev($name)
}

proc ::ebbs::layout::area_bbox {types} {
    select clear
    box values -10 -10 10 10
    select area $types
    set b [snapped [select bbox]]
    select clear
    return $b
}

# Diffusion of KIND, H high from its rail-side band edge
proc ::ebbs::layout::diffusion {kind x1 x2 h} {
    if {$x2 - $x1 < 1e-6} {
        return
    }
    if {$kind eq "nmos"} {
        set y $::ebbs::row::nmos_band_bottom
        rect ndiff $x1 $y $x2 [expr {$y + $h}]
    } else {
        set y $::ebbs::row::pmos_band_top
        rect pdiff $x1 [expr {$y - $h}] $x2 $y
    }
}

# Diffusion from the gate edge of DEVICE on SIDE (l or r) out to X; a
# device narrower than a contact gets its dogbone pad after Gat.d
proc ::ebbs::layout::side {device side x {pad 1}} {
    variable dev
    set d $dev($device)
    set kind [dict get $d kind]
    set w [dict get $d w]
    set sign [expr {$side eq "r" ? 1 : -1}]
    set edge [expr {[dict get $d x] + $sign * $::ebbs::row::gate_half}]
    set full $::ebbs::row::contact_width_min
    if {!$pad || $w >= $full - 1e-9} {
        # Act.c overhang at full width, even where the joint narrows
        if {$pad && abs($x - $edge) < $::ebbs::row::rule(Act.c)} {
            set x [expr {$edge + $sign * $::ebbs::row::rule(Act.c)}]
        }
        lassign [lsort -real [list $edge $x]] a b
        diffusion $kind $a $b $w
        return $w
    }
    set step [expr {$edge + $sign * $::ebbs::row::rule(Gat.d)}]
    lassign [lsort -real [list $edge $step]] a b
    diffusion $kind $a $b $w
    lassign [lsort -real [list $step $x]] a b
    diffusion $kind $a $b $full
    return $full
}

# Source and drain of every chain from the placement
proc ::ebbs::layout::joints {plan} {
    variable contact
    set contact {}
    set c2 [expr {$::ebbs::row::rule(Cnt.a) / 2.0}]
    set enclosure $::ebbs::row::rule(Cnt.c)
    foreach j [dict get $plan joints] {
        lassign $j kind net left right
        set a [expr {[get $left x] + $::ebbs::row::gate_half}]
        set b [expr {[get $right x] - $::ebbs::row::gate_half}]
        if {[get $left w] > [get $right w]} {
            diffusion $kind $a [expr {$a + $::ebbs::row::rule(Act.c)}] [get $left w]
        } elseif {[get $left w] < [get $right w]} {
            diffusion $kind [expr {$b - $::ebbs::row::rule(Act.c)}] $b [get $right w]
        }
        diffusion $kind $a $b [expr {min([get $left w], [get $right w])}]
    }
    foreach c [dict get $plan contacts] {
        lassign $c kind net x left right mark
        set heights {}
        if {$left ne ""} {
            lappend heights [side $left r [expr {$right eq "" ? $x + $c2 + $enclosure : $x}]]
        }
        if {$right ne ""} {
            lappend heights [side $right l [expr {$left eq "" ? $x - $c2 - $enclosure : $x}]]
        }
        set h [tcl::mathfunc::min {*}$heights]
        if {$kind eq "nmos"} {
            set y1 [expr {$::ebbs::row::nmos_band_bottom + $enclosure}]
            set y2 [expr {$::ebbs::row::nmos_band_bottom + $h - $enclosure}]
            set type ndiffc
        } else {
            set y1 [expr {$::ebbs::row::pmos_band_top - $h + $enclosure}]
            set y2 [expr {$::ebbs::row::pmos_band_top - $enclosure}]
            set type pdiffc
        }
        lassign [cleared $kind $net $x $y1 $y2] y1 y2
        rect $type [expr {$x - $c2}] $y1 [expr {$x + $c2}] $y2
        set pad $::ebbs::row::head_pad
        rect metal1 [expr {$x - $pad}] $y1 [expr {$x + $pad}] $y2
        lappend contact [dict create kind $kind net $net x $x y1 [::ebbs::row::snap $y1] y2 [::ebbs::row::snap $y2]]
        if {$net eq "VSS" && $kind eq "nmos"} {
            rect metal1 [expr {$x - $pad}] 0 [expr {$x + $pad}] $y2
        }
        if {$net eq "VDD" && $kind eq "pmos"} {
            rect metal1 [expr {$x - $pad}] $y1 [expr {$x + $pad}] $::ebbs::row::height
        }
    }
}

# A Metal1 wire of NET on track T over the diffusion of KIND, from the gate
# of FROM to the gate of TO. Declared before the chains are drawn, so that
# the contact strips of other nets there stop M1.b short of the wire. The
# diffusion below a shortened strip stays, as a device wider than its
# contacts.
proc ::ebbs::layout::pass {kind t net from to} {
    variable passes
    lappend passes [list $kind $t $net $from $to]
}

# Strip Y1 to Y2 of a contact of NET at X, shortened under every pass of
# another net
proc ::ebbs::layout::cleared {kind net x y1 y2} {
    variable passes
    set keep [expr {$::ebbs::row::rule(M1.a) / 2.0 + $::ebbs::row::rule(M1.b)}]
    foreach p $passes {
        lassign $p pkind t pnet from to
        if {$pkind ne $kind || $pnet eq $net} {
            continue
        }
        lassign [lsort -real [list [get $from x] [get $to x]]] a b
        if {$x < $a || $x > $b} {
            continue
        }
        if {$kind eq "pmos"} {
            set y1 [expr {max($y1, [::ebbs::row::track $t] + $keep)}]
        } else {
            set y2 [expr {min($y2, [::ebbs::row::track $t] - $keep)}]
        }
        if {$y2 - $y1 < $::ebbs::row::rule(Cnt.a) - 1e-9} {
            error "the $kind contact of $net at $x leaves no room for a contact under the $pnet wire on track $t"
        }
    }
    list $y1 $y2
}

# Places and draws both chains. HEADS gives each gate contact's track; a
# column whose gates share a net is joined in poly.
proc ::ebbs::layout::chains {chains columns heads} {
    variable topo
    variable widths
    variable plan
    set plan [::ebbs::place::plan $topo $widths $chains $columns $heads]
    frame [dict get $plan sites]
    foreach column $columns {
        foreach device $column {
            set head [expr {[dict exists $heads $device] ? [dict get $heads $device] : ""}]
            gate $device [dict get $plan devices $device x] $head
        }
        if {[llength $column] == 2} {
            lassign $column n p
            if {[get $n kind] eq "pmos"} {
                lassign [list $p $n] n p
            }
            set gn [dict get $topo devices $n g]
            set gp [dict get $topo devices $p g]
            if {$gn eq $gp} {
                poly_join $n $p
            } elseif {[get $n head] eq "" || [get $p head] eq ""} {
                error "column $n $p: split gates need a contact each"
            }
        }
    }
    joints $plan
    return $plan
}

# x of the contact of NET in KIND; INDEX picks one when there are several
proc ::ebbs::layout::cx {kind net {index 0}} {
    variable contact
    set found {}
    foreach c $contact {
        if {[dict get $c kind] eq $kind && [dict get $c net] eq $net} {
            lappend found [dict get $c x]
        }
    }
    set found [lsort -real $found]
    if {$index >= [llength $found]} {
        error "no contact $index of $net in the $kind chains"
    }
    return [lindex $found $index]
}

# Metal1 from the contact strip of KIND at X to height Y
proc ::ebbs::layout::stub {kind x y {half ""}} {
    variable contact
    if {$half eq ""} {
        set half [expr {$::ebbs::row::rule(M1.a) / 2.0}]
    }
    set c [contact_at $kind $x 1e-6]
    if {$c eq ""} {
        error "stub: no $kind contact at $x"
    }
    set y1 [dict get $c y1]
    set y2 [dict get $c y2]
    rect metal1 [expr {$x - $half}] [expr {min($y, $y1)}] [expr {$x + $half}] [expr {max($y, $y2)}]
}

# The contact of KIND within TOLERANCE of X, or ""
proc ::ebbs::layout::contact_at {kind x tolerance} {
    variable contact
    foreach c $contact {
        if {[dict get $c kind] eq $kind && abs([dict get $c x] - $x) <= $tolerance + 1e-6} {
            return $c
        }
    }
    return ""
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

# Short names for the cell scripts: a gate's x, a track's y, the Metal2
# track nearest to x
proc ::ebbs::layout::x {device} {get $device x}
proc ::ebbs::layout::y {t} {::ebbs::row::track $t}
proc ::ebbs::layout::m2 {x} {::ebbs::row::m2_track $x}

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
proc ::ebbs::layout::htrack {k x1 x2 {half ""}} {
    if {$half eq ""} {
        set half $::ebbs::row::head_pad
    }
    set y [::ebbs::row::track $k]
    set w [expr {$::ebbs::row::rule(M1.a) / 2.0}]
    rect metal1 [expr {min($x1, $x2) - $half}] [expr {$y - $w}] [expr {max($x1, $x2) + $half}] [expr {$y + $w}]
}

# Via1 on a Metal2 track, with its Metal1 endcaps along DIR (v or h)
proc ::ebbs::layout::via {x y {dir v}} {
    on_track $x
    set a $::ebbs::row::via_pad_x
    set b $::ebbs::row::via_pad_y
    if {$dir eq "h"} {
        lassign [list $b $a] a b
    }
    set cut [expr {$::ebbs::row::rule(M2.a) / 2.0}]
    rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal2 [expr {$x - $cut}] [expr {$y - $::ebbs::row::via_pad_y}] [expr {$x + $cut}] [expr {$y + $::ebbs::row::via_pad_y}]
    rect via1 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc ::ebbs::layout::on_track {x} {
    if {abs([::ebbs::row::m2_track $x] - $x) > 1e-6} {
        error "x $x is not on a Metal2 track"
    }
}

# Vertical Metal2 strap on a track through vias at heights Y; each Y may be
# {y dir} to turn that via's Metal1 endcaps
proc ::ebbs::layout::strap {x args} {
    set ys {}
    foreach spec $args {
        lassign $spec y dir
        via $x $y [expr {$dir eq "" ? "v" : $dir}]
        lappend ys $y
        foreach kind {nmos pmos} {
            if {abs($y - [band_via $kind]) < 1e-6} {
                landing $kind $x
            }
        }
    }
    set half [expr {$::ebbs::row::rule(M2.a) / 2.0}]
    set b $::ebbs::row::via_pad_y
    rect metal2 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $b}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $b}]
}

# Metal1 under an in-band via, as wide as a contact strip and large enough
# for M1.d when the strip is short
proc ::ebbs::layout::landing {kind x} {
    set half $::ebbs::row::head_pad
    set c [contact_at $kind $x $::ebbs::row::strap_tolerance]
    if {$c ne ""} {
        set x [dict get $c x]
    }
    set h [expr {ceil($::ebbs::row::rule(M1.d) / (2 * $half) / $::ebbs::row::grid) * $::ebbs::row::grid}]
    set inset $::ebbs::row::rule(Cnt.c)
    if {$kind eq "nmos"} {
        set y1 [expr {$::ebbs::row::nmos_band_bottom + $inset}]
        set y2 [expr {$y1 + $h}]
    } else {
        set y2 [expr {$::ebbs::row::pmos_band_top - $inset}]
        set y1 [expr {$y2 - $h}]
    }
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via heights inside the bands, on the contact strips
proc ::ebbs::layout::band_via {kind} {
    set inset [expr {$::ebbs::row::rule(Cnt.c) + $::ebbs::row::via_pad_y}]
    if {$kind eq "nmos"} {
        return [::ebbs::row::snap [expr {$::ebbs::row::nmos_band_bottom + $inset}]]
    }
    return [::ebbs::row::snap [expr {$::ebbs::row::pmos_band_top - $inset}]]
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

# Pin bar on Metal1 track T from X1 to X2, made taller where a short bar
# would miss M1.d
proc ::ebbs::layout::pin_span {name t x1 x2} {
    set grid [expr {2 * $::ebbs::row::grid}]
    set h [expr {max($::ebbs::row::rule(M1.a), ceil($::ebbs::row::rule(M1.d) / ($x2 - $x1) / $grid) * $grid)}]
    set y [::ebbs::row::track $t]
    pin $name $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# Pin bar on Metal1 track T through the gate contact at X, long enough to
# land Via1 on the two Metal2 tracks nearest to it
proc ::ebbs::layout::pin_bar {name t x} {
    set left [::ebbs::row::m2_track [expr {$x - $::ebbs::row::site_width / 2.0}]]
    set right [expr {$left + $::ebbs::row::site_width}]
    set e $::ebbs::row::via_pad_y
    set y [::ebbs::row::track $t]
    set x1 [expr {min($x - $::ebbs::row::head_pad, $left - $e)}]
    set x2 [expr {max($x + $::ebbs::row::head_pad, $right + $e)}]
    pin_span $name $t $x1 $x2
}

# WIRING OF THE DFFR FAMILY

# m1 on track 3 to the forward inverter and on track 8 between its PMOS
# contacts, m2 on track 7 to the keeper
proc ::ebbs::layout::master_wires {} {
    set yn [band_via nmos]
    set yp [band_via pmos]
    set s [m2 [cx nmos m1]]
    strap $s $yn $yp [list [y 3] h]
    htrack 3 $s [x MFN]
    foreach c [list [cx pmos m1 0] [cx pmos m1 1]] {
        stub pmos $c [y 8]
    }
    htrack 8 [cx pmos m1 0] [cx pmos m1 1] [expr {$::ebbs::row::rule(M1.a) / 2.0}]
    name m1 [x MKN2] [y 3]

    set s [m2 [cx nmos m2]]
    strap $s $yn $yp [list [y 7] h]
    htrack 7 [x MKP1] $s
    name m2 [x MKN1] [y 7]
}

# s1 on track 3 to the slave NAND, s2 on track 7 to the feedback and the
# output; the s1 strap takes a via on each of TRACKS
proc ::ebbs::layout::slave_wires {{tracks 3}} {
    set yn [band_via nmos]
    set yp [band_via pmos]
    set vias {}
    foreach t $tracks {
        lappend vias [list [y $t] h]
    }
    set s [m2 [cx nmos s1]]
    strap $s $yn $yp {*}$vias
    htrack 3 $s [x MLN2]
    name s1 [x MLN1] [y 3]

    set s [m2 [cx nmos s2]]
    strap $s $yn [list [y 7] h]
    stub pmos [cx pmos s2] [y 7]
    htrack 7 [x MBP1] [x MQP]
    name s2 [x MLN2] [y 7]
}

# Q drains joined past the output gate's contact, the pin on track 5
proc ::ebbs::layout::output_wires {} {
    set q [cx nmos Q]
    stub nmos $q [y 5]
    stub pmos $q [y 5]
    set right [m2 [expr {$q + $::ebbs::row::site_width / 2.0}]]
    pin_span Q 5 [expr {$q - $::ebbs::row::rule(M1.a) / 2.0}] [expr {$right + $::ebbs::row::via_pad_y}]
}
