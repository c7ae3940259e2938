# Sizing files hold the loop's widths (um) and tapers; device widths follow
# from them and the topology.

namespace eval ::ebbs::sizing {}

proc ::ebbs::sizing::path {cell} {
    return [file join $::ebbs::root cells $cell sizing.tcl]
}

proc ::ebbs::sizing::snap {w} {
    return [::ebbs::row::snap $w]
}

proc ::ebbs::sizing::load {cell {file ""}} {
    if {$file eq ""} {
        set file [path $cell]
    }
    return [parse [::ebbs::slurp "sizing of $cell" $file] "sizing of $cell ($file)"]
}

proc ::ebbs::sizing::parse {text where} {
    set values {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} n] || $n != 3} {
            error "$where: line $lineno is not 'width|taper NAME VALUE': $line"
        }
        lassign $line what name value
        if {$what ni {width taper}} {
            error "$where: line $lineno: unknown entry '$what'"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$where: line $lineno: '$value' is not a positive number"
        }
        if {[dict exists $values $name]} {
            error "$where: line $lineno: $name given twice"
        }
        dict set values $name [dict create what $what value $value]
    }
    return $values
}

proc ::ebbs::sizing::value {sizing name what} {
    if {![dict exists $sizing $name]} {
        error "sizing has no $what '$name'"
    }
    if {[dict get $sizing $name what] ne $what} {
        error "sizing gives '$name' as [dict get $sizing $name what], not $what"
    }
    return [dict get $sizing $name value]
}

# Widest device next to the rail; WIDTHS are counted from the rail
proc ::ebbs::sizing::check_stack {name widths} {
    set rail [lindex $widths 0]
    set k 0
    foreach w $widths {
        if {$w > $rail + 1e-9} {
            error "stack $name: device $k ($w um) is wider than the device at the rail ($rail um)"
        }
        incr k
    }
}

# Device widths of a cell as a dict NAME -> um, checked against the template
proc ::ebbs::sizing::widths {topo sizing} {
    set widths {}
    set instack {}
    dict for {stack s} [dict get $topo stacks] {
        set w0 [value $sizing [dict get $s w0] width]
        set g [value $sizing [dict get $s taper] taper]
        if {$g < 0.5 || $g > 1.0} {
            error "stack $stack: taper $g is outside 0.5 to 1"
        }
        set k 0
        set list {}
        foreach dev [dict get $s devices] {
            set scale [dict get $topo devices $dev scale]
            set w [snap [expr {$w0 * $scale * pow($g, $k)}]]
            # a device shared by two stacks (a mux's gating device) must
            # come out the same in both
            if {[dict exists $widths $dev] && abs([dict get $widths $dev] - $w) > 1e-9} {
                error "device $dev: stack $stack gives $w um, an earlier stack [dict get $widths $dev] um"
            }
            dict set widths $dev $w
            lappend list $w
            lappend instack $dev
            incr k
        }
        check_stack $stack $list
    }
    dict for {dev d} [dict get $topo devices] {
        if {$dev in $instack} {
            if {[dict get $d w] ne ""} {
                error "device $dev: has -w but is in a stack"
            }
            continue
        }
        if {[dict get $d w] eq ""} {
            error "device $dev: no width parameter"
        }
        dict set widths $dev [snap [expr {[value $sizing [dict get $d w] width] * [dict get $d scale]}]]
    }
    dict for {dev w} $widths {
        set kind [dict get $topo devices $dev kind]
        if {$w < $::ebbs::row::width_min - 1e-9} {
            error "device $dev: $w um is under the kit's minimum width $::ebbs::row::width_min um"
        }
        if {$w > [::ebbs::row::band $kind] + 1e-9} {
            error "device $dev: $w um is over the $kind band of [::ebbs::row::band $kind] um"
        }
    }
    dict for {param f} [dict get $topo free] {
        set v [value $sizing $param [expr {[string match *taper* $param] ? "taper" : "width"}]]
        if {$v < [dict get $f min] - 1e-9 || $v > [dict get $f max] + 1e-9} {
            error "free $param: $v is outside [dict get $f min] to [dict get $f max]"
        }
    }
    return $widths
}

# Range ends of the free widths: the sizing with PARAM at its low or high end
proc ::ebbs::sizing::at_end {topo sizing param end} {
    set f [dict get $topo free $param]
    dict set sizing $param value [dict get $f $end]
    return $sizing
}

proc ::ebbs::sizing::write {sizing file header} {
    set fh [open $file w]
    puts $fh "# $header"
    dict for {name entry} $sizing {
        puts $fh [format "%-5s %-12s %s" [dict get $entry what] $name [dict get $entry value]]
    }
    close $fh
}
