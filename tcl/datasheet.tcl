#!/usr/bin/env tclsh
#   tclsh tcl/datasheet.tcl CELL -typ LIB -slow LIB ?-out FILE? ?-bench DIR?

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

namespace eval ::ebbs::datasheet {
    # Table point of the figures (second slew, second load)
    variable slew_index 1
    variable load_index 1
}

proc ::ebbs::datasheet::usage {} {
    puts stderr "usage: tclsh tcl/datasheet.tcl CELL -typ LIB -slow LIB ?-out FILE? ?-bench DIR?"
    exit 2
}

# Path as the project names it, or the file name alone outside the project
proc ::ebbs::datasheet::project_path {file} {
    set file [file normalize $file]
    set root $::ebbs::root/
    if {[string first $root $file] == 0} {
        return [string range $file [string length $root] end]
    }
    return [file tail $file]
}

proc ::ebbs::datasheet::lef_size {file} {
    set text [::ebbs::slurp "LEF" $file]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "LEF ($file): no SIZE line"
    }
    return [list $width $height]
}

# Figures in ps, fF, fJ and nW with about three significant digits
proc ::ebbs::datasheet::figure {value scale} {
    set x [expr {$value * $scale}]
    if {abs($x) >= 100} {
        return [format %.0f $x]
    } elseif {abs($x) >= 10} {
        return [format %.1f $x]
    }
    return [format %.2f $x]
}

