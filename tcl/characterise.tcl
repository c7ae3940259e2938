#!/usr/bin/env tclsh
# Characterise the extracted cells at one corner and write its Liberty file.
#   tclsh tcl/characterise.tcl CORNER ?-cells {CELL ...}? ?-extracted DIR? ?-work DIR? ?-out DIR?

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require ebbs

proc usage {} {
    puts stderr "usage: tclsh tcl/characterise.tcl CORNER ?-cells {CELL ...}? ?-extracted DIR? ?-work DIR? ?-out DIR?"
    exit 2
}

# Area and footprint of a cell from its LEF
proc ::ebbs::charac::lef_area {cell} {
    foreach dir {build/lef lef} {
        set file [file join $::ebbs::root $dir $cell.lef]
        if {[file exists $file]} {
            set text [::ebbs::slurp "LEF of $cell" $file]
            if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> w h]} {
                error "LEF of $cell ($file): no SIZE"
            }
            return [expr {$w * $h}]
        }
    }
    error "no LEF of $cell in build/lef or lef"
}

proc ::ebbs::charac::footprint {cell} {
    return [string tolower [regsub {_X[0-9]+$} $cell ""]]
}

# One corner: every cell's experiments in one pool, then round by round the
# searches until every one has narrowed to its step, and the decks that a
# cell's first facts call for
proc ::ebbs::charac::characterise {cornerName cells extracted work} {
    # The pool reads EBBS_JOBS only once every deck is written, so a bad
    # count is caught here first
    ::ebbs::spice::workers
    set corner [::ebbs::spice::corner $cornerName]
    set experiments {}
    set followups {}
    set assemble {}
    set searches {}
    set results {}
    foreach cell $cells {
        set topo [::ebbs::topology::load $cell]
        set base [dict create area [lef_area $cell] footprint [footprint $cell] kind [dict get $topo kind]]
        if {[dict get $topo kind] eq "tap"} {
            dict set results $cell $base
            continue
        }
        set net [netlist $cell $extracted]
        set dir [file join $work $cornerName $cell]
        file delete -force $dir
        if {[llength [dict keys [dict get $topo function]]] && [lindex [dict get $topo function [lindex [dict keys [dict get $topo function]] 0]] 0] eq "-flop"} {
            lassign [flop $dir $corner $net $topo] list command found then
            dict set followups $cell $then
            foreach search $found {
                lappend searches [dict merge $search [dict create cell $cell dir $dir net $net pins [flop_pins $topo]]]
            }
        } else {
            lassign [gate $dir $corner $net $topo] list command
        }
        foreach e $list {
            lappend experiments [list {*}$e $cell]
        }
        dict set assemble $cell [list $command $base]
    }

    set facts {}
    set round 0
    while {[llength $experiments] || [llength $searches]} {
        set open {}
        foreach search [::ebbs::charac::open_searches $searches] {
            dict lappend open [dict get $search cell] $search
        }
        dict for {cell list} $open {
            set first [lindex $list 0]
            foreach e [search_decks [dict get $first dir] $corner [dict get $first net] $cell \
                    [dict get $first pins] $list $round] {
                lappend experiments [list {*}$e [list search $cell]]
            }
        }
        if {![llength $experiments]} {
            break
        }
        puts "characterise $cornerName: round $round, [llength $experiments] decks"
        set found [run $experiments]
        dict for {owner list} $found {
            if {[lindex $owner 0] ne "search"} {
                set old [expr {[dict exists $facts $owner] ? [dict get $facts $owner] : {}}]
                dict set facts $owner [dict merge $old $list]
            }
        }
        set experiments {}
        dict for {cell then} $followups {
            foreach e [{*}$then [dict get $facts $cell]] {
                lappend experiments [list {*}$e $cell]
            }
        }
        set followups {}

        lassign [advance $searches $found] searches settled
        dict for {which limit} $settled {
            lassign $which cell key
            dict set facts $cell [list constraint {*}$key] $limit
        }
        incr round
        if {$round > $::ebbs::charac::max_rounds} {
            error "characterise $cornerName: searches still open after $::ebbs::charac::max_rounds rounds"
        }
    }
    foreach search $searches {
        if {![dict get $search done]} {
            error "characterise $cornerName: search [dict get $search key] of [dict get $search cell] never finished"
        }
    }

    file mkdir $work
    set fh [open [file join $work $cornerName.facts.tcl] w]
    puts $fh $facts
    close $fh
    dict for {cell entry} $assemble {
        lassign $entry command base
        dict set results $cell [dict merge $base [{*}$command [dict get $facts $cell]]]
    }
    set ordered {}
    foreach cell $cells {
        dict set ordered $cell [dict get $results $cell]
    }
    return [dict create library [dict create name [::ebbs::spice::library_name $corner] \
        process [dict get $corner process] voltage [dict get $corner vdd] temperature [dict get $corner temp]] \
        cells $ordered]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} usage
    set corner [lindex $argv 0]
    set cells [::ebbs::cells]
    set extracted build/extracted
    set work build/char
    set out build/lib
    foreach {key value} [lrange $argv 1 end] {
        switch -- $key {
            -cells {set cells $value}
            -extracted {set extracted $value}
            -work {set work $value}
            -out {set out $value}
            default usage
        }
    }
    if {[catch {::ebbs::charac::characterise $corner $cells $extracted $work} result]} {
        puts stderr "characterise $corner: $result"
        exit 1
    }
    file mkdir $work $out
    set fh [open [file join $work $corner.result.tcl] w]
    puts $fh $result
    close $fh
    set name [dict get $result library name]
    if {[catch {
        ::ebbs::liberty::write $result [file join $out $name.lib] \
            "Generated by tcl/characterise.tcl from the extracted netlists at corner $corner; do not edit."
    } message]} {
        puts stderr "characterise $corner: $message"
        exit 1
    }
    puts "characterise $corner: [file join $out $name.lib]"
}
