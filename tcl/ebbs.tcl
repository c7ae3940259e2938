package require Tcl 8.6
package provide ebbs 0.1

namespace eval ::ebbs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

source [file join $::ebbs::root template row.tcl]
foreach part {topology sizing cdl verilog} {
    source [file join $::ebbs::root tcl $part.tcl]
}
unset part