proc ::ebbs::datasheet::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright [expr {$first ? "   * - $cell" : "     - $cell"}]]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc ::ebbs::datasheet::title {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc ::ebbs::datasheet::function_text {topo} {
    set name [dict get $topo name]
    if {[dict get $topo kind] ne "logic"} {
        return "$name has no logic. It ties the NWell to VDD and the substrate to VSS."
    }
    set sentences {}
    dict for {output spec} [dict get $topo function] {
        switch -- [lindex $spec 0] {
            -logic {
                lappend sentences "$output is ``[lindex $spec 1]``."
            }
            -flop {
                set flop [lindex $spec 1]
                set sentence "$output takes the value of [dict get $flop data] on the rising edge of [dict get $flop clock]"
                if {[dict exists $flop scan_in] && [dict exists $flop scan_enable]} {
                    append sentence ", or that of [dict get $flop scan_in] while [dict get $flop scan_enable] is high"
                }
                if {[dict exists $flop enable]} {
                    append sentence " while [dict get $flop enable] is high, and keeps its value while [dict get $flop enable] is low"
                }
                lappend sentences "$sentence."
                if {[dict exists $flop clear]} {
                    lappend sentences "While [dict get $flop clear] is low, $output is held at 0."
                }
                if {[dict exists $flop set]} {
                    lappend sentences "While [dict get $flop set] is low, $output is held at 1."
                }
                if {[dict exists $flop clear] && [dict exists $flop set]} {
                    lappend sentences "[dict get $flop clear] wins when both are low."
                }
            }
        }
    }
    return [join $sentences " "]
}

# ENERGY

# Files of a flip-flop's energy figures at tt and ss in a bench folder
proc ::ebbs::datasheet::energy_files {bench cell} {
    lmap corner {tt ss} {file join $bench $cell $corner energy.tcl}
}

# The dict that ::ebbs::energy::measure returned, as the bench wrote it.
# Comment lines may open the file; every figure and every node of the
# table must read as numbers.
proc ::ebbs::datasheet::read_energy {file} {
    set text [::ebbs::slurp "energy" $file]
    set text [regsub {^(\s*#[^\n]*\n)*} $text ""]
    if {[catch {dict size $text} size] || !$size} {
        error "energy ($file): not a dict of figures"
    }
    foreach key {energy e_clock_fj e_toggle_fj e_model e_model_ratio} {
        if {![dict exists $text $key] || ![number [dict get $text $key]]} {
            error "energy ($file): $key is missing or not a number"
        }
    }
    if {![dict exists $text nodes] || [catch {dict size [dict get $text nodes]} count] || !$count} {
        error "energy ($file): no node table"
    }
    dict for {net node} [dict get $text nodes] {
        foreach key {a c_ff share} {
            if {[catch {dict get $node $key} value] || ![number $value]} {
                error "energy ($file): node $net has no number for $key"
            }
        }
    }
    return $text
}

proc ::ebbs::datasheet::number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}

# Section of the energy figures at both corners and the node table at tt
proc ::ebbs::datasheet::energy_section {typical slowest} {
    set lines [title "Energy per cycle" -]
    lappend lines "Energy per cycle is the energy that VDD and the rising inputs deliver at 100 MHz with 40 ps\
        edges and 4 fF on Q, less the energy into the load and the leakage. At 10% data activity it is\
        0.9 times the clock-only energy, the mean of D held low and D held high, plus 0.1 times the\
        toggle energy, with D changing every cycle. E_model is the activity-capacitance model, the sum\
        over the nets of a_i C_i VDD^2, where a_i counts the rises of each net per cycle in the same\
        runs and C_i is its wiring and device capacitance." ""
    set rows {}
    foreach {label key} {
        "Energy per cycle at 10% data activity (fJ)" energy
        "Clock-only energy per cycle (fJ)" e_clock_fj
        "Toggle energy per cycle (fJ)" e_toggle_fj
        "E_model (fJ)" e_model
    } {
        lappend rows [list $label [figure [dict get $typical $key] 1] [figure [dict get $slowest $key] 1]]
    }
    lappend rows [list "E_model over simulated energy" \
        [format %.2f [dict get $typical e_model_ratio]] [format %.2f [dict get $slowest e_model_ratio]]]
    set held {}
    foreach figures [list $typical $slowest] {
        set levels {}
        if {[dict exists $figures held]} {
            foreach {pin level} [dict get $figures held] {
                lappend levels "$pin $level"
            }
        }
        lappend held [join $levels ", "]
    }
    if {[join $held ""] ne ""} {
        lappend lines "The other inputs are held at the levels that give the greater energy." ""
        lappend rows [list "Held inputs" {*}$held]
    }
    lappend lines {*}[list_table {6 2 2} {Figure Typical Slow} $rows]

    lappend lines "The table below gives the nets at the typical corner, largest share of E_model first." ""
    set nodes {}
    dict for {net node} [dict get $typical nodes] {
        lappend nodes [list $net [dict get $node a] [dict get $node c_ff] [dict get $node share]]
    }
    set rows {}
    foreach node [lsort -real -decreasing -index 3 [lsort -dictionary -index 0 $nodes]] {
        lassign $node net a c share
        lappend rows [list $net [format %.3f $a] [figure $c 1] [format %.1f [expr {$share * 100}]]]
    }
    lappend lines {*}[list_table {3 2 2 3} {Net "Rises per cycle" "C (fF)" "Share of E_model (%)"} $rows]
    return $lines
}

# TABLE POINTS

# First 2-D table of one of the TABLES types in the cell's timing groups
proc ::ebbs::datasheet::first_table {cell tables} {
    foreach pin [::ebbs::liberty::groups $cell pin] {
        foreach timing [::ebbs::liberty::timing $pin] {
            foreach type $tables {
                if {[llength [::ebbs::liberty::groups $timing $type]]} {
                    set table [::ebbs::liberty::table $timing $type]
                    if {[llength [dict get $table index_2]]} {
                        return $table
                    }
                }
            }
        }
    }
    return {}
}

proc ::ebbs::datasheet::pick {values k} {
    return [lindex $values [expr {min($k, [llength $values] - 1)}]]
}

# Value of table TYPE of GROUP at the point {X Y}
proc ::ebbs::datasheet::at {group type point} {
    return [::ebbs::liberty::lookup [::ebbs::liberty::table $group $type] {*}$point]
}

# The one timing group of PIN with this related pin and timing type
proc ::ebbs::datasheet::matching {pin related type} {
    set found [::ebbs::liberty::timing $pin -related $related -type $type]
    if {[llength $found] != 1} {
        error "pin [dict get $pin name]: [llength $found] $type timing groups related to $related"
    }
    return [lindex $found 0]
}

# Energy of a pin's internal_power groups: the group without a state if
# there is one, otherwise the mean over the states
proc ::ebbs::datasheet::energy {pin related type point} {
    if {$related eq ""} {
        set groups [::ebbs::liberty::internal_power $pin]
    } else {
        set groups [::ebbs::liberty::internal_power $pin -related $related]
    }
    foreach g $groups {
        if {[::ebbs::liberty::attribute $g when ""] eq ""} {
            return [at $g $type $point]
        }
    }
    if {![llength $groups]} {
        error "pin [dict get $pin name]: no internal_power groups"
    }
    set sum 0.0
    foreach g $groups {
        set sum [expr {$sum + [at $g $type $point]}]
    }
    return [expr {$sum / [llength $groups]}]
}

# Rows {label scale SPEC} of the timing and energy table, where SPEC is
# a script run with the variable cell set to each corner's cell group
proc ::ebbs::datasheet::rows {cell delay constraint} {
    set rows {}
    set check $constraint
    set width [list [expr {[llength $constraint] ? [lindex $constraint 1] : [lindex $delay 0]}]]

    # Delays and transitions
    foreach pin [::ebbs::liberty::groups $cell pin] {
        set name [dict get $pin name]
        foreach timing [::ebbs::liberty::timing $pin] {
            set type [::ebbs::liberty::attribute $timing timing_type combinational]
            if {$type ni {combinational rising_edge falling_edge clear preset}} {
                continue
            }
            set related [::ebbs::liberty::attribute $timing related_pin]
            foreach {table label} [list \
                    cell_rise "$related to $name delay, $name rising (ps)" \
                    cell_fall "$related to $name delay, $name falling (ps)" \
                    rise_transition "$name transition after $related, rising (ps)" \
                    fall_transition "$name transition after $related, falling (ps)"] {
                if {[llength [::ebbs::liberty::groups $timing $table]]} {
                    lappend rows [list $label 1e3 [list timing $name $related $type $table $delay]]
                }
            }
            if {$type eq "combinational"} {
                foreach {table edge} {rise_power rising fall_power falling} {
                    lappend rows [list "$related to $name energy, $name $edge (fJ)" 1e3 \
                        [list energy $name $related $table $delay]]
                }
            }
        }
    }

    # Constraints
    set labels {
        setup_rising "setup to %s rising" hold_rising "hold after %s rising"
        setup_falling "setup to %s falling" hold_falling "hold after %s falling"
        recovery_rising "recovery to %s rising" removal_rising "removal after %s rising"
        recovery_falling "recovery to %s falling" removal_falling "removal after %s falling"
    }
    foreach pin [::ebbs::liberty::groups $cell pin] {
        set name [dict get $pin name]
        foreach timing [::ebbs::liberty::timing $pin] {
            set type [::ebbs::liberty::attribute $timing timing_type combinational]
            set related [::ebbs::liberty::attribute $timing related_pin]
            if {$type eq "min_pulse_width"} {
                foreach {table level} {rise_constraint high fall_constraint low} {
                    if {[llength [::ebbs::liberty::groups $timing $table]]} {
                        lappend rows [list "$name minimum pulse width, $level (ps)" 1e3 \
                            [list timing $name $related $type $table $width]]
                    }
                }
            } elseif {[dict exists $labels $type]} {
                set what [format [dict get $labels $type] $related]
                foreach {table edge} {rise_constraint rising fall_constraint falling} {
                    if {[llength [::ebbs::liberty::groups $timing $table]]} {
                        lappend rows [list "$name $what, $name $edge (ps)" 1e3 \
                            [list timing $name $related $type $table $check]]
                    }
                }
            }
        }
    }

    # Clock pin energy and leakage
    foreach pin [::ebbs::liberty::groups $cell pin] {
        set name [dict get $pin name]
        if {[::ebbs::liberty::attribute $pin clock false] eq "true"} {
            foreach {table edge} {rise_power rising fall_power falling} {
                lappend rows [list "$name internal energy, $edge edge (fJ)" 1e3 \
                    [list energy $name "" $table [list [lindex $delay 0]]]]
            }
        }
    }
    lappend rows [list "Leakage, mean over the states (nW)" 1 leakage]
    return $rows
}

proc ::ebbs::datasheet::value {cell spec} {
    switch -- [lindex $spec 0] {
        timing {
            lassign $spec - name related type table point
            set pin [::ebbs::liberty::pin $cell $name]
            return [at [matching $pin $related $type] $table $point]
        }
        energy {
            lassign $spec - name related table point
            return [energy [::ebbs::liberty::pin $cell $name] $related $table $point]
        }
        leakage {
            return [::ebbs::liberty::attribute $cell cell_leakage_power]
        }
    }
    error "datasheet: unknown figure '[lindex $spec 0]'"
}

# PAGE

# ENERGY holds the tt and ss energy files of a flip-flop; other cells take none
proc ::ebbs::datasheet::text {cell typ slow {lef ""} {energy {}}} {
    if {$lef eq ""} {
        set lef [file join $::ebbs::root lef $cell.lef]
    }
    set topo [::ebbs::topology::load $cell]
    if {[::ebbs::topology::is_flop $topo] && [llength $energy] != 2} {
        error "cell $cell: a flip-flop needs its tt and ss energy files"
    }
    if {![::ebbs::topology::is_flop $topo] && [llength $energy]} {
        error "cell $cell: only flip-flops take energy files"
    }
    set sizing [::ebbs::sizing::load $cell]
    set widths [::ebbs::sizing::widths $topo $sizing]
    lassign [lmap size [lef_size $lef] {string trimright [string trimright $size 0] .}] width height
    set libraries {}
    set cells {}
    foreach file [list $typ $slow] {
        set library [::ebbs::liberty::read $file]
        lappend libraries $library
        lappend cells [::ebbs::liberty::cell $library $cell]
    }
    lassign $cells typical slowest

    set energies [lmap file $energy {read_energy $file}]

    set sources [lmap file [list $typ $slow {*}$energy $lef] {project_path $file}]
    set lines [list ".. Generated by tcl/datasheet.tcl from [join $sources {, }] and cells/$cell/sizing.tcl; do not edit." ""]
    lappend lines {*}[title $cell =]
    lappend lines [function_text $topo] ""

    if {[dict get $topo kind] eq "logic"} {
        set corners {}
        foreach library $libraries {
            lappend corners "[dict get $library name] ([::ebbs::liberty::attribute $library nom_voltage] V,\
                [::ebbs::liberty::attribute $library nom_temperature] C)"
        }
        lappend lines "Figures are given for the typical library [lindex $corners 0] and the slow library\
            [lindex $corners 1]." ""
    }

    # Pins
    lappend lines {*}[title Pins -]
    set rows {}
    foreach port [dict get $topo ports] {
        set direction [dict get $topo directions $port]
        if {$direction eq "supply"} {
            lappend rows [list $port [expr {$port eq "VDD" ? "power" : "ground"}] "" ""]
            continue
        }
        set caps {}
        foreach c $cells {
            set pin [::ebbs::liberty::pin $c $port]
            if {$direction eq "input"} {
                lappend caps [figure [::ebbs::liberty::attribute $pin capacitance] 1e3]
            } else {
                lappend caps ""
            }
        }
        lappend rows [list $port $direction {*}$caps]
    }
    lappend lines {*}[list_table {2 2 3 3} {Pin Direction "Capacitance, typical (fF)" "Capacitance, slow (fF)"} $rows]

    # Size and devices
    lappend lines {*}[title Size -]
    set sites [expr {round($width / $::ebbs::row::site_width)}]
    lappend lines "The cell is $width um wide and $height um high ($sites sites), with an area of\
        [format %.2f [expr {$width * $height}]] um2." ""
    if {[dict size $widths]} {
        lappend lines {*}[title Devices -]
        lappend lines "Every device has a gate length of $::ebbs::row::gate_length um." ""
        set rows {}
        foreach device [dict get $topo order] {
            lappend rows [list $device [dict get $topo devices $device kind] [dict get $widths $device]]
        }
        lappend lines {*}[list_table {2 2 2} {Device Type "Width (um)"} $rows]
    } else {
        lappend lines "The cell contains no transistors." ""
    }

    if {[dict get $topo kind] ne "logic"} {
        return [join [lrange $lines 0 end-1] \n]\n
    }

    # Timing and energy
    variable slew_index
    variable load_index
    set delayTable [first_table $typical {cell_rise cell_fall}]
    set constraintTable [first_table $typical {rise_constraint fall_constraint}]
    if {![llength $delayTable]} {
        error "cell $cell: no delay table in [project_path $typ]"
    }
    set delay [list [pick [dict get $delayTable index_1] $slew_index] [pick [dict get $delayTable index_2] $load_index]]
    set constraint {}
    lappend lines {*}[title "Timing and energy" -]
    set sentence "Delays, transitions and energies are taken at an input slew of [lindex $delay 0] ns\
        and a load of [figure [lindex $delay 1] 1e3] fF."
    if {[llength $constraintTable]} {
        set constraint [list [pick [dict get $constraintTable index_1] $slew_index] \
            [pick [dict get $constraintTable index_2] $slew_index]]
        append sentence " Setup, hold, recovery and removal are taken at a slew of [lindex $constraint 0] ns\
            on the constrained pin and [lindex $constraint 1] ns on the clock, and pulse widths at\
            a slew of [lindex $constraint 1] ns."
    }
    lappend lines $sentence ""
    set rows {}
    foreach row [rows $typical $delay $constraint] {
        lassign $row label scale spec
        lappend rows [list $label [figure [value $typical $spec] $scale] [figure [value $slowest $spec] $scale]]
    }
    lappend lines {*}[list_table {6 2 2} {Figure Typical Slow} $rows]

    if {[llength $energies]} {
        lappend lines {*}[energy_section {*}$energies]
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

proc ::ebbs::datasheet::write {cell typ slow file {lef ""} {energy {}}} {
    set text [text $cell $typ $slow $lef $energy]
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        ::ebbs::datasheet::usage
    }
    set cell [lindex $argv 0]
    set options [dict create -out [file join $::ebbs::root doc datasheets $cell.rst] -lef "" \
        -bench [file join $::ebbs::root build bench]]
    if {[llength $argv] % 2 != 1} {
        ::ebbs::datasheet::usage
    }
    foreach {key value} [lrange $argv 1 end] {
        if {$key ni {-typ -slow -out -lef -bench}} {
            ::ebbs::datasheet::usage
        }
        dict set options $key $value
    }
    if {![dict exists $options -typ] || ![dict exists $options -slow]} {
        ::ebbs::datasheet::usage
    }
    if {[catch {
        set energy {}
        if {[::ebbs::topology::is_flop [::ebbs::topology::load $cell]]} {
            set energy [::ebbs::datasheet::energy_files [dict get $options -bench] $cell]
        }
        ::ebbs::datasheet::write $cell [dict get $options -typ] [dict get $options -slow] \
            [dict get $options -out] [dict get $options -lef] $energy
    } message]} {
        puts stderr "datasheet $cell: $message"
        exit 1
    }
    puts "datasheet $cell: [dict get $options -out]"
}
