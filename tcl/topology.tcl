# Topology files are Tcl scripts run in a safe interpreter that knows only
# the commands below; everything they declare ends up in one dict.

namespace eval ::ebbs::topology {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
}

proc ::ebbs::topology::path {cell} {
    return [file join $::ebbs::root cells $cell topology.tcl]
}

proc ::ebbs::topology::load {cell {file ""}} {
    if {$file eq ""} {
        set file [path $cell]
    }
    set text [::ebbs::slurp "topology of $cell" $file]

    set topo [dict create name "" ports {} directions {} devices {} order {} \
        stacks {} latches {} free {} function {} storage {} kind logic]
    set interp [interp create -safe]
    foreach command {cell device stack latch free function storage} {
        $interp alias $command ::ebbs::topology::_$command
    }
    variable current $topo
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    set topo $current
    unset current
    if {$failed} {
        error "topology of $cell ($file): $message"
    }
    if {[dict get $topo name] ne $cell} {
        error "topology of $cell ($file): declares cell '[dict get $topo name]'"
    }
    validate $topo
    return $topo
}

# CELL NAME -ports {...} -inputs {...} -outputs {...} ?-kind logic|tap|fill?
proc ::ebbs::topology::_cell {name args} {
    variable current
    set options [dict merge {-inputs {} -outputs {} -kind logic} $args]
    foreach key [dict keys $options] {
        if {$key ni {-ports -inputs -outputs -kind}} {
            error "cell: unknown option $key"
        }
    }
    if {![dict exists $options -ports]} {
        error "cell: -ports is required"
    }
    dict set current name $name
    dict set current ports [dict get $options -ports]
    dict set current kind [dict get $options -kind]
    set directions {}
    foreach port [dict get $options -ports] {
        if {$port in [dict get $options -inputs]} {
            dict set directions $port input
        } elseif {$port in [dict get $options -outputs]} {
            dict set directions $port output
        } elseif {$port in {VDD VSS}} {
            dict set directions $port supply
        } else {
            error "cell: port $port has no direction"
        }
    }
    dict set current directions $directions
}

# DEVICE NAME nmos|pmos D G S ?-w PARAM? ?-scale F? ?-bulk NET?
proc ::ebbs::topology::_device {name kind drain gate source args} {
    variable current
    variable models
    if {![dict exists $models $kind]} {
        error "device $name: unknown kind '$kind'"
    }
    if {[dict exists $current devices $name]} {
        error "device $name: declared twice"
    }
    set options [dict merge [list -w "" -scale 1.0 -bulk [expr {$kind eq "nmos" ? "VSS" : "VDD"}]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-w -scale -bulk}} {
            error "device $name: unknown option $key"
        }
    }
    dict set current devices $name [dict create kind $kind d $drain g $gate s $source \
        b [dict get $options -bulk] w [dict get $options -w] scale [dict get $options -scale]]
    dict lappend current order $name
}

# STACK NAME -devices {rail ... output} -inner PARAM -taper PARAM ?-max UM?
# -max is the widest the rail device can be drawn, when a track above it
# carries a wire; the band is the limit otherwise
proc ::ebbs::topology::_stack {name args} {
    variable current
    foreach key {-devices -inner -taper} {
        if {![dict exists $args $key]} {
            error "stack $name: $key is required"
        }
    }
    foreach key [dict keys $args] {
        if {$key ni {-devices -inner -taper -max}} {
            error "stack $name: unknown option $key"
        }
    }
    set max ""
    if {[dict exists $args -max]} {
        set max [dict get $args -max]
        if {![string is double -strict $max] || $max <= 0} {
            error "stack $name: -max '$max' is not a width"
        }
    }
    dict set current stacks $name [dict create devices [dict get $args -devices] \
        inner [dict get $args -inner] taper [dict get $args -taper] max $max]
}

# LATCH NAME -store NODE -forward {devices} -feedback {devices} -clocked 0|1
proc ::ebbs::topology::_latch {name args} {
    variable current
    dict set current latches $name [dict merge {-clocked 0} $args]
}

