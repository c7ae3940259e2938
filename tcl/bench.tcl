#!/usr/bin/env tclsh
# Timing, energy, margin and pulse-width benches of the flip-flops, as the specification's rows read them.
#   tclsh tcl/bench.tcl KIND CELL                      inside a signoff [[bench]], from its SIGNOFF_ variables
#   tclsh tcl/bench.tcl KIND CELL ?CELL ...? -corner NAME ?-corner NAME? ?-extracted DIR? ?-out DIR?

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

namespace eval ::ebbs::bench {
    variable kinds {timing energy margins functional writes pulse}
    variable resolution 0.005   ;# ns, step at which a bench's setup search stops
}

# CONDITIONS
# The rows' 40 ps edges (10% to 90%) are 30 ps between 20% and 80%

proc ::ebbs::bench::slew {} {
    expr {0.6 * $::ebbs::energy::ramp}
}

proc ::ebbs::bench::load {} {
    expr {$::ebbs::energy::load * 1e12}
}

# Flip-flop pins of CELL, from its topology
proc ::ebbs::bench::pins {cell} {
    ::ebbs::charac::flop_pins [::ebbs::topology::load $cell]
}

# Held levels of the other synchronous inputs, the side states of D's setup
# search (the select pin choosing D, the other data input at both levels);
# and the level that disables an enable flip-flop
proc ::ebbs::bench::sides {pins} {
    set held [::ebbs::charac::search_sides $pins [dict get $pins data]]
    set disable {}
    if {[dict exists $pins enable]} {
        set disable [dict create [dict get $pins enable] 0]
    }
    list $held $disable
}

# A job: one cell at one corner, on NETLIST, in DIR. A kit cell, which has
# no topology here, gives its flip-flop PINS.
proc ::ebbs::bench::job {cell corner netlist dir {pins ""}} {
    if {$pins eq ""} {
        set pins [pins $cell]
    }
    set text [::ebbs::slurp "netlist of $cell" $netlist]
    set ports [::ebbs::energy::ports_of $text $cell $netlist]
    dict create cell $cell corner $corner dir [file normalize $dir] \
        net [dict create file [file normalize $netlist] ports [join $ports]] \
        tag [list $cell [dict get $corner name]] pins $pins
}

# TIMING

# Setup or hold searches of D, both edges, at the bench's slews and load
proc ::ebbs::bench::searches {kind pins} {
    variable resolution
    set pin [dict get $pins data]
    set sides [::ebbs::charac::search_sides $pins $pin]
    lmap edge {1 0} {
        ::ebbs::charac::new_search [dict create pin $pin kind $kind edge $edge cslew [slew] rslew [slew] \
            ci 0 rj 0 sides $sides load [load] resolution $resolution]
    }
}

# Figures (ps) of the settled searches of one job: each edge's limit, and
# for setup the clock-to-Q of its tests far from the limit, worst over the
# side states; then the worst edge of each
proc ::ebbs::bench::timing_figures {searches} {
    set figures {}
    set names {}
    foreach search $searches {
        if {![dict get $search done]} {
            error "[dict get $search kind] search [dict get $search key] did not finish"
        }
        set kind [dict get $search kind]
        set edge [expr {[dict get $search edge] ? "rise" : "fall"}]
        dict set figures ${kind}_${edge} [expr {[dict get $search hi] * 1e3}]
        lappend names $kind
        if {$kind ne "setup"} {
            continue
        }
        set delays [dict get $search reference]
        if {![llength $delays] || "" in $delays} {
            error "setup search [dict get $search key] has no clock-to-Q of its far tests"
        }
        dict set figures clock_to_q_${edge} [expr {[tcl::mathfunc::max {*}$delays] * 1e3}]
        lappend names clock_to_q
    }
    foreach name [lsort -unique $names] {
        if {![dict exists $figures ${name}_rise] || ![dict exists $figures ${name}_fall]} {
            error "timing: $name is missing an edge ([dict keys $figures])"
        }
        dict set figures $name [lindex [::ebbs::spice::worst \
            [dict create rise [dict get $figures ${name}_rise] fall [dict get $figures ${name}_fall]] max] 1]
    }
    return $figures
}

# Figures of every job, in order, from searches of KINDS
proc ::ebbs::bench::timing {jobs {kinds setup}} {
    set list {}
    foreach job $jobs {
        set all {}
        foreach kind $kinds {
            lappend all {*}[searches $kind [dict get $job pins]]
        }
        lappend list [dict merge $job [dict create searches $all]]
    }
    lmap searches [::ebbs::charac::run_searches $list] {timing_figures $searches}
}

# ENERGY

proc ::ebbs::bench::energy {jobs} {
    lmap job $jobs {
        lassign [sides [dict get $job pins]] held disable
        set cells [lmap levels $held {
            ::ebbs::energy::cell [dict get $job cell] [dict get $job net file] $levels $disable
        }]
        set model [expr {[dict exists $job model] ? [dict get $job model] : 1}]
        ::ebbs::energy::measure $cells [dict get $job corner] [dict get $job dir] $model
    }
}

# MARGINS

proc ::ebbs::bench::margins {jobs} {
    lmap job $jobs {
        ::ebbs::margins::measure [::ebbs::topology::load [dict get $job cell]] \
            [dict get $job net file] [dict get $job corner] [dict get $job dir]
    }
}

# FUNCTIONAL

proc ::ebbs::bench::functional {jobs} {
    lmap job $jobs {
        ::ebbs::functional::measure [::ebbs::topology::load [dict get $job cell]] \
            [dict get $job net file] [dict get $job corner] [dict get $job dir]
    }
}

# WRITES

proc ::ebbs::bench::writes {jobs} {
    lmap job $jobs {
        ::ebbs::writes::measure [::ebbs::topology::load [dict get $job cell]] \
            [dict get $job net file] [dict get $job corner] [dict get $job dir]
    }
}

