# Placement of diffusion chains. Pure Tcl, so that Magic's layout scripts
# and the tests share it. Numbers come from template/row.tcl.
#
# A chain is written as nets and devices in turn, left to right, with "|"
# for a diffusion break:  VSS MDN1 ~nd MDN2 dg MWN m1 | VSS MQN +Q
# A net between two devices is their shared diffusion. Marks on a net:
#   ~  uncontacted joint inside a series stack
#   *  contact under a Metal2 strap, within the strap tolerance of a track
#   +  contact far enough from the gates for a Metal1 wire to pass their heads

namespace eval ::ebbs::place {}

proc ::ebbs::place::token {text} {
    set mark ""
    if {[string index $text 0] in {~ * +}} {
        set mark [string index $text 0]
        set text [string range $text 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z_0-9]*$} $text]} {
        error "'$text' is not a net name"
    }
    return [list $text $mark]
}

# Segments of one chain: each a dict with nets {{name mark} ...} and devices
proc ::ebbs::place::parse {kind text} {
    set segments {}
    foreach part [split [string map {\n " "} $text] |] {
        set words [regexp -all -inline {\S+} $part]
        if {![llength $words]} {
            error "chain $kind: empty segment"
        }
        if {[llength $words] % 2 == 0} {
            error "chain $kind: segment '[join $words]' does not start and end with a net"
        }
        set nets {}
        set devices {}
        foreach {net device} $words {
            if {[catch {token $net} parsed]} {
                error "chain $kind: $parsed"
            }
            lappend nets $parsed
            if {$device ne ""} {
                lappend devices $device
            }
        }
        lappend segments [dict create nets $nets devices $devices]
    }
    return $segments
}

# Every device terminal in the topology that touches NET, as DEVICE.PIN
proc ::ebbs::place::reached_by {topo net} {
    set out {}
    dict for {name d} [dict get $topo devices] {
        foreach pin {d g s} {
            if {[dict get $d $pin] eq $net} {
                lappend out $name.$pin
            }
        }
    }
    return $out
}

proc ::ebbs::place::check {topo kind segments} {
    foreach segment $segments {
        set nets [dict get $segment nets]
        set devices [dict get $segment devices]
        foreach {first mark} [lindex $nets 0] break
        if {$mark eq "~"} {
            error "chain $kind: uncontacted net $first at a chain end"
        }
        if {[lindex $nets end 1] eq "~"} {
            error "chain $kind: uncontacted net [lindex $nets end 0] at a chain end"
        }
        for {set i 0} {$i < [llength $devices]} {incr i} {
            set device [lindex $devices $i]
            if {![dict exists $topo devices $device]} {
                error "chain $kind: no device $device"
            }
            set d [dict get $topo devices $device]
            if {[dict get $d kind] ne $kind} {
                error "chain $kind: $device is [dict get $d kind]"
            }
            set left [lindex $nets $i 0]
            set right [lindex $nets [expr {$i + 1}] 0]
            set terminals [lsort [list [dict get $d d] [dict get $d s]]]
            if {[lsort [list $left $right]] ne $terminals} {
                foreach net [list $left $right] {
                    if {$net ni $terminals} {
                        error "chain $kind: joint $net beside $device is not one of its terminals ([join $terminals { and }])"
                    }
                }
                error "chain $kind: $device has [join $terminals { and }], not $left and $right"
            }
        }
        # An uncontacted node must belong to its two devices alone
        for {set i 1} {$i < [llength $devices]} {incr i} {
            lassign [lindex $nets $i] net mark
            if {$mark ne "~"} {
                continue
            }
            if {$net in [dict get $topo ports]} {
                error "chain $kind: uncontacted joint on port $net"
            }
            set pair [lrange $devices [expr {$i - 1}] $i]
            foreach hit [reached_by $topo $net] {
                set device [lindex [split $hit .] 0]
                set pin [lindex [split $hit .] 1]
                if {$device ni $pair || $pin eq "g"} {
                    error "chain $kind: uncontacted joint on $net, which $hit must also reach"
                }
            }
        }
    }
}

proc ::ebbs::place::width_of {widths device} {
    if {![dict exists $widths $device]} {
        error "no width for $device"
    }
    return [dict get $widths $device]
}

