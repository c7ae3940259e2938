#!/usr/bin/env tclsh
# Builds each flip-flop at the low and the high end of every free width and
# matches each build against its own CDL through signoff extract.
#   tclsh tcl/range_ends.tcl CELL ... ?-jobs N? ?-cells DIR? ?-out DIR?

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require ebbs

set cells {}
set jobs 4
set celldir [file join $::ebbs::root cells]
set outdir build/range
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -jobs {set jobs [lindex $argv [incr i]]}
        -cells {set celldir [file normalize [lindex $argv [incr i]]]}
        -out {set outdir [lindex $argv [incr i]]}
        default {lappend cells $a}
    }
}
if {![llength $cells] || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tcl/range_ends.tcl CELL ... ?-jobs N? ?-cells DIR? ?-out DIR?"
    exit 2
}

# One shell command per point: build, then extract and match
set points {}
foreach cell $cells {
    set topo [::ebbs::topology::load $cell [file join $celldir $cell topology.tcl]]
    if {![dict size [dict get $topo free]]} {
        puts stderr "range ends: $cell has no free width"
        exit 1
    }
    dict for {param range} [dict get $topo free] {
        foreach end {min max} {
            set dir $outdir/$cell/${param}_$end
            set value [dict get $range $end]
            set command [list sh -c [format {tclsh tcl/build.tcl %s -cells %s -out %s -set %s=%s && signoff extract signoff/loop.toml %s -D cell=%s -D point=%s --to %s/extract --out %s/log} \
                $cell $celldir $dir $param $value $cell $cell $dir $dir $dir]]
            lappend points [list $cell $param $end $value $dir $command]
        }
    }
}

cd $::ebbs::root
file delete -force $outdir
set failed 0
set running {}
set queue $points
set results {}

proc start {point} {
    lassign $point cell param end value dir command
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
            lassign $point cell param end value dir
            set fo [open $dir/range.log w]
            puts $fo $output
            close $fo
            if {$status} {
                incr failed
                lappend results "FAIL $cell $param=$value ($end): see $dir/range.log"
            } else {
                lappend results "pass $cell $param=$value ($end): 0 Magic DRC errors, matches its CDL"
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