# FREE PARAM -min X -max Y
proc ::ebbs::topology::_free {param args} {
    variable current
    foreach key {-min -max} {
        if {![dict exists $args $key]} {
            error "free $param: $key is required"
        }
    }
    dict set current free $param [dict create min [dict get $args -min] max [dict get $args -max]]
}

# FUNCTION OUTPUT EXPRESSION  or  FUNCTION OUTPUT -flop {clock C data D ?clear R? ?set S?}
proc ::ebbs::topology::_function {output args} {
    variable current
    dict set current function $output $args
}

# STORAGE NODE ...: nets labelled in the layout for the benches
proc ::ebbs::topology::_storage {args} {
    variable current
    dict set current storage $args
}

proc ::ebbs::topology::validate {topo} {
    set name [dict get $topo name]
    set ports [dict get $topo ports]
    foreach rail {VDD VSS} {
        if {$rail ni $ports} {
            error "topology of $name: no $rail port"
        }
    }
    set nets {}
    set terminals {}
    dict for {dev d} [dict get $topo devices] {
        foreach pin {d g s b} {
            set net [dict get $d $pin]
            dict incr nets $net
            dict lappend terminals $net $dev $pin
        }
    }
    foreach port $ports {
        if {[dict size [dict get $topo devices]] && ![dict exists $nets $port]} {
            error "topology of $name: port $port is not connected"
        }
    }
    dict for {stack s} [dict get $topo stacks] {
        set devices [dict get $s devices]
        set kinds {}
        foreach dev $devices {
            if {![dict exists $topo devices $dev]} {
                error "stack $stack: no device $dev"
            }
            lappend kinds [dict get $topo devices $dev kind]
        }
        if {[llength [lsort -unique $kinds]] != 1} {
            error "stack $stack: devices of both kinds"
        }
        set rail [expr {[lindex $kinds 0] eq "nmos" ? "VSS" : "VDD"}]
        set first [dict get $topo devices [lindex $devices 0]]
        if {$rail ni [list [dict get $first s] [dict get $first d]]} {
            error "stack $stack: [lindex $devices 0] is not on $rail"
        }
        set node [expr {[dict get $first s] eq $rail ? [dict get $first d] : [dict get $first s]}]
        foreach dev [lrange $devices 1 end] {
            set d [dict get $topo devices $dev]
            if {[dict get $d s] eq $node} {
                set node [dict get $d d]
            } elseif {[dict get $d d] eq $node} {
                set node [dict get $d s]
            } else {
                error "stack $stack: $dev is not in series with the device before it"
            }
        }
    }

    # A net on one terminal only is most often a misspelt name, which leaves
    # the right net on one terminal too, so every such net is named. They are
    # looked for after the stacks, whose messages say more about a broken chain.
    set loose {}
    dict for {net count} $nets {
        if {$count == 1 && $net ni $ports} {
            lassign [dict get $terminals $net] dev pin
            set terminal [dict get {d drain g gate s source b bulk} $pin]
            lappend loose "topology of $name: net $net reaches only the $terminal ($pin) of $dev and is not a port"
        }
    }
    if {[llength $loose]} {
        error [join $loose \n]
    }

    dict for {param f} [dict get $topo free] {
        set kinds {}
        dict for {dev d} [dict get $topo devices] {
            if {[dict get $d w] eq $param} {
                lappend kinds [dict get $d kind]
            }
        }
        dict for {stack s} [dict get $topo stacks] {
            if {[dict get $s inner] eq $param} {
                lappend kinds [dict get $topo devices [lindex [dict get $s devices] 0] kind]
            }
        }
        if {![llength $kinds] && ![string match *taper* $param]} {
            error "free $param: no device uses it"
        }
    }
    return
}

# Nets of a cell that are not ports
proc ::ebbs::topology::internal_nets {topo} {
    set nets {}
    dict for {dev d} [dict get $topo devices] {
        foreach pin {d g s} {
            set net [dict get $d $pin]
            if {$net ni [dict get $topo ports] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Whether a loaded cell has a flip-flop output
proc ::ebbs::topology::is_flop {topo} {
    dict for {output spec} [dict get $topo function] {
        if {[lindex $spec 0] eq "-flop"} {
            return 1
        }
    }
    return 0
}