# Smallest contact position at or after X within the strap tolerance of a
# Metal2 track
proc ::ebbs::place::strap_after {x} {
    set tolerance $::ebbs::row::strap_tolerance
    set track [::ebbs::row::m2_track $x]
    if {abs($x - $track) <= $tolerance + 1e-9} {
        return [::ebbs::row::snap $x]
    }
    if {$track < $x} {
        set track [expr {$track + $::ebbs::row::site_width}]
    }
    return [::ebbs::row::snap [expr {$track - $tolerance}]]
}

# Greatest contact position at or before X within the tolerance of a track
proc ::ebbs::place::strap_before {x} {
    set tolerance $::ebbs::row::strap_tolerance
    set track [::ebbs::row::m2_track $x]
    if {abs($x - $track) <= $tolerance + 1e-9} {
        return [::ebbs::row::snap $x]
    }
    if {$track > $x} {
        set track [expr {$track - $::ebbs::row::site_width}]
    }
    return [::ebbs::row::snap [expr {$track + $tolerance}]]
}

# Contact distance from a gate for a joint of MARK beside a device of width W
proc ::ebbs::place::reach {w mark} {
    set offset [::ebbs::row::contact_offset $w]
    if {$mark eq "+"} {
        set offset [expr {max($offset, $::ebbs::row::wire_pass)}]
    }
    return $offset
}

