package require Tcl 8.6
package provide ebbs 0.1

namespace eval ::ebbs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Whole text of a cell's source file; WHAT names it in the error
proc ::ebbs::slurp {what file} {
    if {![file readable $file]} {
        error "$what: cannot read $file"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

source [file join $::ebbs::root template row.tcl]
foreach part {placement topology sizing cdl verilog liberty spice energy charac} {
    source [file join $::ebbs::root tcl $part.tcl]
}
unset part
