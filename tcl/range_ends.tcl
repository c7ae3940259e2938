#!/usr/bin/env tclsh
# Builds each flip-flop at its all-minimum and all-maximum points and at the
# single ends of its clock and write widths, or with -single at both ends
# of every free variable, and matches each build against its own CDL
# through signoff extract.
#   tclsh tcl/range_ends.tcl CELL ... ?-single? ?-jobs N? ?-cells DIR? ?-out DIR?

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require ebbs

set cells {}
set jobs 4
set celldir [file join $::ebbs::root cells]
set outdir build/range
set single 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -single {set single 1}
        -jobs {set jobs [lindex $argv [incr i]]}
        -cells {set celldir [file normalize [lindex $argv [incr i]]]}
        -out {set outdir [lindex $argv [incr i]]}
        default {lappend cells $a}
    }
}
if {![llength $cells] || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tcl/range_ends.tcl CELL ... ?-single? ?-jobs N? ?-cells DIR? ?-out DIR?"
    exit 2
}

# Tapers of the all-maximum point: each as small as lets every rail device
# of its stacks reach its limit, so that those devices are at their largest
proc widest_tapers {topo sizing} {
    set tapers {}
    dict for {stack s} [dict get $topo stacks] {
        set taper [dict get $s taper]
        if {![dict exists $topo free $taper]} {
            continue
        }
        set range [dict get $topo free $taper]
        set devices [dict get $s devices]
        set rail [lindex $devices 0]
        set limit [dict get $s max]
        if {$limit eq ""} {
            set limit [::ebbs::row::band [dict get $topo devices $rail kind]]
        }
        set limit [expr {$limit / [dict get $topo devices $rail scale]}]
        set inner [dict get $topo free [dict get $s inner] max]
        set n [llength $devices]
        set g [expr {$n > 1 ? pow($inner / $limit, 1.0 / ($n - 1)) : 1.0}]
        set g [expr {ceil($g / 0.0125 - 1e-9) * 0.0125}]
        set g [expr {min(max($g, [dict get $range min]), [dict get $range max])}]
        if {![dict exists $tapers $taper] || $g > [dict get $tapers $taper]} {
            dict set tapers $taper $g
        }
    }
    return $tapers
}

# Points of one cell: a label and the variables it sets
proc cell_points {topo sizing single} {
    set free [dict get $topo free]
    set points {}
    if {!$single} {
        set low {}
        set high {}
        dict for {param range} $free {
            lappend low $param [expr {[string match *taper* $param] ? [dict get $range max] : [dict get $range min]}]
            if {![string match *taper* $param]} {
                lappend high $param [dict get $range max]
            }
        }
        lappend high {*}[widest_tapers $topo $sizing]
        lappend points all_min $low all_max $high
    }
    dict for {param range} $free {
        if {!$single && $param ni {clk write}} {
            continue
        }
        foreach end {min max} {
            set value [dict get $range $end]
            # a taper's low end is as far as the rail devices at their
            # start widths stay inside their limits
            while {[string match *taper* $param] && $value < [dict get $range max]
                    && [::ebbs::sizing::outside $topo [dict replace $sizing $param [dict create what taper value $value]]] ne ""} {
                set value [expr {$value + 0.0125}]
            }
            lappend points ${param}_$end [list $param $value]
        }
    }
    return $points
}

# One shell command per point: build, then extract and match
set points {}
foreach cell $cells {
    set topo [::ebbs::topology::load $cell [file join $celldir $cell topology.tcl]]
    set sizing [::ebbs::sizing::load $cell [file join $celldir $cell sizing.tcl]]
    if {![dict size [dict get $topo free]]} {
        puts stderr "range ends: $cell has no free width"
        exit 1
    }
    foreach {label sets} [cell_points $topo $sizing $single] {
        set dir $outdir/$cell/$label
        set what [join [lmap {p v} $sets {string cat $p = $v}]]
        set why [::ebbs::sizing::outside $topo [dict merge $sizing [dict map {p v} $sets {dict create what [dict get $sizing $p what] value $v}]]]
        if {$why ne ""} {
            puts stderr "range ends: $cell $label is outside its region: $why"
            exit 1
        }
        set flags [join [lmap {p v} $sets {string cat "-set " $p = $v}]]
        set command [list sh -c [format {tclsh tcl/build.tcl %s -cells %s -out %s %s && signoff extract signoff/loop.toml %s -D cell=%s -D point=%s --to %s/extract --out %s/log} \
            $cell $celldir $dir $flags $cell $cell $dir $dir $dir]]
        lappend points [list $cell $label $what $dir $command]
    }
}

cd $::ebbs::root
file delete -force $outdir
set failed 0
set running {}
set queue $points
set results {}

proc start {point} {
    lassign $point cell label what dir command
    file mkdir $dir
    set fh [open |[list {*}$command 2>@1] r]
    fconfigure $fh -blocking 0
    return [list $fh $point ""]
}

while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        lappend running [start [lindex $queue 0]]
        set queue [lrange $queue 1 end]
    }
    set next {}
    foreach job $running {
        lassign $job fh point output
        append output [read $fh]
        if {[eof $fh]} {
            fconfigure $fh -blocking 1
            set status 0
            if {[catch {close $fh} message options]} {
                set status 1
                append output $message
            }
            lassign $point cell label what dir
            set fo [open $dir/range.log w]
            puts $fo $output
            close $fo
            if {$status} {
                incr failed
                lappend results "FAIL $cell $label ($what): see $dir/range.log"
            } else {
                lappend results "pass $cell $label ($what): 0 Magic DRC errors, matches its CDL"
            }
        } else {
            lappend next [list $fh $point $output]
        }
    }
    set running $next
    if {[llength $running]} {
        after 100
    }
}

foreach line [lsort $results] {
    puts $line
}
puts "range ends: [expr {[llength $points] - $failed}] of [llength $points] builds pass"
exit [expr {$failed ? 1 : 0}]