# Places both chains against the column order. COLUMNS lists the columns
# left to right, each the devices whose gates share its x. Returns a dict:
#   devices  name -> {kind x w}
#   contacts list of {kind net x left right mark}; left or right is "" at an end
#   joints   list of {kind net left right} for uncontacted joints
#   width    cell width on the site grid
# HEADS gives the Metal1 track of each gate contact, so that heads of
# neighbouring columns keep Gat.b.
proc ::ebbs::place::plan {topo widths chains columns {heads {}}} {
    set r $::ebbs::row::rule(Cnt.a)
    set end [expr {$r / 2.0 + $::ebbs::row::rule(Cnt.c)}]

    # PARSE AND CHECK
    set order {}
    set segmentsOf {}
    dict for {kind text} $chains {
        set segments [parse $kind $text]
        check $topo $kind $segments
        dict set segmentsOf $kind $segments
        foreach segment $segments {
            foreach device [dict get $segment devices] {
                if {[dict exists $order $device]} {
                    error "chain $kind: $device is placed twice"
                }
                dict set order $device $kind
            }
        }
    }
    dict for {device d} [dict get $topo devices] {
        if {![dict exists $order $device]} {
            error "device $device is in no chain"
        }
    }
    set columnOf {}
    set index 0
    foreach column $columns {
        foreach device $column {
            if {![dict exists $order $device]} {
                error "column [expr {$index + 1}]: $device is in no chain"
            }
            if {[dict exists $columnOf $device]} {
                error "column [expr {$index + 1}]: $device is in two columns"
            }
            dict set columnOf $device $index
        }
        incr index
    }
    dict for {device kind} $order {
        if {![dict exists $columnOf $device]} {
            error "device $device is in no column"
        }
    }

    # Left neighbour of each device in its chain, and the joint between
    set previous {}
    set ends {}
    dict for {kind segments} $segmentsOf {
        set last ""
        foreach segment $segments {
            set nets [dict get $segment nets]
            set devices [dict get $segment devices]
            foreach device $devices {
                if {$last ne "" && [dict get $columnOf $device] <= [dict get $columnOf $last]} {
                    error "chain $kind: $device is not right of $last in the columns"
                }
                set last $device
            }
            dict set previous [lindex $devices 0] [list "" [lindex $nets 0]]
            for {set i 1} {$i < [llength $devices]} {incr i} {
                dict set previous [lindex $devices $i] [list [lindex $devices [expr {$i - 1}]] [lindex $nets $i]]
            }
            dict set ends [lindex $devices end] [lindex $nets end]
        }
    }

    # COLUMNS LEFT TO RIGHT
    set placed {}
    set contacts {}
    set joints {}
    set diffusionEnd {}
    set x 0
    set first 1
    set last {}
    foreach column $columns {
        set bound [expr {$first ? 0 : $x + $::ebbs::row::head_clearance}]
        foreach a $last {
            foreach b $column {
                if {![dict exists $heads $a] || ![dict exists $heads $b]} {
                    continue
                }
                switch -- [expr {abs([dict get $heads $a] - [dict get $heads $b])}] {
                    0 {set bound [expr {max($bound, $x + $::ebbs::row::head_pitch)}]}
                    1 {set bound [expr {max($bound, $x + $::ebbs::row::head_corner_pitch)}]}
                }
            }
        }
        set last $column
        set starts {}
        foreach device $column {
            set kind [dict get $order $device]
            set w [width_of $widths $device]
            lassign [dict get $previous $device] left joint
            lassign $joint net mark
            if {$left eq ""} {
                # chain start: after the cell edge or the last break
                if {[dict exists $diffusionEnd $kind]} {
                    set low [expr {[dict get $diffusionEnd $kind] + $::ebbs::row::diffusion_break + $end}]
                } else {
                    set low [expr {$::ebbs::row::edge_space + $end}]
                }
                if {$mark eq "*"} {
                    set low [strap_after $low]
                }
                dict set starts $device $low
                set need [expr {$low + [reach $w $mark]}]
            } elseif {$mark eq "~"} {
                set pitch $::ebbs::row::uncontacted_pitch
                if {abs([dict get $placed $left w] - $w) > 1e-9} {
                    set pitch $::ebbs::row::stepped_pitch
                }
                set need [expr {[dict get $placed $left x] + $pitch}]
                lappend joints [list $kind $net $left $device]
            } else {
                set lw [dict get $placed $left w]
                set c [expr {[dict get $placed $left x] + [reach $lw $mark]}]
                if {$mark eq "*"} {
                    set c [strap_after $c]
                }
                set c [::ebbs::row::snap $c]
                lappend contacts [list $kind $net $c $left $device $mark]
                set need [expr {$c + [reach $w $mark]}]
            }
            set bound [expr {max($bound, $need)}]
        }
        set x [::ebbs::row::snap $bound]
        set first 0
        foreach device $column {
            set kind [dict get $order $device]
            set w [width_of $widths $device]
            dict set placed $device [dict create kind $kind x $x w $w]
            if {[dict exists $starts $device]} {
                lassign [lindex [dict get $previous $device] 1] net mark
                set c [expr {$x - [reach $w $mark]}]
                if {$mark eq "*"} {
                    set c [strap_before $c]
                }
                lappend contacts [list $kind $net [::ebbs::row::snap $c] "" $device $mark]
            }
            if {[dict exists $ends $device]} {
                lassign [dict get $ends $device] net mark
                set c [expr {$x + [reach $w $mark]}]
                if {$mark eq "*"} {
                    set c [strap_after $c]
                }
                set c [::ebbs::row::snap $c]
                lappend contacts [list $kind $net $c $device "" $mark]
                dict set diffusionEnd $kind [expr {$c + $end}]
            }
        }
    }

    # Strapped joints of one net in both chains share a strap where their
    # diffusion allows: the contact further left moves right to the other
    set moved {}
    foreach c $contacts {
        lassign $c kind net x left right mark
        if {$mark eq "*" && $left ne "" && $right ne ""} {
            set high [expr {[dict get $placed $right x] - [reach [dict get $placed $right w] $mark]}]
            foreach o $contacts {
                lassign $o okind onet ox
                if {$okind ne $kind && $onet eq $net && [lindex $o 5] eq "*" && $ox > $x && $ox <= $high + 1e-9} {
                    set x $ox
                }
            }
        }
        lappend moved [list $kind $net $x $left $right $mark]
    }
    set contacts $moved

    set right 0
    dict for {kind e} $diffusionEnd {
        set right [expr {max($right, $e + $::ebbs::row::edge_space)}]
    }
    set sites [expr {int(ceil($right / $::ebbs::row::site_width - 1e-9))}]
    return [dict create devices $placed contacts $contacts joints $joints \
        sites $sites width [::ebbs::row::snap [expr {$sites * $::ebbs::row::site_width}]]]
}
