#!/usr/bin/env tclsh
# Print the library's cells, or with -flops its flip-flops, one line.

lappend auto_path [file dirname [file normalize [info script]]]
package require ebbs

if {[llength $argv] > 1 || ([llength $argv] == 1 && [lindex $argv 0] ne "-flops")} {
    puts stderr "usage: tclsh tcl/cells.tcl ?-flops?"
    exit 2
}
if {[catch {expr {[llength $argv] ? [::ebbs::flops] : [::ebbs::cells]}} cells]} {
    puts stderr "cells: $cells"
    exit 1
}
puts [join $cells]
