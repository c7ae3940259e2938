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

# Widths of a stack's devices counted from the rail: the innermost gets
# INNER and each device nearer the rail 1/G times the one above it
proc ::ebbs::sizing::graded {inner g n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} {
        lappend list [expr {$inner * pow($g, $k - $n + 1)}]
    }
    return $list
}

# Why a sizing lies outside the cell's region, or "" inside it: a free
# variable off its range, or a stack whose rail device no longer fits its
# band or the track above it
proc ::ebbs::sizing::outside {topo sizing} {
    dict for {param f} [dict get $topo free] {
        set v [value $sizing $param [expr {[string match *taper* $param] ? "taper" : "width"}]]
        if {$v < [dict get $f min] - 1e-9 || $v > [dict get $f max] + 1e-9} {
            return "free $param: $v is outside [dict get $f min] to [dict get $f max]"
        }
    }
    dict for {stack s} [dict get $topo stacks] {
        set g [value $sizing [dict get $s taper] taper]
        if {$g < 0.5 || $g > 1.0} {
            return "stack $stack: taper $g is outside 0.5 to 1"
        }
        set devices [dict get $s devices]
        set rail [lindex $devices 0]
        set kind [dict get $topo devices $rail kind]
        set w [snap [expr {[lindex [graded [value $sizing [dict get $s inner] width] $g [llength $devices]] 0] \
            * [dict get $topo devices $rail scale]}]]
        set max [dict get $s max]
        if {$max eq ""} {
            set max [::ebbs::row::band $kind]
        }
        if {$w > $max + 1e-9} {
            return "stack $stack: rail device $rail at $w um is over its limit of $max um"
        }
    }
    return ""
}

# Device widths of a cell as a dict NAME -> um, checked against the template
proc ::ebbs::sizing::widths {topo sizing} {
    set why [outside $topo $sizing]
    if {$why ne ""} {
        error $why
    }
    set widths {}
    set instack {}
    dict for {stack s} [dict get $topo stacks] {
        set inner [value $sizing [dict get $s inner] width]
        set g [value $sizing [dict get $s taper] taper]
        set devices [dict get $s devices]
        set list {}
        foreach dev $devices w [graded $inner $g [llength $devices]] {
            set w [snap [expr {$w * [dict get $topo devices $dev scale]}]]
            # a device shared by two stacks (a mux's gating device) must
            # come out the same in both
            if {[dict exists $widths $dev] && abs([dict get $widths $dev] - $w) > 1e-9} {
                error "device $dev: stack $stack gives $w um, an earlier stack [dict get $widths $dev] um"
            }
            dict set widths $dev $w
            lappend list $w
            lappend instack $dev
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