# PULSE WIDTHS
# The least low and high pulse of CLK that every pulse side state takes, at
# the middle clock slew of the Liberty tables, against the corner's Liberty

proc ::ebbs::bench::pulse_slew {} {
    lindex $::ebbs::charac::constraint_slews [expr {[llength $::ebbs::charac::constraint_slews] / 2}]
}

proc ::ebbs::bench::pulse_searches {pins} {
    variable resolution
    set clock [dict get $pins clock]
    set sides [::ebbs::charac::pulse_sides $pins]
    lmap kind {clock_low clock_high} {
        ::ebbs::charac::new_search [dict create pin $clock kind $kind edge 1 cslew [pulse_slew] \
            rslew [pulse_slew] ci 0 rj 0 sides $sides load [load] resolution $resolution]
    }
}

# Liberty min_pulse_width of the clock of CELL in FILE at SLEW (ns), low and high
proc ::ebbs::bench::liberty_pulses {file cell clock slew} {
    if {![file exists $file]} {
        error "no Liberty file $file"
    }
    set pin [::ebbs::liberty::pin [::ebbs::liberty::cell [::ebbs::liberty::read $file] $cell] $clock]
    set groups [::ebbs::liberty::timing $pin -related $clock -type min_pulse_width]
    if {[llength $groups] != 1} {
        error "$file: $cell $clock has [llength $groups] min_pulse_width groups"
    }
    set group [lindex $groups 0]
    list [::ebbs::liberty::lookup [::ebbs::liberty::table $group fall_constraint] $slew] \
        [::ebbs::liberty::lookup [::ebbs::liberty::table $group rise_constraint] $slew]
}

# Figures (ps) of the settled pulse searches against the Liberty widths
# LOW and HIGH (ns): each need, Liberty width and their ratio
proc ::ebbs::bench::pulse_figures {searches low high} {
    set figures {}
    foreach search $searches {
        if {![dict get $search done]} {
            error "[dict get $search kind] search [dict get $search key] did not finish"
        }
        set name [dict get {clock_low low clock_high high} [dict get $search kind]]
        dict set figures ${name}_need [expr {[dict get $search hi] * 1e3}]
    }
    foreach name {low high} liberty [list $low $high] {
        if {![dict exists $figures ${name}_need]} {
            error "pulse: no $name pulse search"
        }
        if {![string is double -strict $liberty] || $liberty <= 0} {
            error "pulse: the Liberty $name pulse width is '$liberty'"
        }
        dict set figures ${name}_liberty [expr {$liberty * 1e3}]
        dict set figures ${name}_ratio [expr {[dict get $figures ${name}_need] / ($liberty * 1e3)}]
    }
    return $figures
}

proc ::ebbs::bench::pulse {jobs} {
    set list {}
    set widths {}
    foreach job $jobs {
        set pins [dict get $job pins]
        set file [file join $::ebbs::root lib [::ebbs::spice::library_name [dict get $job corner]].lib]
        lappend widths [liberty_pulses $file [dict get $job cell] [dict get $pins clock] [pulse_slew]]
        lappend list [dict merge $job [dict create searches [pulse_searches $pins]]]
    }
    lmap searches [::ebbs::charac::run_searches $list] pair $widths {
        pulse_figures $searches {*}$pair
    }
}

# REPORT

# Lines 'name = value' of the figures that are numbers
proc ::ebbs::bench::lines {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[string is double -strict $value]} {
            lappend lines [format "%s = %.6g" $name $value]
        } elseif {[string match *_at $name]} {
            lappend lines "$name: $value"
        }
    }
    return $lines
}

proc ::ebbs::bench::save {figures file} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh $figures
    close $fh
}

# COMMAND LINE

proc ::ebbs::bench::usage {} {
    puts stderr "usage: tclsh tcl/bench.tcl timing|energy|margins|functional|writes|pulse CELL ?CELL ...? ?-corner NAME ...? ?-extracted DIR? ?-out DIR?"
    exit 2
}

# Inside signoff: its corner, header, netlist and folder
proc ::ebbs::bench::signoff_job {cell} {
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; outside signoff give -corner"
        }
    }
    set corner [dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
        vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) header $::env(SIGNOFF_HEADER)]
    job $cell $corner $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR)
}

proc ::ebbs::bench::main {argv} {
    variable kinds
    set kind [lindex $argv 0]
    if {$kind ni $kinds} usage
    set cells {}
    set corners {}
    set extracted build/extracted
    set out build/bench
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -- $word {
            -corner {lappend corners [lindex $argv [incr i]]}
            -extracted {set extracted [lindex $argv [incr i]]}
            -out {set out [lindex $argv [incr i]]}
            default {
                if {[string index $word 0] eq "-"} usage
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} usage
    ::ebbs::spice::workers

    if {![llength $corners]} {
        if {[llength $cells] != 1} usage
        set jobs [list [signoff_job [lindex $cells 0]]]
        set files [list [file join $::env(SIGNOFF_DIR) $kind.tcl]]
    } else {
        set jobs {}
        set files {}
        foreach cell $cells {
            foreach name $corners {
                set dir [file join $out $cell $name]
                file delete -force [file join $dir $kind]
                lappend jobs [job $cell [::ebbs::spice::corner $name] [file join $extracted $cell.spice] [file join $dir $kind]]
                lappend files [file join $dir $kind.tcl]
            }
        }
    }

    foreach job $jobs figures [$kind $jobs] file $files {
        save $figures $file
        puts "[join [dict get $job tag]]:"
        puts [join [lines $figures] \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ebbs::bench::main $argv} message]} {
        puts stderr "bench: $message"
        exit 1
    }
}
